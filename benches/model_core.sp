klarwideband model, core admittances and noise currents
.param hg=1
.include ../spice/wires.spice
.include ../spice/coils.spice
.include package.spice

* The supply bond's resistor is noiseless here. Its noise reaches every pin at
* once, and the model takes the stages' noise as independent.
.param package_noise=0

* supply and mode pin as in the bench environment
vsupply vsupply 0 {vdd}
vmode mode 0 {hg*vdd}
rmode mode hg 1k

* core on its own ground pins
* The package ties vss_in, vss and vss_out to the board through the ground
* bonds. Here those three nodes carry only the DC paths, and the core's
* grounds are the pins core_vss_in, core_vss and core_vss_out, measured like
* the others. The model stamps the bonds from package.spice itself, with
* their resistors' noise.
xcore rfin rfout hg iref cg_d cg_supply cs_in cs_d td_r fol_g fol_d vdd core_vss_in core_vss core_vss_out lna_core
xref iref vdd core_vss bias_ref

* DC levels through the routes, coils, bonds and bias tees
* The 1 H feeds are open and the 1 F blocks are shorts from 1 GHz up, so the
* pins see the core alone while it keeps the circuit's operating point. The
* signal coils and their routes return to the DC side of vss_in and vss, where
* their shunts load no pin; the model stamps them on the ground pins. The
* follower's supply choke and its two routes are no pin of the model and stay
* on the core with their shunts on core_vss_out. The rfout end of the wires
* sits on core_vss_out, which shorts crfout out of the deck: the model adds it
* at rfout.
xwires dc_rfin core_vss_out dc_cg_d dc_cg_supply dc_cs_in dc_cs_d dc_td_r dc_fol_g fol_d vdd
+ ls_a ls_b ld1_a ld1_b lg_a lg_b tcoil_a tcoil_tap tcoil_b lfd_a lfd_b vss_in vss core_vss_out wires
xcoils ls_a ls_b ld1_a ld1_b lg_a lg_b tcoil_a tcoil_tap tcoil_b lfd_a lfd_b vss_in vss core_vss_out coils
lfeed_rfin dc_rfin rfin 1
lfeed_cg_d dc_cg_d cg_d 1
lfeed_cg_supply dc_cg_supply cg_supply 1
lfeed_cs_in dc_cs_in cs_in 1
lfeed_cs_d dc_cs_d cs_d 1
lfeed_td_r dc_td_r td_r 1
lfeed_fol_g dc_fol_g fol_g 1
lfeed_rfout 0 rfout 1
lfeed_vss_in vss_in core_vss_in 1
lfeed_vss vss core_vss 1
lfeed_vss_out vss_out core_vss_out 1

* pins shorted, short-circuit currents sensed at 1 V/A
vshort_rfin short_rfin 0 dc 0 ac 0
cblock_rfin short_rfin rfin 1
hsense_rfin sense_rfin 0 vshort_rfin 1
vshort_cg_d short_cg_d 0 dc 0 ac 0
cblock_cg_d short_cg_d cg_d 1
hsense_cg_d sense_cg_d 0 vshort_cg_d 1
vshort_cg_supply short_cg_supply 0 dc 0 ac 0
cblock_cg_supply short_cg_supply cg_supply 1
hsense_cg_supply sense_cg_supply 0 vshort_cg_supply 1
vshort_cs_in short_cs_in 0 dc 0 ac 0
cblock_cs_in short_cs_in cs_in 1
hsense_cs_in sense_cs_in 0 vshort_cs_in 1
vshort_cs_d short_cs_d 0 dc 0 ac 0
cblock_cs_d short_cs_d cs_d 1
hsense_cs_d sense_cs_d 0 vshort_cs_d 1
vshort_td_r short_td_r 0 dc 0 ac 0
cblock_td_r short_td_r td_r 1
hsense_td_r sense_td_r 0 vshort_td_r 1
vshort_fol_g short_fol_g 0 dc 0 ac 0
cblock_fol_g short_fol_g fol_g 1
hsense_fol_g sense_fol_g 0 vshort_fol_g 1
vshort_rfout short_rfout 0 dc 0 ac 0
cblock_rfout short_rfout rfout 1
hsense_rfout sense_rfout 0 vshort_rfout 1
vshort_vss_in short_vss_in 0 dc 0 ac 0
cblock_vss_in short_vss_in core_vss_in 1
hsense_vss_in sense_vss_in 0 vshort_vss_in 1
vshort_vss short_vss 0 dc 0 ac 0
cblock_vss short_vss core_vss 1
hsense_vss sense_vss 0 vshort_vss 1
vshort_vss_out short_vss_out 0 dc 0 ac 0
cblock_vss_out short_vss_out core_vss_out 1
hsense_vss_out sense_vss_out 0 vshort_vss_out 1

* quarter-period copies for the imaginary part of each correlation
* Each current is integrated on 39.79 pF, so its copy lags by 90 degrees and
* has unit gain at 4 GHz.
.subckt quadrature sense quad
gquad 0 quad sense 0 1
cquad quad 0 39.79p
rquad quad 0 1e12 noisy=0
.ends quadrature
xquad_cg_d sense_cg_d quad_cg_d quadrature
xquad_cg_supply sense_cg_supply quad_cg_supply quadrature
xquad_vss_in sense_vss_in quad_vss_in quadrature
xquad_cs_d sense_cs_d quad_cs_d quadrature
xquad_td_r sense_td_r quad_td_r quadrature
xquad_vss sense_vss quad_vss quadrature
xquad_rfout sense_rfout quad_rfout quadrature
xquad_vss_out sense_vss_out quad_vss_out quadrature

.control
set wr_singlescale
set wr_vecnames

* supply current at the operating point
op
let supply_ma = -1000*i(vsupply)
echo "supply_ma $&supply_ma" > operating_point.txt

* admittances, one pin driven at a time
foreach pin rfin cg_d cg_supply cs_in cs_d td_r fol_g rfout vss_in vss vss_out
  alter @vshort_{$pin}[acmag] = 1
  ac lin 141 1e9 8e9
  wrdata admittance_{$pin}.dat i(vshort_rfin) i(vshort_cg_d) i(vshort_cg_supply) i(vshort_cs_in) i(vshort_cs_d) i(vshort_td_r) i(vshort_fol_g) i(vshort_rfout) i(vshort_vss_in) i(vshort_vss) i(vshort_vss_out)
  alter @vshort_{$pin}[acmag] = 0
end

* noise of each short-circuit current
foreach pin rfin cg_d cg_supply cs_in cs_d td_r fol_g rfout vss_in vss vss_out
  noise v(sense_{$pin}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_{$pin}.dat onoise_spectrum
end

* each pair of pins in a stage: the difference, and against the second's quarter-period copy
foreach second cg_d cg_supply vss_in
  noise v(sense_rfin,sense_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_rfin_minus_{$second}.dat onoise_spectrum
  noise v(sense_rfin,quad_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_rfin_minus_quad_{$second}.dat onoise_spectrum
end
foreach second cg_supply vss_in
  noise v(sense_cg_d,sense_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_cg_d_minus_{$second}.dat onoise_spectrum
  noise v(sense_cg_d,quad_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_cg_d_minus_quad_{$second}.dat onoise_spectrum
end
foreach second vss_in
  noise v(sense_cg_supply,sense_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_cg_supply_minus_{$second}.dat onoise_spectrum
  noise v(sense_cg_supply,quad_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_cg_supply_minus_quad_{$second}.dat onoise_spectrum
end
foreach second cs_d td_r vss
  noise v(sense_cs_in,sense_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_cs_in_minus_{$second}.dat onoise_spectrum
  noise v(sense_cs_in,quad_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_cs_in_minus_quad_{$second}.dat onoise_spectrum
end
foreach second td_r vss
  noise v(sense_cs_d,sense_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_cs_d_minus_{$second}.dat onoise_spectrum
  noise v(sense_cs_d,quad_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_cs_d_minus_quad_{$second}.dat onoise_spectrum
end
foreach second vss
  noise v(sense_td_r,sense_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_td_r_minus_{$second}.dat onoise_spectrum
  noise v(sense_td_r,quad_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_td_r_minus_quad_{$second}.dat onoise_spectrum
end
foreach second rfout vss_out
  noise v(sense_fol_g,sense_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_fol_g_minus_{$second}.dat onoise_spectrum
  noise v(sense_fol_g,quad_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_fol_g_minus_quad_{$second}.dat onoise_spectrum
end
foreach second vss_out
  noise v(sense_rfout,sense_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_rfout_minus_{$second}.dat onoise_spectrum
  noise v(sense_rfout,quad_{$second}) vshort_rfin lin 141 1e9 8e9
  setplot previous
  wrdata noise_rfout_minus_quad_{$second}.dat onoise_spectrum
end
.endc
.end

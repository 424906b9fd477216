klarwideband model, core admittances and noise currents
.param hg=1
.include ../spice/coils.spice
.include package.spice

* The package's resistors are noiseless here. Their noise reaches every pin at
* once, and the model takes the stages' noise as independent.
.param package_noise=0

* supply and mode pin as in the bench environment
* The package's bonds are part of what is measured here, so the pins see the
* core on its own grounds, each behind its bond wires.
vsupply vsupply 0 {vdd}
vmode mode 0 {hg*vdd}
rmode mode hg 1k

xcore rfin rfout hg iref cg_d cg_supply cs_in cs_d td_r fol_g fol_d vdd vss_in vss vss_out lna_core
xref iref vdd vss bias_ref

* DC levels through the coils and bias tees
* The 1 H feeds are open and the 1 F blocks are shorts from 1 GHz up, so the
* pins see the core alone while it keeps the circuit's operating point. The
* follower's supply choke is no pin of the model and stays on the core.
xcoils dc_rfin dc_cg_d dc_cg_supply dc_cs_in dc_cs_d dc_td_r dc_fol_g fol_d vdd vss_in vss vss_out coils
lfeed_rfin dc_rfin rfin 1
lfeed_cg_d dc_cg_d cg_d 1
lfeed_cg_supply dc_cg_supply cg_supply 1
lfeed_cs_in dc_cs_in cs_in 1
lfeed_cs_d dc_cs_d cs_d 1
lfeed_td_r dc_td_r td_r 1
lfeed_fol_g dc_fol_g fol_g 1
lfeed_rfout 0 rfout 1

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

* quarter-period copies for the imaginary part of each correlation
* Each current is integrated on 39.79 pF, so its copy lags by 90 degrees and
* has unit gain at 4 GHz.
gquad_cg_d 0 quad_cg_d sense_cg_d 0 1
cquad_cg_d quad_cg_d 0 39.79p
rquad_cg_d quad_cg_d 0 1e12 noisy=0
gquad_cs_d 0 quad_cs_d sense_cs_d 0 1
cquad_cs_d quad_cs_d 0 39.79p
rquad_cs_d quad_cs_d 0 1e12 noisy=0
gquad_rfout 0 quad_rfout sense_rfout 0 1
cquad_rfout quad_rfout 0 39.79p
rquad_rfout quad_rfout 0 1e12 noisy=0

.control
set wr_singlescale
set wr_vecnames

* admittances, one pin driven at a time
alter @vshort_rfin[acmag] = 1
ac lin 141 1e9 8e9
wrdata admittance_rfin.dat i(vshort_rfin) i(vshort_cg_d) i(vshort_cg_supply) i(vshort_cs_in) i(vshort_cs_d) i(vshort_td_r) i(vshort_fol_g) i(vshort_rfout)
alter @vshort_rfin[acmag] = 0
alter @vshort_cg_d[acmag] = 1
ac lin 141 1e9 8e9
wrdata admittance_cg_d.dat i(vshort_rfin) i(vshort_cg_d) i(vshort_cg_supply) i(vshort_cs_in) i(vshort_cs_d) i(vshort_td_r) i(vshort_fol_g) i(vshort_rfout)
alter @vshort_cg_d[acmag] = 0
alter @vshort_cg_supply[acmag] = 1
ac lin 141 1e9 8e9
wrdata admittance_cg_supply.dat i(vshort_rfin) i(vshort_cg_d) i(vshort_cg_supply) i(vshort_cs_in) i(vshort_cs_d) i(vshort_td_r) i(vshort_fol_g) i(vshort_rfout)
alter @vshort_cg_supply[acmag] = 0
alter @vshort_cs_in[acmag] = 1
ac lin 141 1e9 8e9
wrdata admittance_cs_in.dat i(vshort_rfin) i(vshort_cg_d) i(vshort_cg_supply) i(vshort_cs_in) i(vshort_cs_d) i(vshort_td_r) i(vshort_fol_g) i(vshort_rfout)
alter @vshort_cs_in[acmag] = 0
alter @vshort_cs_d[acmag] = 1
ac lin 141 1e9 8e9
wrdata admittance_cs_d.dat i(vshort_rfin) i(vshort_cg_d) i(vshort_cg_supply) i(vshort_cs_in) i(vshort_cs_d) i(vshort_td_r) i(vshort_fol_g) i(vshort_rfout)
alter @vshort_cs_d[acmag] = 0
alter @vshort_td_r[acmag] = 1
ac lin 141 1e9 8e9
wrdata admittance_td_r.dat i(vshort_rfin) i(vshort_cg_d) i(vshort_cg_supply) i(vshort_cs_in) i(vshort_cs_d) i(vshort_td_r) i(vshort_fol_g) i(vshort_rfout)
alter @vshort_td_r[acmag] = 0
alter @vshort_fol_g[acmag] = 1
ac lin 141 1e9 8e9
wrdata admittance_fol_g.dat i(vshort_rfin) i(vshort_cg_d) i(vshort_cg_supply) i(vshort_cs_in) i(vshort_cs_d) i(vshort_td_r) i(vshort_fol_g) i(vshort_rfout)
alter @vshort_fol_g[acmag] = 0
alter @vshort_rfout[acmag] = 1
ac lin 141 1e9 8e9
wrdata admittance_rfout.dat i(vshort_rfin) i(vshort_cg_d) i(vshort_cg_supply) i(vshort_cs_in) i(vshort_cs_d) i(vshort_td_r) i(vshort_fol_g) i(vshort_rfout)
alter @vshort_rfout[acmag] = 0

* noise of each short-circuit current, and of the pairs' differences
noise v(sense_rfin) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_rfin.dat onoise_spectrum
noise v(sense_cg_d) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_cg_d.dat onoise_spectrum
noise v(sense_cg_supply) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_cg_supply.dat onoise_spectrum
noise v(sense_cs_in) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_cs_in.dat onoise_spectrum
noise v(sense_cs_d) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_cs_d.dat onoise_spectrum
noise v(sense_td_r) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_td_r.dat onoise_spectrum
noise v(sense_fol_g) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_fol_g.dat onoise_spectrum
noise v(sense_rfout) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_rfout.dat onoise_spectrum
noise v(sense_rfin,sense_cg_d) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_rfin_minus_cg_d.dat onoise_spectrum
noise v(sense_cs_in,sense_cs_d) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_cs_in_minus_cs_d.dat onoise_spectrum
noise v(sense_fol_g,sense_rfout) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_fol_g_minus_rfout.dat onoise_spectrum
noise v(sense_rfin,quad_cg_d) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_rfin_minus_quad_cg_d.dat onoise_spectrum
noise v(sense_cs_in,quad_cs_d) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_cs_in_minus_quad_cs_d.dat onoise_spectrum
noise v(sense_fol_g,quad_rfout) vshort_rfin lin 141 1e9 8e9
setplot previous
wrdata noise_fol_g_minus_quad_rfout.dat onoise_spectrum
.endc
.end

* Lumped coils

* Each coil is L with a series resistor for a Q of 10 at 4 GHz and 10 fF from
* each terminal to vss. The resistor is 2 pi 4 GHz L / 10, with 2 pi 4 GHz
* written out as 2.51327e10 because hsa mode has no pi.
.subckt coil a b vss params: l=1n
lcoil a mid {l}
rloss mid b {2.51327e10*l/10}
cta a vss 10f
ctb b vss 10f
.ends coil

.subckt coils rfin cg_d cg_supply cs_in cs_d td_r fol_g fol_d vdd vss_in vss vss_out

* input resonance with the rfin node
* L_S and the CG load return to the input stage's own ground pin, so that the
* input current closes through that pin's bond alone.
xls rfin vss_in vss_in coil l=8.54n  $ resonates the pad, M1's source and wiring near 4 GHz

* dual-resonance load of the CG stage
xld1 cg_supply cg_d vss_in coil l=5.36n  $ L_D1, parallel loss near 1.35 kohm keeps the load noise low
xlg cg_d cs_in vss_in coil l=11.17n  $ L_G, series branch into C_C and M2's gate

* asymmetric T-coil from the cascode drain (cs_d, the tap)
* L_A runs from td_r to the tap and L_B from the tap to fol_g, wound in the
* same sense, so k is positive for current flowing from td_r to fol_g.
lta td_r ta_mid 2.25n  $ L_A, short half toward R_D
rta ta_mid cs_d {2.51327e10*2.25n/10}
ltb cs_d tb_mid 1.72n  $ L_B, series half into the follower's gate node
rtb tb_mid fol_g {2.51327e10*1.72n/10}
kt lta ltb 0.40  $ positive, series-aiding from td_r to fol_g
cta_r td_r vss 10f
cta_tap cs_d vss 10f
ctb_g fol_g vss 10f

* supply choke of the follower's drain
* It parts the output stage's ground from vdd at RF. Its 20 ohm loss damps the
* resonance with the 11 pF drain decoupling near 0.5 GHz.
xlfd vdd fol_d vss_out coil l=8n  $ L_FD, 200 ohm at 4 GHz
.ends coils

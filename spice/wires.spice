* Estimated wire loads of the schematic core

* Each RF net carries about 15 fF of routing. The MIM model has no bottom
* plate, so the plates that face a signal net are added here at about 1% of
* their capacitance: C_C on cs_in, C_F on fol_g and C_OUT on rfout.
.subckt wires rfin rfout cg_d cs_in cs_d td_r fol_g vss
crfin rfin vss 15f
crfout rfout vss 15f
ccg_d cg_d vss 15f
ccs_in cs_in vss 15f
ccs_d cs_d vss 15f
ctd_r td_r vss 10f
cfol_g fol_g vss 15f
cplate_cc cs_in vss 20f
cplate_cf fol_g vss 20f
cplate_cout rfout vss 50f
.ends wires

* Estimated wire loads outside the core

* The core's own wiring and MIM bottom plates come from its extraction. These
* are the routes from its pins to the coils and pads, about 10 fF each, to the
* ground of the stage beside them.
.subckt wires rfin rfout cg_d cg_supply cs_in cs_d td_r fol_g fol_d vss_in vss vss_out
crfin rfin vss_in 10f
crfout rfout vss_out 10f
ccg_d cg_d vss_in 10f
ccg_supply cg_supply vss_in 10f
ccs_in cs_in vss 10f
ccs_d cs_d vss 10f
ctd_r td_r vss 10f
cfol_g fol_g vss 10f
cfol_d fol_d vss_out 10f
.ends wires

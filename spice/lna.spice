* klarwideband top level
.include coils.spice
.include wires.spice

.subckt lna rfin rfout hg vdd vss
xcore rfin rfout hg iref cg_d cg_supply cs_in cs_d td_r fol_g vdd vss lna_core
xref iref vdd vss bias_ref
xcoils rfin cg_d cg_supply cs_in cs_d td_r fol_g vss coils
xwires rfin rfout cg_d cg_supply cs_in cs_d td_r fol_g vss wires
.ends lna

* klarwideband top level
.include coils.spice
.include wires.spice

.subckt lna rfin rfout hg vdd vss_in vss vss_out
xcore rfin rfout hg iref cg_d cg_supply cs_in cs_d td_r fol_g fol_d vdd vss_in vss vss_out lna_core
xref iref vdd vss bias_ref
xcoils rfin cg_d cg_supply cs_in cs_d td_r fol_g fol_d vdd vss_in vss vss_out coils
xwires rfin rfout cg_d cg_supply cs_in cs_d td_r fol_g fol_d vss_in vss vss_out wires
.ends lna

* klarwideband top level
.include coils.spice
.include wires.spice

.subckt lna rfin rfout hg vdd vss_in vss vss_out
xcore rfin rfout hg iref cg_d cg_supply cs_in cs_d td_r fol_g fol_d vdd vss_in vss vss_out lna_core
xref iref vdd vss bias_ref
xwires rfin rfout cg_d cg_supply cs_in cs_d td_r fol_g fol_d vdd ls_a ls_b ld1_a ld1_b lg_a lg_b tcoil_a tcoil_tap tcoil_b lfd_a lfd_b vss_in vss vss_out wires
xcoils ls_a ls_b ld1_a ld1_b lg_a lg_b tcoil_a tcoil_tap tcoil_b lfd_a lfd_b vss_in vss vss_out coils
.ends lna

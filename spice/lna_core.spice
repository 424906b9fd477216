* klarwideband core
.subckt lna_core rfin rfout hg iref cg_d cg_supply cs_in cs_d td_r fol_g vdd vss
xcg rfin cg_d cg_supply vbn_cg vdd vss cg_stage
xcascode cs_in cs_d td_r fol_g vbn_cs vb_cas vdd vss cascode_stage
xfollower fol_g rfout vb_fol vbn_fol vdd vss follower
xbank iref hg vbn_cg vbn_cs vb_cas vb_fol vbn_fol vdd vss mirror_bank
xdecap vdd vss decap
.ends lna_core

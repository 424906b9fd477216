* klarwideband core
.subckt lna_core rfin rfout hg iref cg_d cg_supply cs_in cs_d td_r fol_g fol_d vdd vss_in vss vss_out
xcg rfin cg_d cg_supply vbn_cg vdd vss_in cg_stage
xcascode cs_in cs_d td_r fol_g vbn_cs vb_cas vdd vss cascode_stage
xfollower fol_g rfout fol_d vb_fol vbn_fol vss_out follower
xbank iref hg vbn_cg vbn_cs vb_cas vb_fol vbn_fol vdd vss_in vss vss_out mirror_bank
xdecap vdd vss decap
.ends lna_core

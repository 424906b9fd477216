* Source follower output stage

.subckt follower fol_g rfout fol_d vb_fol vbn_fol vss

* AC coupling and gate bias
XCF1 fol_g fg sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 2 pF in two units, many times M4's gate
XCF2 fol_g fg sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRF vb_fol fg vss sky130_fd_pr__res_high_po_0p35 l=18  $ 19 kohm, corner with C_F near 4 MHz

* gate stopper
XRG1 fg g4 vss sky130_fd_pr__res_high_po_5p73 l=0.51  $ 100 ohm, damps the negative input resistance of the follower

* follower and sink
XM4 fol_d g4 fs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=60 mult=60 ad=0.29 as=0.2936 pd=2.29 ps=2.319  $ narrow for little fol_g capacitance, 8 mA
XM5 fs vbn_fol vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=160 mult=160 ad=0.29 as=0.2936 pd=2.29 ps=2.319  $ long for a 2% mirror
XCSINK vbn_fol vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, holds the sink gate against drain feedthrough

* drain decoupling
* The drain is fed from vdd through the supply choke outside the core, so the
* output current closes through this stage's own ground pin, and no share of
* it reaches vdd and the other stages' grounds.
XCFD1 fol_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ six units, 11 pF
XCFD2 fol_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFD3 fol_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFD4 fol_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFD5 fol_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFD6 fol_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output coupling
XCOUT1 fs rfout sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 5 pF in five units, below the generator's limit
XCOUT2 fs rfout sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCOUT3 fs rfout sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCOUT4 fs rfout sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCOUT5 fs rfout sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends follower

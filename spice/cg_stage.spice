* Common-gate input stage

.subckt cg_stage rfin cg_d cg_supply vbn_cg vdd vss

* gate bias and AC ground
XRG vbn_cg g1 vss sky130_fd_pr__res_high_po_0p69 l=20  $ 10 kohm, keeps the bias filter off the gate
XCG1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 5.5 pF in three units, gate near 7 ohm at 4 GHz
XCG2 g1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG3 g1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input device
XM1 cg_d g1 rfin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=94 mult=94 ad=0.29 as=0.2983 pd=2.29 ps=2.355  $ 2.1 mA at tt, its gm trades NF at ss_hot against S11 at ff_cold

* supply filter for L_D1
* The three units are in series so that the filter parts this stage's ground
* from vdd by 300 ohm. With them in parallel (34 ohm), the output current that
* returns through the other ground pins reached this one through vdd, and K
* fell below 1 with the package's ground wires.
XRS1 vdd rs_a vss sky130_fd_pr__res_high_po_5p73 l=0.51  $ 300 ohm in three units, 0.6 V drop
XRS2 rs_a rs_b vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRS3 rs_b cg_supply vss sky130_fd_pr__res_high_po_5p73 l=0.51
XCS1 cg_supply vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ four units, 7.3 pF
XCS2 cg_supply vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCS3 cg_supply vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCS4 cg_supply vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends cg_stage

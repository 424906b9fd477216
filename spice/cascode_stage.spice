* Cascode stage with asymmetric T-coil load

.subckt cascode_stage cs_in cs_d td_r fol_g vbn_cs vb_cas vdd vss

* input coupling and gate bias
XCC g2 cs_in sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF in one unit, bottom plate on cs_in, which L_G drives
XRBIAS vbn_cs g2 vss sky130_fd_pr__res_high_po_0p35 l=10  $ 11 kohm, light load on g2

* gain device and cascode
XM2 m2d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=31 mult=31 ad=0.29 as=0.2973 pd=2.29 ps=2.347  $ 3.3 mA in few fingers, so its gate loads the CG network little
XM3 cs_d vb_cas m2d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=31 mult=31 ad=0.29 as=0.2973 pd=2.29 ps=2.347  $ matched to M2 for the replica
XCCAS vb_cas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, AC ground at the cascode gate

* T-coil termination R_D and bridge C_B
XRD1 vdd td_r vss sky130_fd_pr__res_high_po_5p73 l=0.99  $ two in parallel, 64 ohm, damps the T-coil into a band-pass
XRD2 vdd td_r vss sky130_fd_pr__res_high_po_5p73 l=0.99
XCB td_r fol_g sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75  $ 50 fF bridge

.ends cascode_stage

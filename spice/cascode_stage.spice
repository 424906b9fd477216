* Cascode stage with asymmetric T-coil load

.subckt cascode_stage cs_in cs_d td_r fol_g vbn_cs vb_cas hg_n vdd vss

* input coupling and gate bias
XCC1 cs_in g2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 2 pF in two units, 20 ohm at 4 GHz
XCC2 cs_in g2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRBIAS vbn_cs g2 vss sky130_fd_pr__res_high_po_0p35 l=10  $ 11 kohm, light load on g2

* gain device and cascode
XM2 m2d g2 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78  $ 5 mA for gm near 44 mS and Vdsat near 0.13 V, sized for compression at ss_cold
XM3 cs_d vb_cas m2d vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78  $ matched to M2 for the replica
XCCAS vb_cas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, AC ground at the cascode gate

* T-coil termination R_D and bridge C_B
XRD1 rd_top td_r vss sky130_fd_pr__res_high_po_5p73 l=1.7  $ two in parallel, 85 ohm
XRD2 rd_top td_r vss sky130_fd_pr__res_high_po_5p73 l=1.7
XCB td_r fol_g sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2  $ 22 fF bridge

* low-power extension of R_D
* The pfet shorts the extension in high gain, where R_D is near 100 ohm. In low
* power the cascode current falls to a quarter, so R_D can grow to 270 ohm with
* less DC drop than in high gain.
XRD3 vdd rd_top vss sky130_fd_pr__res_high_po_5p73 l=5.2  $ two in parallel, 184 ohm
XRD4 vdd rd_top vss sky130_fd_pr__res_high_po_5p73 l=5.2
XMRD rd_top hg_n vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=100 ad=29 as=29.58 pd=229 ps=233.58  $ near 20 ohm on, the pfet's high threshold needs the width
.ends cascode_stage

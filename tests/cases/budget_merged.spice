* lna_core, a few devices as the merged extraction writes them
.subckt lna_core rfin rfout cg_d cs_d vss_in vss
X1 cg_d a_1# rfin vss_in sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15 m=94 mult=94
X5 vss a_2# a_3# vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15 m=31 mult=31
X10 cs_d a_4# a_3# vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15 m=31 mult=31
X2 a_5# a_6# vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5 m=160 mult=160
.ends

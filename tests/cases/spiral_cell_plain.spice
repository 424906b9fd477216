* coil_pl, extracted by Magic
.subckt coil_pl a b
R0 under b sky130_fd_pr__res_generic_m5 w=8 l=1
R1 outer a sky130_fd_pr__res_generic_m5 w=8 l=1
R2 under outer sky130_fd_pr__res_generic_m5 w=8 l=1
Cw0 a untied_substrate 1.85e-15
Cw1 b under 9.4e-17
Cw2 b untied_substrate 5.7e-16
Cw3 net_30_n11_m5 under 2.2e-16
Cw4 net_30_n11_m5 untied_substrate 1.3e-16
Cw5 outer under 13.9f
Cw6 outer untied_substrate 0.112p
Cw7 under untied_substrate 6.9e-15
Rfloat0 net_30_n11_m5 0 1e15
Rfloat1 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends coil_pl

* The cells of bench spiral_caps
.include spiral_cell_plain.spice

* coil_tc, extracted by Magic
.subckt coil_tc a b tap
R0 under inner sky130_fd_pr__res_generic_m5 w=10 l=1
R1 inner tap sky130_fd_pr__res_generic_m5 w=10 l=1
R2 under b sky130_fd_pr__res_generic_m5 w=10 l=1
R3 tap a sky130_fd_pr__res_generic_m5 w=10 l=1
Cw0 a untied_substrate 2e-15
Cw1 b under 1e-16
Cw2 b untied_substrate 7e-16
Cw3 inner net_58_36_m5 6e-17
Cw4 inner tap 27f
Cw5 inner under 1e-14
Cw6 inner untied_substrate 60f
Cw7 net_0_n1_m5 untied_substrate 1.4e-16
Cw8 net_24_22_m5 tap 3.4e-16
Cw9 tap under 18f
Cw10 tap untied_substrate 0.11p
Cw11 under untied_substrate 1.1e-14
Rfloat0 net_0_n1_m5 0 1e15
Rfloat1 net_24_22_m5 0 1e15
Rfloat2 net_58_36_m5 0 1e15
Rfloat3 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends coil_tc

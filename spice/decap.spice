* Supply decoupling

.subckt decap vdd vss

* damped units
* The series resistors add up to about 8 ohm in series with 22 pF, which damps
* the bond resonance with the bank near 0.7 GHz and the one with the bare
* units near 1.5 GHz.
XR1 vdd plate1 vss sky130_fd_pr__res_high_po_5p73 l=0.51  $ about 100 ohm, mostly contact heads
XC1 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, the generator's largest unit
XR2 vdd plate2 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC2 plate2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR3 vdd plate3 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC3 plate3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR4 vdd plate4 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC4 plate4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR5 vdd plate5 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC5 plate5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR6 vdd plate6 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC6 plate6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR7 vdd plate7 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC7 plate7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR8 vdd plate8 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC8 plate8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR9 vdd plate9 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC9 plate9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR10 vdd plate10 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC10 plate10 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR11 vdd plate11 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC11 plate11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR12 vdd plate12 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XC12 plate12 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bare units hold the supply low in the band
XC13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends decap

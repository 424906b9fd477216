* Beta-multiplier current reference

.subckt bias_ref iref vdd vss

* Set I_REF with the weak-inversion pair
XMREF vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.29 as=0.3093 pd=2.29 ps=2.443  $ 60 um2 for matching, weak inversion at 5 uA
XMPAIR vbp vbn rb_top vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=240 mult=240 ad=0.29 as=0.2924 pd=2.29 ps=2.309  $ 8 x XMREF, so I_REF = n UT ln 8 / R_B
XRB rb_top vss vss sky130_fd_pr__res_high_po_0p69 l=28.4  $ 13.9 kohm for I_REF near 5 uA

* Close the loop with the PMOS mirror
XMPREF vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 ad=0.29 as=0.3262 pd=2.29 ps=2.576  $ 256 um2, long for matching
XMPDIODE vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 ad=0.29 as=0.3262 pd=2.29 ps=2.576  $ 256 um2, long for matching

* Source I_REF into the bank
XMPOUT iref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 ad=0.29 as=0.3262 pd=2.29 ps=2.576  $ 1:1 copy of I_REF

* Start the reference
* XMSENSE holds start_gate low while the reference runs, and XMPULL raises it
* again if the reference ever stops. XMSTART injects from vdd, never from vbp,
* because vbp falls below vbn at ss_cold.
XMPULL start_gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, 0.3 to 1 uA across corners
XMSENSE start_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 mult=15 ad=0.3093 as=0.3093 pd=2.443 ps=2.443  $ outruns XMPULL at every corner once running
XMSTART vdd start_gate vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few uA of injection, off at vgs near -vbn

.ends bias_ref

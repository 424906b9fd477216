* Bias mirror bank

.subckt mirror_bank iref hg hg_n vbn_cg vbn_cs vb_cas vb_fol vbn_fol vdd vss

* Invert the mode pin
XMINVP hg_n hg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum inverter
XMINVN hg_n hg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMBUFP hg_buf hg_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum inverter
XMBUFN hg_buf hg_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter

* Mirror I_REF into the PMOS master
* Every PMOS unit below is a 2 um by 1 um finger at 2.5 uA (I_REF = 5 uA).
XMIN iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 32 um2 long diode for I_REF
XMNP pmos_gate iref vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86  $ 8 x I_REF into the master
XMPD pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22  $ 16 units, sets the shared error

* Replicate M1 at 1:35
* The 600 ohm source resistor is 35 x the 17 ohm of L_S, so the replica sees the
* same degeneration as M1.
XMPCG cg_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48  $ 11 units, low-power current
XMPCGH cg_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22  $ 17 units added in high gain
XMSCG cg_diode hg_n cg_switch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ small drop at the high-gain current
XMRCG cg_diode cg_diode cg_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 2 of the 70 fingers of M1
XRSCG cg_source vss vss sky130_fd_pr__res_high_po_2p85 l=4.0  $ 600 ohm
XRFCG cg_diode vbn_cg vss sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFCG vbn_cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

* Replicate M2 at 1:40
* The replica is cascoded from the cascode level so that its drain sits at the
* same 0.5 V as M2, because the short channel makes the current follow vds.
XMPCS cs_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=1 nf=13 ad=4.06 as=4.06 pd=32.06 ps=32.06  $ 13 units, low-power current
XMPCSH cs_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=74 l=1 nf=37 ad=11.02 as=11.02 pd=87.02 ps=87.02  $ 37 units added in high gain
XMSCS cs_diode hg_n cs_switch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ small drop at the high-gain current
XMCCS cs_diode cas_diode cs_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 2 of the 80 fingers of M3
XMRCS cs_drain cs_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 2 of the 80 fingers of M2
XRFCS cs_diode vbn_cs vss sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFCS vbn_cs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

* Set the cascode level
* XMLCAS shorts the lower resistor in high gain. The drop under the M3 replica
* then stays near 0.7 V while its current doubles, which holds M2 drain near 0.5 V.
XMPCAS cas_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ 3 units, low-power current
XMPCASH cas_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ 3 units added in high gain
XMSCAS cas_diode hg_n cas_switch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ small drop at the high-gain current
XMRCAS cas_diode cas_diode cas_source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 finger of M3, low current to save supply
XRCAS cas_source cas_lower vss sky130_fd_pr__res_high_po_0p69 l=100  $ 47.6 kohm
XRCASL cas_lower vss vss sky130_fd_pr__res_high_po_0p69 l=100  $ 47.6 kohm, low power only
XMLCAS cas_lower hg_buf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ well below the 48 kohm it shorts
XRFCAS cas_diode vb_cas vss sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFCAS vb_cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

* Replicate M5 at 1:40
XMPSK sink_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54  $ 25 units, low-power current
XMPSKH sink_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=78 l=1 nf=39 ad=11.6 as=11.6 pd=91.6 ps=91.6  $ 39 units added in high gain
XMSSK sink_diode hg_n sink_switch vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ wide for the 120 uA of the sink leg
XMRSK sink_diode sink_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 of the 160 fingers of M5, sized for 2 % matching
XRFSK sink_diode vbn_fol vss sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFSK vbn_fol vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

* Set the follower level
* XMLFOL shorts the lower resistor in high gain, as in the cascode level, so M4
* source stays near 0.5 V in both modes.
XMPFOL fol_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 units, low-power current
XMPFOLH fol_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 2 units added in high gain
XMSFOL fol_diode hg_n fol_switch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ small drop at the high-gain current
XMRFOL fol_diode fol_diode fol_source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 of the 160 fingers of M4
XRFOL fol_source fol_lower vss sky130_fd_pr__res_high_po_0p69 l=78.2  $ 37.4 kohm
XRFOLL fol_lower vss vss sky130_fd_pr__res_high_po_0p69 l=25.7  $ 12.6 kohm, low power only
XMLFOL fol_lower hg_buf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ well below the 13 kohm it shorts
XRFFOL fol_diode vb_fol vss sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFFOL vb_fol vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

.ends mirror_bank

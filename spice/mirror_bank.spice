* Bias mirror bank

.subckt mirror_bank iref hg vbn_cg vbn_cs vb_cas vb_fol vbn_fol vdd vss_in vss vss_out

* Invert the mode pin
XMINVP hg_n hg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum inverter
XMINVN hg_n hg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMBUFP hg_buf hg_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum inverter
XMBUFN hg_buf hg_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter

* Mirror I_REF into the PMOS master
* Every PMOS unit below is a 2 um by 1 um finger at 2.5 uA (I_REF = 5 uA).
XMIN iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435  $ 32 um2 long diode for I_REF
XMNP pmos_gate iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=32 mult=32 ad=0.29 as=0.3081 pd=2.29 ps=2.433  $ 8 x I_REF into the master
XMPD pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=16 mult=16 ad=0.29 as=0.3262 pd=2.29 ps=2.576  $ 16 units, sets the shared error

* Replicate M1 at 1:47
* The 1.01 kohm source resistor is 47 x the 21.5 ohm of L_S, so the replica sees
* the same degeneration as M1.
XMPCG cg_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=9 mult=9 ad=0.3164 as=0.3164 pd=2.498 ps=2.498  $ 9 units, low-power current
XMPCGH cg_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=7 mult=7 ad=0.3071 as=0.3071 pd=2.425 ps=2.425  $ 7 units added in high gain, since M1 sits 0.6 V lower behind R_S
XMSCG cg_diode hg_n cg_switch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58  $ small drop at the high-gain current
XMRCG cg_diode cg_diode cg_source vss_in sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58  $ 2 of the 94 fingers of M1
XRSCG cg_source vss_in vss_in sky130_fd_pr__res_high_po_2p85 l=7.64  $ 1.01 kohm
XRFCG cg_diode vbn_cg vss_in sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFCG vbn_cg vss_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

* Replicate M2 at 1:15.5
* The replica is cascoded from the cascode level so that its drain sits at the
* same 0.5 V as M2, because the short channel makes the current follow vds.
XMPCS cs_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=43 mult=43 ad=0.3123 as=0.3123 pd=2.466 ps=2.466  $ 43 units, low-power current
XMPCSH cs_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=43 mult=43 ad=0.2978 as=0.2978 pd=2.352 ps=2.352  $ 43 units added in high gain
XMSCS cs_diode hg_n cs_switch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58  $ small drop at the high-gain current
XMCCS cs_diode cas_diode cs_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58  $ 2 of the 31 fingers of M3
XMRCS cs_drain cs_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58  $ 2 of the 31 fingers of M2
XRFCS cs_diode vbn_cs vss sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFCS vbn_cs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

* Set the cascode level
* XMLCAS shorts the lower resistor in high gain. The drop under the M3 replica
* then stays near 0.7 V while its current doubles, which holds M2 drain near 0.5 V.
XMPCAS cas_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 mult=3 ad=0.3867 as=0.3867 pd=3.053 ps=3.053  $ 3 units, low-power current
XMPCASH cas_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 mult=3 ad=0.3867 as=0.3867 pd=3.053 ps=3.053  $ 3 units added in high gain
XMSCAS cas_diode hg_n cas_switch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58  $ small drop at the high-gain current
XMRCAS cas_diode cas_diode cas_source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 finger of M3, low current to save supply
XRCAS cas_source cas_lower vss sky130_fd_pr__res_high_po_0p69 l=100  $ 47.6 kohm
XRCASL cas_lower vss vss sky130_fd_pr__res_high_po_0p69 l=100  $ 47.6 kohm, low power only
XMLCAS cas_lower hg_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 mult=5 ad=0.348 as=0.348 pd=2.748 ps=2.748  $ well below the 48 kohm it shorts
XRFCAS cas_diode vb_cas vss sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFCAS vb_cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

* Replicate M5 at 1:40
XMPSK sink_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=15 mult=15 ad=0.3016 as=0.3016 pd=2.382 ps=2.382  $ 15 units, low-power current
XMPSKH sink_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=65 mult=65 ad=0.2974 as=0.2974 pd=2.349 ps=2.349  $ 65 units added in high gain
XMSSK sink_diode hg_n sink_switch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=5 mult=5 ad=0.348 as=0.348 pd=2.748 ps=2.748  $ wide for the 163 uA that the sink leg adds in high gain
XMRSK sink_diode sink_diode vss_out vss_out sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435  $ 4 of the 160 fingers of M5, sized for 2 % matching
XRFSK sink_diode vbn_fol vss_out sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFSK vbn_fol vss_out sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

* Set the follower level
* XMLFOL shorts the lower resistor in high gain, as in the cascode level, so M4
* source stays near 0.5 V in both modes.
XMPFOL fol_diode pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435  $ 4 units, low-power current
XMPFOLH fol_switch pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58  $ 2 units added in high gain
XMSFOL fol_diode hg_n fol_switch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58  $ small drop at the high-gain current
XMRFOL fol_diode fol_diode fol_source vss_out sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 of the 60 fingers of M4
XRFOL fol_source fol_lower vss_out sky130_fd_pr__res_high_po_0p69 l=130  $ 62 kohm, lifts M4 source for the output swing at 8 mA
XRFOLL fol_lower vss_out vss_out sky130_fd_pr__res_high_po_0p69 l=25.7  $ 12.6 kohm, low power only
XMLFOL fol_lower hg_buf vss_out vss_out sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 mult=5 ad=0.348 as=0.348 pd=2.748 ps=2.748  $ well below the 13 kohm it shorts
XRFFOL fol_diode vb_fol vss_out sky130_fd_pr__res_high_po_0p69 l=40  $ 19 kohm filter
XCFFOL vb_fol vss_out sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF filter

.ends mirror_bank

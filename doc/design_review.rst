Design review
=============

The architecture was reviewed before any circuit existed, by working concrete cases through it and recomputing its budgets (R1 to R10), and a second reading added S1 to S4. The first cut as built was then reviewed (F1 to F6), and so was the plan for the drawn core (G1 to G6). The drawn core and the model were reviewed in turn (H1 to H11), and so was the plan for the package's grounds and the bias (J1 to J5). This table covers H1 to H7, H10, J1 and J4, which the redrawn core answers. H8, H9, H11, J2, J3 and J5 belong to the bias that tracks, which is not built yet, and they stand open. The packaged core was then reviewed (K1 to K4), and so was the plan for the coils (L1 to L5). The last table covers K1, K3, K4 and L1 to L5, which the coils as SKY130 builds them answer. K2, the input's pad, ESD and bond, belongs to a later step and stands open. Each table keeps the failing case, its severity, the fix or the reason for none, and the test or run that covers it with the figure that run gives now.

Unless a row says otherwise, the figures name the worst of the four sign-off corners. In the first four tables (R, S, F and G) they come from ``signoff run signoff/klarwideband.toml`` on 2026-12-23 on the design before its coils were modelled from their spirals: the drawn core from its merged extraction, redrawn with three ground pins, each pin on its bond wires, and the follower fed through its supply choke, together with the schematic of ``bias_ref`` and the lumped coils. Figures marked as crossings come from ``make crossings`` on the same day (see Crossings of the specification's ranges). The last two tables give the figures of the design as it is now.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and its figure now
   * - R1
     - A flat 200 ohm load made by damping the CG drain adds about 1.0 to the noise factor, so NF reaches 5.3 to 6.2 dB at ss_hot.
     - serious
     - No resistor at cg_d. L_D1 is 5.36 nH, whose parallel loss near 1.35 kohm at 4 GHz is the only real load besides M1's output resistance. The band is flattened by the T-coil after the gain of the CG stage instead.
     - ``noise`` at every corner, row nf_hg: 4.65 dB at ss_hot. At ss_hot and 4 GHz, M1 gives 61 % of the output noise, M2 14 % and L_D1 7.9 %.
   * - R2
     - LP S21 falls to 1.6 to 5.4 dB at ss_hot when HG may sit 7.5 to 10 dB above it.
     - serious
     - The follower was narrowed (F1), which raised the LP gain more than the switched R_D extension of the first cut did, so the extension was removed (F5). At tt the LP current is 1.38 mA in the CG stage, 1.70 mA in the cascode and 1.72 mA in the follower and bias.
     - ``sparam`` with hg = 0, row s21_lp: 10.26 dB at ss_hot, 11.33 dB at the crossings. ``stages`` prints the gain of each stage in both modes.
   * - R3
     - With a strong-inversion bias, every current falls to 0.52 to 0.70 of typical at ss_cold, and IP1dB drops to -24 to -26.4 dBm.
     - serious
     - The beta multiplier's pair runs in weak inversion. The follower carries 8 mA at tt, because compression is set at its output (G3).
     - ``p1db`` at every corner, row ip1db: -23.56 dBm at ss_cold, -24.20 dBm at the crossing ff, 1.98 V, -40 C, high. ``supply`` gives 5.7 mA for the follower and bias at ss_cold.
   * - R4
     - Hot, at 1.62 V with resistors low, the DC drop over R_D puts the follower's sink in triode.
     - serious
     - The follower's gate is AC-coupled (C_F 2 pF) and biased from the mirror bank. R_D is 64 ohm, so its drop is near 0.2 V.
     - ``supply`` prints the fol_g level (1.36 V at ss_hot, 1.56 V at tt). The crossings fast and hot at 1.62 V with resistors low and high meet every row (``make crossings``).
   * - R5
     - A 400 to 600 um follower puts about 450 fF on fol_g, so the T-coil's bandwidth ends near 4.4 GHz and S21 falls near 9.9 dB at ss_hot.
     - serious
     - M4 is 60 fingers (120 um) behind C_F and a 100 ohm gate stopper, and the T-coil (L_A 2.25 nH, L_B 1.72 nH, k 0.40, C_B 50 fF) is damped by R_D into a band-pass.
     - ``stages``, project row output_bandwidth: 4.91 GHz at ss_hot. Row s21_hg: 17.30 dB at ss_hot.
   * - R6
     - A start-up that never lets go raises I_REF by 17 to 38 % and still passes every row, and the HG sample fell on the mode edge.
     - serious
     - Locked row startup_off, HG sampled at 19 to 20 us and again at 63 to 64 us. The start-up's sense device holds its gate low only while the reference runs.
     - ``supply`` at every corner, rows startup (9.65 mA at ss_cold) and startup_off (below 1e-12 %). The planted fault ``tests/faults/startup_pullup.patch`` oversizes the start-up pull-up, and row startup_off then fails at every corner (45.8 to 77.8 % of the reference current, faults check of the same run).
   * - R7
     - The mismatch row judged three sigma about the sample mean, and the budget left out the shared reference.
     - moderate
     - The locked row judges each sample against the same sample rerun with the mismatch switch off. The PMOS legs are unit fingers of one interdigitated row in the drawn bank, and every merged transistor of the extraction keeps ``mult`` equal to its finger count.
     - 30-sample ``supply`` at tt, row idd_hg_mismatch: from -2.99 to +6.04 % on the extracted core.
   * - R8
     - The follower shows a negative resistance to an inductive source, so an internal oscillation could pass every small-signal row.
     - moderate
     - A 100 ohm gate stopper at M4, and the supply loops through the bond wire broken as in Design failures and checks, Circuit.
     - ``function`` in both modes, row ring: 0.035 mV at ss_cold. Row k_min: 7.39 at ss_hot, with the package's ground.
   * - R9
     - L_S's series resistance sits in M1's source, so M1 runs 15 to 18 % below its mirror target.
     - serious
     - The M1 replica carries a 1.01 kohm source resistor, 47 times the 21.5 ohm of L_S, for a ratio of 94 to 2 fingers.
     - ``supply`` prints M1's current from the L_D1 branch at every corner (2.10 mA at tt). ``noise`` at ss_hot: 4.65 dB.
   * - R10
     - Each compression step waiting out bias time constants would cost 20 minutes a corner.
     - moderate
     - Each step is its own 6 ns transient from the operating point in one ngspice session (``alterparam``, ``reset``).
     - ``make p1db-steps``, outside CI at tt on the merged extraction: see Design failures and checks, Compression step length.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and its figure now
   * - S1
     - ngspice sets a resistor's noise from the circuit temperature plus its dtemp, so a source resistor with ``temp=16.85`` still makes noise at 358 K at ss_hot, and a 5.5 dB amplifier reads 4.9 dB.
     - serious
     - The source and load resistors of the noise bench are noiseless, and the noise factor is 1 + v_in^2 / (4 k 290 K 50 ohm) from the input-referred noise.
     - ``tests/test_noise.py`` runs a 6 dB attenuator in ngspice at 85 C and checks the figure against 1 + (L - 1) 358.15 / 290.
   * - S2
     - With a 9.5 dB gap between the modes, LP S21 is near 3.5 dB at ss_hot, and a series extension of R_D cuts the LP bandwidth below 4.8 GHz.
     - serious
     - The extension is gone (F5). The gap between the modes is 7.0 dB at ss_hot, mostly because the cascode keeps half its high-gain current in low power (1.70 against 3.33 mA at tt), so its gain differs by 3.3 dB between the modes at 4 GHz at tt.
     - Row s21_lp: 10.26 dB at ss_hot.
   * - S3
     - Poles at 3.3 and 4.6 GHz force L_D1 near 1 nH, whose loss alone makes the load's noise term 0.8 to 2.9, for an NF near 7 dB.
     - serious
     - L_D1 stays at 5.36 nH. The CG load's poles sit just outside the band, and the T-coil's band-pass fills the valley between them.
     - Row nf_hg: 4.65 dB at ss_hot. Half the in-band spread of S21 is 1.09 dB at tt, which still misses the 1 dB stretch goal.
   * - S4
     - A bias that dies on the mode edge passes every row, because the LP ratio has only a maximum and no row reads the HG sample after the return.
     - serious
     - The start-up acts again whenever the reference stops. The project's rows hg_return and lp_hold.
     - ``supply`` at every corner: hg_return below 0.001 %, lp_hold below 0.001 %.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and its figure now
   * - F1
     - The gain was held up by two peaks outside the band: 27.2 dB at 2.5 GHz in HG at tt against 19.3 to 23.5 dB in band, with the output path falling from 8.4 to 5.2 dB across the band.
     - serious
     - The output path was widened first (M4 from 160 to 60 fingers, T-coil resized and damped), then the CG load's poles were placed just outside the band with the T-coil centred between them. The step-up from rfin to cs_in still ripples by 4.0 dB in band at tt (21.4, 17.4 and 20.4 dB at 3.1, 4.0 and 4.8 GHz), against the 2 dB aimed at, after the three recorded attempts of Design failures and checks, Flat response. The T-coil's band-pass fills that valley.
     - Project row s21_2g4 (new figure of ``sparam``, tested in both orders): -1.33 dB at ss_hot in LP, -1.24 dB at the crossings. Row output_bandwidth: 4.91 GHz at ss_hot. Stretch row s21_flat_stretch: 1.09 dB at tt, missed and printed.
   * - F2
     - Margins too thin for extraction: LP S21 6.31 dB, IP1dB -24.49 dBm and S11 -7.70 dB at the worst corner or crossing.
     - serious
     - Every binding row was judged again on the extracted core, and the sizes were set with the extracted capacitance included (Design failures and checks, Extraction against the schematic).
     - On the extracted core: LP S21 10.26 dB, S11 -8.86 dB and IP1dB -23.56 dBm at the worst corner, IP1dB -24.20 dBm at the worst crossing. NF at ss_hot is 4.65 dB, 0.35 dB below its limit.
   * - F3
     - ``make sim`` stopped at the stage bench, whose row was missed, before printing the results table.
     - moderate
     - ``make sim`` runs every bench, prints the whole table and then lists the missed rows. It fails only when a bench gives no figure.
     - ``make sim`` on a fresh clone (see README).
   * - F4
     - HG power was 26.2 mW at tt against the specification's budget of about 16 mW.
     - moderate
     - The currents were set again after the repair. The cascode runs at 3.3 mA for the noise of M2, and the follower at 8 mA for compression at the fast, cold crossing, so HG power is 24.4 mW. The README states each stage's current against its budget.
     - Row power_hg: 24.43 mW at tt (limit 32 mW).
   * - F5
     - R_D switched from about 100 to 270 ohm between the modes, so no single T-coil suited both.
     - moderate
     - The switch and the extension were removed, so R_D is 64 ohm in both modes.
     - Rows s21_lp (10.26 dB at ss_hot) and output_bandwidth (4.91 GHz at ss_hot).
   * - F6
     - The folder ``model/`` holds the measurement code while the behavioural model is still to come.
     - minor
     - The measurement code moved to ``measure/`` with its tests, and ``model/`` holds the behavioural model alone.
     - ``make pytest`` runs the tests of both. The model bench gives model_s21 within 0.03 dB at every corner.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and its figure now
   * - G1
     - ``supply`` and ``stages`` probed devices and nets inside lna_core, which the extracted core renames or flattens.
     - serious
     - Both benches read only the core's ports and elements outside it. Stage currents come from the L_D1 and L_A branches, and stage gains from rfin, cs_in, fol_g and rfout.
     - Every row of ``supply`` and ``stages`` on the extracted core, for example startup 9.65 mA and output_bandwidth 4.91 GHz.
   * - G5
     - The kit's corner shift of the threshold grows as the finger width falls, so the extracted single fingers are slower than a device written as ``w=160 nf=80``.
     - serious
     - Every multi-finger transistor is written as ``w=<finger> m=<fingers> mult=<fingers>``, and the merged extraction keeps the finger width.
     - Rows s21_lp, s21_hg and nf_hg at ss_hot and ss_cold on the extracted core: 10.26 dB, 17.30 dB and 4.65 dB at ss_hot.
   * - G2
     - The core of single fingers simulates 12 to 18 times slower, which pushes CI past its aim.
     - serious
     - ``layout/extract.tcl`` writes the project's own extraction with parallel fingers of equal size merged, which ``signoff/klarwideband.toml`` gives as the core's ``extracted`` netlist. ``signoff/lna_core.toml`` simulates Magic's extraction of every finger in its one row.
     - ``.ci/run`` wall time on a clean clone, stated in the README.
   * - G3
     - Compression is set by the follower's output, so a change that raises the gain in both modes costs IP1dB at the fast, cold crossing.
     - serious
     - HG gain is well above its row (17.3 dB at ss_hot against 10 dB), so the follower current was raised to 8 mA instead of lowering the gain, which would cost noise.
     - Row ip1db: -23.56 dBm at ss_cold, -24.20 dBm at the crossing ff, 1.98 V, -40 C, high.
   * - G4
     - Dropping the estimated wire loads once the core is drawn also drops the routes outside it.
     - moderate
     - ``spice/wires.spice`` held only the routes from the core's pins to the coils and pads, 10 fF on each of nine RF nets, to the ground of the stage beside each, until the floorplan's routes replaced them (K3). The core's own wiring comes from the extraction.
     - The wire loads' file.
   * - G6
     - The worst LP and IP1dB cases were at ff with resistors and capacitors high, a pairing that no CI corner has.
     - moderate
     - ``make crossings`` was run on the schematic before drawing, on the first drawn core and on the redrawn core with the package's grounds, and no row was missed at any crossing, so none became a CI row.
     - Crossings record on the redrawn core: worst LP S21 11.33 dB and IP1dB -24.20 dBm, both at ff with resistors and capacitors high.

Review of the drawn core and the model, and of the plan for the ground
----------------------------------------------------------------------

These findings came from runs of the first drawn core outside CI, on copies whose ground was given an impedance, and from reading its layout scripts and the plan for the package's ground. The figures in the last column come from ``signoff run signoff/klarwideband.toml`` in the clean-clone run of ``.ci/run`` on 2026-12-23, with every coil as its spiral's pi model, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and its figure now
   * - H1
     - The IP was judged against an ideal ground. Through one 0.1 nH bond for the whole core K fell to -0.36 at tt, and three separate grounds on one 0.5 nH wire each gave K = -1.10 near 6.4 GHz on the schematic.
     - critical
     - Three ground pins, each beside its stage. Every bench gives each pin its bond wires (two on vss_in, one on vss, two on vss_out, 0.5 nH and 0.1 ohm a wire) and its path on the core. The follower's drain is fed through an 8 nH supply choke outside the core, so the output current returns through the follower's pin alone, and R_S is 300 ohm, so the input stage's ground is parted from vdd (Design failures and checks, Package grounds).
     - Rows k_min (1.16 at ff_cold in HG), delta_max (0.65 at ff_cold), ring (0.039 mV at ss_cold) and s11 (-8.41 dB at ff_cold), all with the package's grounds. Project row k_package with every ground wire at 1.0 nH: 1.71 at ss_hot and ss_cold in LP.
   * - H2
     - The core's one vss bus, shared by the input stage and the follower, put 0.67 ohm under the CG stage, and S11 reached -5.38 dB at ff_cold.
     - serious
     - vss_in is a metal5 rail along the core's left edge over the input stage, vss_out one along its right edge over the follower, and vss leaves at the bottom edge between the bank and the decoupling. Each script computes its path from the drawn metal and cuts, and ``make layout`` prints it: 0.129 ohm for vss_in (taken one capacitor row high), 0.84 ohm for vss (0.448 ohm through M2's source contacts and the cascode's plate, 0.392 ohm through the assembly's drop, bus and pin strap) and 0.095 ohm for vss_out. ``benches/package.spice`` puts each in series with its pin's bond wires.
     - Rows s11 and k_min at every corner with those paths, figures as in H1.
   * - H3
     - Each follower strap-to-bus stack carried 2.54 to 2.63 mA a via4 cut, over the kit's 2.49 mA.
     - serious
     - Every via and strap on a stage's path is drawn for the worst current over the specification's range (3, 5 and 11 mA for the input stage, the cascode and the follower) at most at 67 % of the limit in the kit's technology LEF, and the scripts print one line a path.
     - ``make layout``'s em lines, summed up in the datasheet's table. Highest share: 63 % on the via1 cuts of each of M4's drain and source columns. The fol_d riser's via4 cuts are at 44 %.
   * - H4
     - The decoupling hung on 16 ohm met2 columns 330 um from the CG stage and read 6.1 to 6.3 ohm from the bus.
     - moderate
     - The array (12 damped units and 3 bare units, half the first one) sits beside the bank, with vdd on a metal5 sheet over it and vss on its metal3 bottom plates. Its script computes 0.245 ohm (vdd) and 0.141 ohm (vss) from its rails to the farthest unit.
     - Project row supply_impedance, the highest from 3.1 to 4.8 GHz, from vdd to the middle ground on the core: 5.62 ohm at tt, 5.41 to 5.65 ohm over the corners.
   * - H5
     - The NMOS replicas sat 150 to 330 um from the devices that they copy.
     - moderate
     - Each replica is drawn in its device's block and substrate region, in the same orientation, with dummies in its own diffusion: M1's in M1's row, M2's and M3's beside them, M4's and M5's beside the follower and the first row of the sink.
     - LVS of the core in ``signoff run signoff/lna_core.toml`` (PASS). Row idd_hg_mismatch: -4.27 to +5.74 %.
   * - H6
     - M1's fingers had one gate contact each, about 3.9 ohm in series with the gate, which costs 0.12 dB of NF at ss_hot.
     - moderate
     - Every finger of M1, M2, M3 and M4 is contacted at both ends, through a poly bar along each end of the fingers (``mos_unit ... both`` in ``layout/stage_units.tcl``).
     - The layout. Neither the model (rgatemod 0) nor the capacitance-only extraction carries gate resistance, so no row sees the change. Row nf_hg: 6.95 dB at ss_hot, pending.
   * - H7
     - C_C's bottom plate loaded g2 with 27 fF, and 51 fF between rfin and cg_d across M1's plates cost 0.7 dB of S11.
     - moderate
     - C_C's top plate is on g2 and its bottom plate on cs_in. M1's source and drain leave through opposite halves of each finger, to straps above and below the row, so the two nets no longer face each other. Magic's extraction of the input stage alone gives 9.7 fF between rfin and cg_d (run while drawing the block).
     - Rows s21_hg (12.81 dB at ss_hot) and s11 (-8.41 dB at ff_cold).
   * - H10
     - 43 % of the 701 by 271 um core lay outside any block.
     - minor
     - The decoupling sits beside the bank under the follower, and the blocks were redrawn compact. The core is 374.5 by 286.9 um.
     - ``signoff run signoff/lna_core.toml``: lna_core.area_um2 = 107,450 um2 (0.107 mm2).
   * - J1
     - Four bond wires on one pin are 0.31 nH, not 0.125 nH, because neighbouring wires couple near 0.5.
     - serious
     - Each wire is its own inductor in ``benches/package.spice``, and the two wires on one pin couple 0.5. The design needs two wires on the input stage's and the follower's pins and one on the middle's.
     - Rows k_min and ring at every corner, figures as in H1. Row k_package: 1.71 at ss_hot and ss_cold in LP with every wire at 1.0 nH.
   * - J4
     - A replica drawn in its device's substrate region extracts with that stage's ground as body, against the bank's vss in the schematic.
     - serious
     - The mirror bank has a ground port for each stage. Each replica's source, body and filter capacitor take its device's ground, and only the bank's PMOS side, input mirror and inverters stay on vss. The input stage and the follower are each drawn over their own substrate region (Magic's isosub, GDS 81/53).
     - LVS of the core (PASS). The planted fault ``tests/faults/follower_ground_join.patch``, which joins the follower's ground to the input stage's in the layout and the schematic alike, fails row k_min in the faults check of the same run.

H8, H9 and H11, and J2, J3 and J5, concern a bias that tracks over the whole range and the drawn reference. They are not built yet. The start-up pull-up of H9 (pfet w = 0.42, l = 20) still stops ngspice's model check at ss, as a run of every device geometry of the core and the reference at tt, ss, ff, sf and fs with model checks on showed. Every other geometry ran there, and the pfet w = 2, l = 0.15 of the mode switches drew BSIM4 warnings (A2, Pdibl1, Pdibl2) at ff only.

Findings on the packaged core and on the plan for the coils
-----------------------------------------------------------

Unless a row says otherwise, the figures in this table come from ``signoff run signoff/klarwideband.toml`` and ``signoff run signoff/coils.toml`` on 2026-12-23, with every coil simulated as its spiral's pi model and every route with its length's inductance, resistance and capacitance. Rows marked as network runs come from the Python network of the core's measured pin data with the coils' pi models, outside CI (Design failures and checks, Coils as SKY130 builds them).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and its figure now
   * - K1
     - Every coil carried 10 fF a terminal, while a SKY130 spiral of the design's values carries 70 to 250 fF. With honest capacitance the signed-off network fell to 4.56 dB in high gain at tt.
     - critical
     - Each coil is a square met5 spiral whose pi model comes from its geometry (``model/spiral.py``), drawn by ``layout/coils.tcl`` and checked against Magic's extraction. The network was redesigned with them: L_S 4.47 nH, L_D1 3.51 nH, L_G 0.46 nH, the T-coil 5.87 nH with k 0.33, L_FD 7.21 nH, and C_D1 taken out of the core. The signed-off values as spirals gave 4.59 dB at tt and 1.22 dB at ss_hot in high gain (network run).
     - Every row at every corner in both modes with the coils' models: S21 in high gain 12.81 dB at ss_hot, in low power 6.44 dB, S11 -8.41 dB at ff_cold, K 1.16 at ff_cold. nf_hg (6.95 dB at ss_hot), ip1db (-25.73 dBm at ff_cold), output_bandwidth (4.15 GHz) and model_s21_peak (6.14 dB at ss_cold) are missed and pending with three attempts each. ``signoff/coils.toml``: DRC and LVS of every spiral, and the model's capacitances within 15 % of the extraction for every coil and kind but L_G's across its terminals (0.80, listed).
   * - K3
     - Every route from a core pin to a coil was 10 fF, whatever its length.
     - serious
     - The floorplan places the coils in one row above the core by a stated rule with 20 um of clearance, and ``spice/wires.spice`` gives each route its Manhattan length of 6 um met5: its inductance, resistance and capacitance from the kit's metal5 values. The routes run from 20 um (the T-coil's tap) to 519 um (L_S), with 2.3 to 60 fF and 0.01 to 0.5 nH. The macro is 885 by 582 um (0.515 mm2).
     - The route table in the datasheet. Rows s21_hg (12.81 dB at ss_hot) and s21_2g4 (-6.18 dB at ss_hot in low power, the highest).
   * - K4
     - The supply choke L_FD (8 nH) was a 190 um spiral resonating near 4 GHz with no capacitance in its model.
     - moderate
     - L_FD is a spiral like the others: 6 turns, 6 um wide, 180 um, 7.21 nH with 222 fF to the substrate, and it resonates at 8.4 GHz, above the band. It stays a choke, because the supply feed without a coil lost K with the package (Package grounds).
     - Rows k_min (1.16 at ff_cold) and k_package (1.71 at ss_hot and ss_cold with every wire at 1.0 nH).
   * - L1
     - The gain window closes across the coil and bias steps: HG near 8 dB and LP near 1 dB at ss_hot at the bias step's currents.
     - critical
     - The budget at ss_hot, node by node, is in the datasheet (Budget). At the present currents the network holds 12.81 dB in high gain and 6.44 dB in low power at ss_hot. The cascode's 3.3 mA and the follower's 8.1 mA stay above the bias step's 2.5 and 4 to 5 mA, and that current is what pays for the low-power row; at the bias step's currents S21 in low power at ss_hot would fall an estimated 2 to 3 dB, below the limit (scaled, not simulated).
     - Rows s21_hg and s21_lp at ss_hot (12.81 and 6.44 dB). ``make budget``.
   * - L2
     - NF at ss_hot rises past 5.0 dB once L_G's capacitance takes the step-up into M2 down.
     - critical
     - The noise bench at ss_hot ran on every candidate network, and its budget names the contributors: at 4 GHz M1 54 %, the input stage's load coils 23 %, M2 and M3 12 %, L_S 4.5 %. No network held NF at 5.0 dB with the low-power row. A patterned ground shield would pay about 0.3 dB; the rest needs more gain before M2 (Design failures and checks, Noise figure at ss_hot).
     - Row nf_hg: 6.95 dB at ss_hot, pending with three attempts. ``make budget``: NF 5.46 dB at 4 GHz.
   * - L3
     - The model's checks could not fail: no extracted inductance, k from three current-sheet values, a spiral extracted as one net.
     - serious
     - L is computed twice, by the current-sheet expression and by the drawn segments' partial inductances (Greenhouse with Grover's expressions). Each drawn spiral is cut at its ends, its tap and its underpass by short met5 resistors (``res_generic_m5``), so the extraction reports the capacitance across its terminals and between the T-coil's windings.
     - ``tests/test_spiral.py``: the two inductances agree within 3.3 % for L_S, L_D1, L_FD and the T-coil's whole, outer half and mutual (0.6 %); L_G and the T-coil's inner half L_B miss by 6.5 and 7.2 % and are listed. Rows of ``signoff/coils.toml``: substrate 2 to 11 % above the extraction, across and between windings within 10 % but L_G (20 %, listed).
   * - L4
     - The tap route cancels part of the T-coil's mutual inductance, which routes with capacitance only never show.
     - serious
     - Every route carries its inductance in the benches. The T-coil sits with its tap's lead over cs_d, so the tap route is 20 um (0.01 nH), and its effective k is 0.310 against 0.331 alone.
     - Rows s21_hg, k_min (1.16 at ff_cold) and output_bandwidth (4.15 GHz at ss_hot, pending).
   * - L5
     - A 6 um met5 trace gives Q near 6 to 7.6, not 10, and at Q 10 no coil above about 3.3 nH resonates above 7.2 GHz.
     - serious
     - Each coil's series resistance is the larger of its trace's at 4 GHz (sheet resistance at the corner, skin and proximity effect) and that of a Q of 10, and the coil table states each coil's own Q at 27 C (7.4 to 9.4, and 3.5 for the 0.46 nH L_G). Every coil resonates above 7.2 GHz: L_S at 11.2, L_D1 at 14.3, the T-coil at 8.8 and L_FD at 8.4 GHz, and L_G above the model's 40 GHz sweep.
     - The coil table in the datasheet (``python3 -m model.coilnet report``); every row with the coils' models.

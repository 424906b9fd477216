Design review
=============

The architecture was reviewed before any circuit existed, by working concrete cases through it and recomputing its budgets (R1 to R10), and a second reading added S1 to S4. The first cut as built was then reviewed (F1 to F6), and so was the plan for the drawn core (G1 to G6). Each table keeps the failing case, its severity, the fix or the reason for none, and the test or run that covers it with the figure that run gives now.

Unless a row says otherwise, the figures come from ``signoff run signoff/klarwideband.toml`` on 2026-12-23, which simulates the drawn core from its merged extraction together with the schematic of ``bias_ref`` and the lumped coils, and they name the worst of the four sign-off corners. Figures marked as crossings come from ``make crossings`` on the same day (see Crossings of the specification's ranges).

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
     - ``noise`` at every corner, row nf_hg: 4.65 dB at ss_hot. At ss_hot and 4 GHz, M1 gives 60 % of the output noise, M2 15 % and L_D1 7.6 %.
   * - R2
     - LP S21 falls to 1.6 to 5.4 dB at ss_hot when HG may sit 7.5 to 10 dB above it.
     - serious
     - The follower was narrowed (F1), which raised the LP gain more than the switched R_D extension of the first cut did, so the extension was removed (F5). At tt the LP current is 1.41 mA in the CG stage, 1.70 mA in the cascode and 1.71 mA in the follower and bias.
     - ``sparam`` with hg = 0, row s21_lp: 9.66 dB at ss_hot, 10.98 dB at the crossings. ``stages`` prints the gain of each stage in both modes.
   * - R3
     - With a strong-inversion bias, every current falls to 0.52 to 0.70 of typical at ss_cold, and IP1dB drops to -24 to -26.4 dBm.
     - serious
     - The beta multiplier's pair runs in weak inversion. The follower carries 8 mA at tt, because compression is set at its output (G3).
     - ``p1db`` at every corner, row ip1db: -22.81 dBm at ss_cold, -23.73 dBm at the crossing ff, 1.98 V, -40 C, high. ``supply`` gives 5.7 mA for the follower and bias at ss_cold.
   * - R4
     - Hot, at 1.62 V with resistors low, the DC drop over R_D puts the follower's sink in triode.
     - serious
     - The follower's gate is AC-coupled (C_F 2 pF) and biased from the mirror bank. R_D is 64 ohm, so its drop is near 0.2 V.
     - ``supply`` prints the fol_g level (1.36 V at ss_hot, 1.56 V at tt). The crossings fast and hot at 1.62 V with resistors low and high meet every row (``make crossings``).
   * - R5
     - A 400 to 600 um follower puts about 450 fF on fol_g, so the T-coil's bandwidth ends near 4.4 GHz and S21 falls near 9.9 dB at ss_hot.
     - serious
     - M4 is 60 fingers (120 um) behind C_F and a 100 ohm gate stopper, and the T-coil (L_A 2.25 nH, L_B 1.72 nH, k 0.40, C_B 50 fF) is damped by R_D into a band-pass.
     - ``stages``, project row output_bandwidth: 5.11 GHz at ss_hot. Row s21_hg: 16.42 dB at ss_hot.
   * - R6
     - A start-up that never lets go raises I_REF by 17 to 38 % and still passes every row, and the HG sample fell on the mode edge.
     - serious
     - Locked row startup_off, HG sampled at 19 to 20 us and again at 63 to 64 us. The start-up's sense device holds its gate low only while the reference runs.
     - ``supply`` at every corner, rows startup (9.62 mA at ss_cold) and startup_off (below 1e-12 %). The planted fault ``tests/faults/startup_pullup.patch`` oversizes the start-up pull-up, and row startup_off then fails at every corner (46.3 to 78.0 % of the reference current).
   * - R7
     - The mismatch row judged three sigma about the sample mean, and the budget left out the shared reference.
     - moderate
     - The locked row judges each sample against the same sample rerun with the mismatch switch off. The PMOS legs are unit fingers of one interdigitated row in the drawn bank, and every merged transistor of the extraction keeps ``mult`` equal to its finger count.
     - 30-sample ``supply`` at tt, row idd_hg_mismatch: from -4.45 to +4.75 % on the extracted core.
   * - R8
     - The follower shows a negative resistance to an inductive source, so an internal oscillation could pass every small-signal row.
     - moderate
     - A 100 ohm gate stopper at M4, and the supply loops through the bond wire broken as in Design failures and checks, Circuit.
     - ``function`` in both modes, row ring: 0.044 mV at ss_cold. Row k_min: 26.7 at ff_cold.
   * - R9
     - L_S's series resistance sits in M1's source, so M1 runs 15 to 18 % below its mirror target.
     - serious
     - The M1 replica carries a 1.01 kohm source resistor, 47 times the 21.5 ohm of L_S, for a ratio of 94 to 2 fingers.
     - ``supply`` prints M1's current from the L_D1 branch at every corner (2.09 mA at tt). ``noise`` at ss_hot: 4.65 dB.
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
     - The extension is gone (F5). The gap between the modes is 6.8 dB at ss_hot, mostly because the cascode keeps half its high-gain current in low power (1.70 against 3.34 mA at tt), so its gain differs by 2.8 dB between the modes at 4 GHz.
     - Row s21_lp: 9.66 dB at ss_hot.
   * - S3
     - Poles at 3.3 and 4.6 GHz force L_D1 near 1 nH, whose loss alone makes the load's noise term 0.8 to 2.9, for an NF near 7 dB.
     - serious
     - L_D1 stays at 5.36 nH. The CG load's poles sit just outside the band, and the T-coil's band-pass fills the valley between them.
     - Row nf_hg: 4.65 dB at ss_hot. Half the in-band spread of S21 is 1.29 dB at tt, which still misses the 1 dB stretch goal.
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
     - The output path was widened first (M4 from 160 to 60 fingers, T-coil resized and damped), then the CG load's poles were placed just outside the band with the T-coil centred between them. The step-up from rfin to cs_in still ripples by 3.8 dB in band at tt (22.1, 18.2 and 20.7 dB at 3.1, 4.0 and 4.8 GHz), against the 2 dB aimed at, after the three recorded attempts of Design failures and checks, Flat response. The T-coil's band-pass fills that valley.
     - Project row s21_2g4 (new figure of ``sparam``, tested in both orders): -1.08 dB at ss_hot in LP, -1.11 dB at the crossings. Row output_bandwidth: 5.11 GHz at ss_hot. Stretch row s21_flat_stretch: 1.29 dB at tt, missed and printed.
   * - F2
     - Margins too thin for extraction: LP S21 6.31 dB, IP1dB -24.49 dBm and S11 -7.70 dB at the worst corner or crossing.
     - serious
     - Every binding row was judged again on the extracted core, and the sizes were set with the extracted capacitance included (Design failures and checks, Extraction against the schematic).
     - On the extracted core: LP S21 9.66 dB, S11 -8.47 dB and IP1dB -22.81 dBm at the worst corner, IP1dB -23.73 dBm at the worst crossing. NF at ss_hot is 4.65 dB, 0.35 dB below its limit.
   * - F3
     - ``make sim`` stopped at the stage bench, whose row was missed, before printing the results table.
     - moderate
     - ``make sim`` runs every bench, prints the whole table and then lists the missed rows. It fails only when a bench gives no figure.
     - ``make sim`` on a fresh clone (see README).
   * - F4
     - HG power was 26.2 mW at tt against the specification's budget of about 16 mW.
     - moderate
     - The currents were set again after the repair. The cascode runs at 3.3 mA for the noise of M2, and the follower at 8 mA for compression at the fast, cold crossing, so HG power is 24.4 mW. The README states each stage's current against its budget.
     - Row power_hg: 24.40 mW at tt (limit 32 mW).
   * - F5
     - R_D switched from about 100 to 270 ohm between the modes, so no single T-coil suited both.
     - moderate
     - The switch and the extension were removed, so R_D is 64 ohm in both modes.
     - Rows s21_lp (9.66 dB at ss_hot) and output_bandwidth (5.11 GHz at ss_hot).
   * - F6
     - The folder ``model/`` holds the measurement code while the behavioural model is still to come.
     - minor
     - The measurement code moved to ``measure/`` with its tests, and ``model/`` holds the behavioural model alone.
     - ``make pytest`` runs the tests of both. The model bench gives model_s21 within 0.33 dB at every corner.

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
     - Every row of ``supply`` and ``stages`` on the extracted core, for example startup 9.62 mA and output_bandwidth 5.11 GHz.
   * - G5
     - The kit's corner shift of the threshold grows as the finger width falls, so the extracted single fingers are slower than a device written as ``w=160 nf=80``.
     - serious
     - Every multi-finger transistor is written as ``w=<finger> m=<fingers> mult=<fingers>``, and the merged extraction keeps the finger width.
     - Rows s21_lp, s21_hg and nf_hg at ss_hot and ss_cold on the extracted core: 9.66 dB, 16.42 dB and 4.65 dB at ss_hot.
   * - G2
     - The core of single fingers simulates 12 to 18 times slower, which pushes CI past its aim.
     - serious
     - ``layout/extract.tcl`` writes the project's own extraction with parallel fingers of equal size merged, which ``signoff/klarwideband.toml`` gives as the core's ``extracted`` netlist. ``signoff/lna_core.toml`` simulates Magic's extraction of every finger in its one row.
     - ``.ci/run`` wall time on a clean clone, stated in the README.
   * - G3
     - Compression is set by the follower's output, so a change that raises the gain in both modes costs IP1dB at the fast, cold crossing.
     - serious
     - HG gain is well above its row (16.4 dB at ss_hot against 10 dB), so the follower current was raised to 8 mA instead of lowering the gain, which would cost noise.
     - Row ip1db: -22.81 dBm at ss_cold, -23.73 dBm at the crossing ff, 1.98 V, -40 C, high.
   * - G4
     - Dropping the estimated wire loads once the core is drawn also drops the routes outside it.
     - moderate
     - ``spice/wires.spice`` now holds only the routes from the core's pins to the coils and pads, 10 fF on each of eight RF nets. The core's own wiring comes from the extraction.
     - The wire loads' file.
   * - G6
     - The worst LP and IP1dB cases were at ff with resistors and capacitors high, a pairing that no CI corner has.
     - moderate
     - ``make crossings`` was run on the schematic before drawing and on the extracted core after it, and no row was missed at any crossing, so none became a CI row.
     - Crossings record: worst LP S21 10.98 dB and IP1dB -23.73 dBm, both at ff with resistors and capacitors high.

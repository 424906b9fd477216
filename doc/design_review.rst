Design review
=============

The architecture was reviewed before any circuit existed, by working concrete cases through it and recomputing its budgets. A second review of the architecture and the specification added cases S1 to S4. The table keeps each failing case, its severity, the fix or the reason for none, and the test or run that covers it. Unless a row says otherwise, the figures come from ``signoff run signoff/klarwideband.toml`` on the schematic (transistors with estimated wire loads and lumped coils), run on 2026-12-23, and name the worst corner of that run.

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
     - No resistor at cg_d. L_D1 is 5.5 nH, whose parallel loss near 1.4 kohm at 4 GHz is the only real load besides M1's output resistance. M1 is 140 um at 3.1 mA (gm near 35 mS at tt).
     - ``noise`` at every corner, row nf_hg: 4.36 dB at ss_hot, 3.35 dB at tt. At ss_hot and 4 GHz, M1 gives 63 % of the amplifier's output noise, M2 13 % and L_D1 7.5 %.
   * - R2
     - LP S21 falls to 1.6 to 5.4 dB at ss_hot when HG may sit 7.5 to 10 dB above it.
     - serious
     - A pfet driven by hg_n shorts an extension of R_D in HG, so R_D is near 100 ohm in HG and 270 ohm in LP. The LP current is weighted to the follower (2.4 mA of 5.4 mA). See also S2.
     - ``sparam`` with hg = 0 at every corner, row s21_lp: 6.60 dB at ss_cold, 6.68 dB at ss_hot. ``stages`` prints the gain of each stage at 3.1, 4.0 and 4.8 GHz, in high gain only, because the bench is run in the mode of its one row.
   * - R3
     - With a strong-inversion bias, every current falls to 0.52 to 0.70 of typical at ss_cold, and IP1dB drops to -24 to -26.4 dBm.
     - serious
     - The beta multiplier's pair runs in weak inversion, so I_REF is 0.74 of typical at ss_cold. The follower carries 6 mA at tt. M2 runs at 5 mA with its drain held near 0.55 V, because at 2.5 mA its gate swing reached its overdrive at ss_cold.
     - ``p1db`` at every corner, row ip1db: -23.81 dBm at ss_cold. ``supply`` prints a follower current of 4.33 mA at ss_cold.
   * - R4
     - Hot, at 1.62 V with resistors low, the DC drop over R_D puts the follower's sink in triode.
     - serious
     - The follower's gate is AC-coupled (C_F 2 pF) and biased from the mirror bank, which holds M4's source near 0.5 V. R_D is near 100 ohm at 5 mA.
     - ``supply`` prints the fol_g level and M4's source at every corner (0.99 V and 0.52 V at ss_hot, 1.26 V and 0.50 V at tt). The crossings (fast and hot at 1.62 V with resistors low and high, slow and cold at 1.98 V) are not run yet and come with the next step of the work.
   * - R5
     - A 400 to 600 um follower puts about 450 fF on fol_g, so the T-coil's bandwidth ends near 4.4 GHz and S21 falls near 9.9 dB at ss_hot.
     - serious
     - M4 is 320 um behind C_F and a 130 ohm gate stopper, the T-coil halves are 2.5 nH (L_A) and 3.5 nH (L_B) with k = 0.3, and C_B is 22 fF.
     - ``sparam`` at every corner, row s21_hg: 17.15 dB at ss_hot. ``stages`` reports the -1 dB frequency of the cascode, T-coil and follower into 50 ohm: 3.68 GHz at ss_hot and 3.79 GHz at tt, which misses the project's own row output_bandwidth (4.8 GHz) and stays on the pending list. The in-band S21 meets its row because the CG load's upper pole makes up the droop.
   * - R6
     - A start-up that never lets go raises I_REF by 17 to 38 % and still passes every row, and the HG sample fell on the mode edge.
     - serious
     - Locked row startup_off, HG sampled at 19 to 20 us and again at 63 to 64 us. The start-up's sense device holds its gate low only while the reference runs.
     - ``supply`` at every corner, rows startup (10.67 mA at ss_cold) and startup_off (below 1e-12 %). The planted fault ``tests/faults/startup_pullup.patch`` oversizes the start-up pull-up, and row startup_off then fails at every corner (46.6 to 78.0 % of the reference current). The project's own row hg_return holds the HG current after the return within 2 % (0.0 % at every corner).
   * - R7
     - The mismatch row judged three sigma about the sample mean, and the budget left out the shared reference.
     - moderate
     - The locked row judges each sample against the same sample rerun with the mismatch switch off. The reference pair is 60 and 480 um2 with a 256 um2 PMOS mirror, the replicas of M1 and M2 are 2 fingers (1:35 and 1:40), and M5's mirror is long (l = 0.5).
     - 30-sample ``supply`` at tt, row idd_hg_mismatch: from -5.31 to +7.46 %.
   * - R8
     - The follower shows a negative resistance to an inductive source, so an internal oscillation could pass every small-signal row.
     - moderate
     - A 130 ohm gate stopper at M4. Two supply loops through the bond wire were found and broken as well (see Design failures and checks, Circuit).
     - ``function`` at every corner in both modes, row ring: 0.17 mV at ss_cold. Row k_min: 8.35 at ff_cold.
   * - R9
     - L_S's series resistance sits in M1's source, so M1 runs 15 to 18 % below its mirror target.
     - serious
     - The M1 replica carries a 600 ohm source resistor, 35 times the 17 ohm of L_S.
     - ``supply`` prints M1's current at every corner (3.09 mA at tt). ``noise`` at ss_hot gives 4.36 dB.
   * - R10
     - Each compression step waiting out bias time constants would cost 20 minutes a corner.
     - moderate
     - Each step is its own 6 ns transient from the operating point in one ngspice session (``alterparam``, ``reset``).
     - ``p1db`` takes about 20 s of CPU a corner. ``make p1db-steps``, run outside CI at tt, gives -21.64 dBm with 6 ns steps and -21.45 dBm with 12 ns steps, a move of 0.19 dB.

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
     - The source and load resistors of the noise bench are noiseless, and the noise factor is 1 + v_in^2 / (4 k 290 K 50 ohm) from the input-referred noise. The source's temperature plays no part.
     - ``tests/test_noise.py`` runs a 6 dB attenuator in ngspice at 85 C and checks the figure against 1 + (L - 1) 358.15 / 290.
   * - S2
     - With the stage table's 9.5 dB gap between the modes, LP S21 is near 3.5 dB at ss_hot, and a series extension of R_D cuts the LP bandwidth below 4.8 GHz.
     - serious
     - Held in the first cut, where LP S21 was 5.38 dB at ss_hot. The R_D extension (100 to 270 ohm) together with more LP current in the follower brought it up. The T-coil keeps the LP response flat enough to 4.8 GHz.
     - Row s21_lp at every corner: 6.68 dB at ss_hot, 6.60 dB at ss_cold.
   * - S3
     - Poles at 3.3 and 4.6 GHz force L_D1 near 1 nH, whose loss alone makes the load's noise term 0.8 to 2.9, for an NF near 7 dB.
     - serious
     - L_D1 is 5.5 nH, L_G is 9 nH and C_D1 is 0.3 pF, so the load's loss stays near 1.4 kohm. Half the in-band spread of S21 is 2.1 dB at tt, which misses the 1 dB stretch goal.
     - Row nf_hg at every corner: 4.36 dB at ss_hot.
   * - S4
     - A bias that dies on the mode edge passes every row, because the LP ratio has only a maximum and no row reads the HG sample after the return.
     - serious
     - The start-up acts again whenever the reference stops. Two rows of the project's own configuration: hg_return (HG after the return within 2 % of the first HG sample) and lp_hold (LP after the edge within 5 % of the same circuit started with hg held low).
     - ``supply`` at every corner: hg_return 0.0 %, lp_hold below 0.001 %.

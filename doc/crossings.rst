Crossings of the specification's ranges
=======================================

The four sign-off corners do not hold every combination of process, supply, temperature and passives that the specification's ranges allow. ``make crossings`` runs the benches ``sparam`` (both modes), ``p1db`` and ``supply`` at six more combinations, outside CI. It writes ``build/crossings/crossings.toml`` from ``signoff/klarwideband.toml`` and its locked limits, with the crossings as the only corners, and runs ``signoff run`` on it with the spec check alone, so its verdict reads PARTIAL. Rows that hold only at the typical corner (power, mismatch) and stretch rows are left out.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_1v62_85c_low
     - ff
     - 1.62
     - 85
     - low
   * - ff_1v62_85c_high
     - ff
     - 1.62
     - 85
     - high
   * - ss_1v98_m40c_high
     - ss
     - 1.98
     - -40
     - high
   * - ss_1v62_m40c_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_1v98_m40c_high
     - ff
     - 1.98
     - -40
     - high
   * - ss_1v62_85c_low
     - ss
     - 1.62
     - 85
     - low

The records below are from 2026-12-23. The first was run on the schematic before the core was first drawn (M1 at 80 fingers, M2 at 48, C_C 2 pF, and the estimated wire loads of the whole core). The second was run on that first drawn core, extracted with merged fingers, on an ideal ground. The third was run on the core as it is now, redrawn with three ground pins and extracted with merged fingers, with every ground pin on its bond wires as the package gives them, the follower fed through its supply choke, and the schematic of ``bias_ref``. No row was missed at any crossing in any of them. The row k_package, which sets every ground wire at 1.0 nH, exists only in the third. The fourth was run on the same core with the coils as SKY130 builds them, each the pi model of its spiral, with the routes from the floorplan (``make crossings``, 2026-12-23, verdict FAIL on ip1db, since the crossing configuration carries no pending list).

.. list-table:: Worst value of each row over the six crossings
   :header-rows: 1

   * - Row
     - Limit
     - Schematic before drawing
     - First drawn core
     - Redrawn core with the package
     - Coils as built, with their routes
   * - s21_hg (dB)
     - at least 10
     - 17.11 at ss_1v62_85c_low
     - 17.39 at ss_1v62_85c_low
     - 18.10 at ss_1v62_85c_low
     - 13.57 at ss_1v62_85c_low
   * - s11 (dB)
     - at most -7
     - -9.15 at ff_1v98_m40c_high
     - -9.61 at ff_1v98_m40c_high
     - -9.38 at ff_1v98_m40c_high
     - -9.47 at ff_1v98_m40c_high
   * - s21_lp (dB)
     - at least 6
     - 9.69 at ff_1v62_85c_high
     - 10.98 at ff_1v62_85c_high
     - 11.33 at ff_1v62_85c_high
     - 8.08 at ff_1v62_85c_high
   * - lp_current
     - at most 0.40
     - 0.380 at ff_1v98_m40c_high
     - 0.363 at ff_1v98_m40c_high
     - 0.360 at ff_1v98_m40c_high
     - 0.365 at ff_1v98_m40c_high
   * - k_min
     - above 1
     - 40.7 at ff_1v62_85c_low
     - 38.7 at ff_1v62_85c_low
     - 7.21 at ss_1v62_85c_low
     - 1.06 at ff_1v98_m40c_high
   * - k_package
     - above 1
     - not run
     - not run
     - 2.11 at ff_1v98_m40c_high
     - 1.74 at ss_1v98_m40c_high
   * - delta_max
     - below 1
     - 0.646 at ff_1v98_m40c_high
     - 0.592 at ss_1v62_85c_low
     - 0.563 at ff_1v98_m40c_high
     - 0.639 at ff_1v98_m40c_high
   * - ip1db (dBm)
     - at least -25
     - -22.93 at ff_1v98_m40c_high
     - -23.73 at ff_1v98_m40c_high
     - -24.20 at ff_1v98_m40c_high
     - -26.24 at ff_1v98_m40c_high, missed
   * - startup (mA)
     - at least 4
     - 9.36 at ss_1v98_m40c_high
     - 10.73 at ff_1v98_m40c_high
     - 10.73 at ff_1v98_m40c_high
     - 10.97 at ff_1v98_m40c_high
   * - startup_off (%)
     - at most 1
     - below 1e-11
     - below 1e-11
     - below 1e-10
     - below 1e-10
   * - hg_return (%)
     - within 2
     - below 0.001
     - 0
     - 0
     - 0
   * - lp_hold (%)
     - within 5
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
   * - s21_2g4 (dB)
     - at most 0
     - -2.66 at ff_1v62_85c_high
     - -1.11 at ff_1v62_85c_high
     - -1.24 at ff_1v62_85c_high
     - -6.68 at ff_1v62_85c_high

The thinnest margin at the crossings is IP1dB at ff, 1.98 V, -40 C with resistors and capacitors high, where the gain is highest and the follower's output swing sets the compression point. On the redrawn core it lay 0.80 dB above the row's limit, against 1.27 dB on the first drawn core. With the coils as built it misses by 1.24 dB there, and by 0.36 and 0.55 dB at ss_1v98_m40c_high and ss_1v62_m40c_low, the cold crossings, as it misses at the cold corners (pending, Design failures and checks, Compression at the cold corners). K keeps 1.06 at the same fast, cold crossing in high gain, its thinnest margin.

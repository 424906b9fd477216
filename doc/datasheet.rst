klarwideband datasheet
======================

klarwideband is a low-noise amplifier macro for the 3.1 to 4.8 GHz band of an ultra-wideband receiver, on SKY130. You feed it from a 50 ohm antenna or filter and it drives a 50 ohm load with at least 10 dB of gain across the band. A common-gate input stage with a dual-resonance load gives the input match, a cascode stage with an asymmetric T-coil load gives the gain, and a source follower drives the output. A self-biased beta multiplier sets every bias current, and the pin ``hg`` switches the bias between a high-gain and a low-power mode.

The drawn core ``lna_core`` holds the three signal-path stages, the mirror bank and the decoupling. You add the beta multiplier ``bias_ref`` (not drawn yet) and five coils outside the core (the T-coil is one tapped spiral), which the core reaches through its pins on top metal. The input stage, the middle (cascode, bank, decoupling and reference) and the follower each have a ground pin of their own, which you join only on the board.

Pins
----

.. list-table:: Pins of the amplifier (``spice/lna.spice``)
   :header-rows: 1

   * - Pin
     - Kind
     - Description
   * - rfin
     - RF input
     - 50 ohm, near 0 V DC through L_S, so you must AC-couple the driver
   * - rfout
     - RF output
     - 50 ohm, AC-coupled inside
   * - hg
     - digital input
     - vdd for high gain, 0 for low power, CMOS level, static
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss_in
     - ground
     - input stage, beside rfin, with the return of L_S
   * - vss
     - ground
     - cascode, mirror bank, decoupling and reference
   * - vss_out
     - ground
     - follower, beside rfout

The core ``lna_core`` adds the pins iref (from ``bias_ref``) and the coil terminals cg_d, cg_supply, cs_in, cs_d, td_r, fol_g and fol_d. Every coil terminal and rfout is a met5 pin on the core's top edge. vss_in is a met5 rail along the core's left edge, vss_out one along its right edge, and vss and vdd leave the core's bottom edge beside each other, next to hg and iref.

Coils
-----

The five coils stand outside the core, in one row above it (Floorplan). Each is a square met5 spiral with a met4 underpass, drawn by ``layout/coils.tcl`` from the coil table at its head, and each is simulated as the pi model of its geometry (``model/spiral.py``), which ``make coils`` writes into ``spice/coils.spice``. The model has the inductance of the current-sheet expression (Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances", 1999), the series resistance of the trace at 4 GHz with its skin and proximity effect (Kuhn and Ibrahim's expression), never less than that of a Q of 10, the capacitance of the trace to the substrate with the kit's metal5 values as Magic extracts them, the capacitance across the coil (underpass and turn to turn) and, for the T-coil, between its windings, and the substrate under the spiral reached through its spreading resistance. The substrate's resistivity is taken as 10 ohm cm, which is an assumption and not a kit figure.

.. list-table:: Coil connections
   :header-rows: 1

   * - Coil
     - From (terminal a)
     - To (terminal b)
     - Substrate returns to
   * - L_S (ls)
     - rfin
     - vss_in
     - vss_in
   * - L_D1 (ld1)
     - cg_supply
     - cg_d
     - vss_in
   * - L_G (lg)
     - cg_d
     - cs_in
     - vss_in
   * - T-coil (tcoil), tap on cs_d
     - td_r (outer winding, L_A)
     - fol_g (inner winding, L_B)
     - vss
   * - L_FD (lfd, supply choke)
     - vdd
     - fol_d
     - vss_out

.. list-table:: Coils as drawn and modelled (python3 -m model.coilnet report)
   :header-rows: 1

   * - Coil
     - Turns, width / spacing, outer (um)
     - L sheet / segments (nH)
     - Own Q at 4 GHz, 27 C
     - Series R at 27 C (ohm)
     - C to substrate (fF)
     - C across (fF)
     - Self-resonance, one end grounded (GHz)
     - Substrate R (ohm)
     - Area (mm2)
   * - ls
     - 3, 5.6 / 1.9, 225
     - 4.47 / 4.33
     - 7.4
     - 15.27
     - 180
     - 18.5
     - 11.2
     - 197
     - 0.0506
   * - ld1
     - 4, 6.2 / 2.2, 158
     - 3.51 / 3.41
     - 7.5
     - 11.79
     - 156
     - 17.8
     - 14.3
     - 280
     - 0.0250
   * - lg
     - 2, 4.6 / 2.8, 72
     - 0.46 / 0.43
     - 3.5
     - 3.24
     - 42
     - 5.1
     - inf
     - 615
     - 0.0052
   * - tcoil
     - 7, 4.1 / 1.8, 130
     - 5.87 / 5.70 (L_A 5.15 / 4.99, L_B 0.15 / 0.14, M 0.288 / 0.286, k 0.33)
     - 7.6
     - 19.45
     - 142
     - 30.9
     - 8.8
     - 341
     - 0.0169
   * - lfd
     - 6, 6 / 2, 180
     - 7.21 / 7.04
     - 9.4
     - 19.23
     - 222
     - 24.4
     - 8.4
     - 246
     - 0.0324

.. list-table:: Routes from the core's pins to the coils (python3 -m model.coilnet report)
   :header-rows: 1

   * - From
     - To
     - Length (um)
     - Width (um)
     - C (fF)
     - R at 27 C (ohm)
     - L (nH)
   * - rfin
     - ls_a
     - 465
     - 6
     - 53.7
     - 2.21
     - 0.498
   * - vss_in
     - ls_b
     - 426
     - 6
     - 49.3
     - 2.02
     - 0.449
   * - cg_supply
     - ld1_a
     - 263
     - 6
     - 30.5
     - 1.25
     - 0.253
   * - cg_d
     - ld1_b
     - 213
     - 6
     - 24.7
     - 1.01
     - 0.196
   * - cg_d
     - lg_a
     - 70
     - 6
     - 8.1
     - 0.33
     - 0.049
   * - cs_in
     - lg_b
     - 102
     - 6
     - 11.8
     - 0.49
     - 0.079
   * - td_r
     - tcoil_a
     - 86
     - 6
     - 9.9
     - 0.41
     - 0.063
   * - cs_d
     - tcoil_tap
     - 20
     - 6
     - 2.3
     - 0.10
     - 0.009
   * - fol_g
     - tcoil_b
     - 103
     - 6
     - 11.9
     - 0.49
     - 0.080
   * - vdd
     - lfd_a
     - 383
     - 6
     - 44.3
     - 1.82
     - 0.396
   * - fol_d
     - lfd_b
     - 56
     - 6
     - 6.4
     - 0.26
     - 0.036
   * - rfout
     - edge
     - 20
     - 6
     - 2.3
     - 0.10
     - 0.009

L is given twice: by the current-sheet expression, which the benches use, and by the straight segments' partial inductances (Greenhouse's method with Grover's expressions). The two agree within 3.3 % except for L_G and the T-coil's inner half L_B, where they part by 6.5 and 7.2 % (Known limits). Series R is the sum over the windings at 27 C, and it rises 3.5e-3 a kelvin. The self-resonance is read from the model with terminal b grounded. L_D1's and L_G's capacitance are part of the input stage's load, which has no capacitor of its own at cg_d, and L_S's is part of the input's tank with the pad and M1. L_FD is a choke, whose 8.4 GHz resonance lies above the band.

The T-coil is one tapped spiral: L_A is its outer six turns from td_r to the tap and L_B its inner turn from the tap to fol_g, wound in the same sense, so that current from td_r to fol_g sees L_A + L_B + 2M. Its coupling is 0.331 from the geometry, and 0.310 with the 20 um route from the tap to cs_d, whose own inductance adds to both halves. If you swap the T-coil's ends, the gain falls by about 10 dB at every corner (sparam bench on a copy with the planted fault ``tests/faults/tcoil_ends_swapped.patch``, run outside CI), and the faults check of the sign-off run finds the low-power row missed.

As a check of kind, ``make kit-spirals`` sets the expression and the coil model against the kit's three measured spiral models, taking square met5 spirals of the kit's turns, inner diameters (from the kit's LVS deck) and trace widths and spacings (from the kit's drawn test coils), run on 2026-12-23. The kit's spirals are metal3 octagons, so the square expression reads 18 to 23 % above the kit's L at 1 GHz, and the octagon expression 2 to 7 %. The model's self-resonance lands within 1 % of the kit's for the two five-turn spirals and 26 % above it for the three-turn one. It gates nothing.

.. list-table:: The kit's spirals against the expression and the model (``make kit-spirals``)
   :header-rows: 1

   * - Kit model
     - Turns, inner (um)
     - Width / spacing, outer (um)
     - L square / octagon / kit at 1 GHz (nH)
     - Self-resonance, model / kit (GHz)
   * - ind_03_90
     - 3, 90
     - 7.5 / 2.51, 145.04
     - 1.881 / 1.629 / 1.526
     - 20.78 / 16.47
   * - ind_05_125
     - 5, 125
     - 10 / 5, 265.00
     - 7.132 / 6.154 / 5.923
     - 6.52 / 6.51
   * - ind_05_220
     - 5, 220
     - 12.5 / 2.51, 365.08
     - 12.691 / 10.988 / 10.776
     - 3.49 / 3.53

``signoff run signoff/coils.toml`` checks every drawn spiral: DRC and LVS (each spiral is cut into its pieces by short met5 resistors, ``spice/spirals.spice``), and Magic's capacitance-only extraction against the model. The model's capacitance to the substrate lies 2 to 11 % above the extraction, and its capacitance between the T-coil's windings 3 % below it. Across the terminals the model lies within 10 % of the extraction for every coil but L_G, whose 2.6 fF is 20 % below the 3.3 fF extracted, a listed miss of the rows, which hold within 15 % (``signoff run signoff/coils.toml``, 2026-12-23).

Budget
------

The budget below is at ss_hot, where the gain and the noise figure are lowest, from ``make budget`` on 2026-12-23 (the noise, stages and model benches at ss_hot, then ``python3 -m model.budget``). A node's capacitance is the extracted core's own at that pin with the other pins shorted, the coils' terminal capacitance to the substrate on it, and the routes' capacitance from it. The gain at cg_d and cs_in is taken from rfin, and at cs_d and fol_g from cs_in. td_r has no gain column, since the stages bench does not probe it.

.. list-table:: Node capacitance and gain at ss_hot and 4 GHz (``make budget``)
   :header-rows: 1

   * - Node
     - Mode
     - Core (fF)
     - Coil terminals (fF)
     - Routes (fF)
     - Total (fF)
     - Gain (dB)
   * - cg_d
     - HG
     - 147
     - 99
     - 33
     - 279
     - 14.01
   * - cs_in
     - HG
     - 129
     - 21
     - 12
     - 162
     - 14.51
   * - cs_d
     - HG
     - 60
     - 71
     - 2
     - 134
     - 8.60
   * - td_r
     - HG
     - 104
     - 65
     - 10
     - 179
     - -
   * - fol_g
     - HG
     - 256
     - 6
     - 12
     - 274
     - 9.25
   * - cg_d
     - LP
     - 142
     - 99
     - 33
     - 274
     - 12.53
   * - cs_in
     - LP
     - 127
     - 21
     - 12
     - 160
     - 13.02
   * - cs_d
     - LP
     - 58
     - 71
     - 2
     - 132
     - 6.00
   * - td_r
     - LP
     - 104
     - 65
     - 10
     - 179
     - -
   * - fol_g
     - LP
     - 248
     - 6
     - 12
     - 266
     - 6.65

.. list-table:: Noise at ss_hot and 4 GHz, high gain (``make budget``)
   :header-rows: 1

   * - Source
     - Share of the output noise (%)
     - Part of the noise factor
   * - M1
     - 53.9
     - 1.356
   * - CG load: L_D1, L_G and routes
     - 22.7
     - 0.572
   * - M2 and M3
     - 12.0
     - 0.303
   * - L_S and its routes
     - 4.5
     - 0.114
   * - follower M4, M5
     - 3.7
     - 0.094
   * - resistors and the package
     - 2.2
     - 0.056
   * - T-coil and its routes
     - 0.9
     - 0.023
   * - bias and other devices
     - 0.0
     - 0.001

The noise factor at 4 GHz is 3.52 (NF 5.46 dB), and the band's worst is 6.95 dB at 3.1 GHz, where the input stage's load is lowest. M1 gives most of the noise, as a common-gate input must. The coils of the input stage's load give the next share through their series and substrate loss, and M2 and M3 the third, because the coils' capacitance on cg_d and cs_in holds the gain into M2's gate near 14 dB.

The currents are those of the mirror bank as built: M1 2.17 mA, the cascode 3.33 mA and the follower with the bias 8.14 mA at tt in high gain (Modes). M1 sits within 9 % of the 2.0 mA that the specification's budget gives it. The cascode and the follower carry 0.8 and about 4 mA more than that budget, and this current is what pays for the gain: with the cascode at 2.5 mA and the follower at 4 to 5 mA, S21 in low power at ss_hot would fall by an estimated 2 to 3 dB (the cascode's gm and the follower's gain scaled by their currents, not a simulation), from 6.44 dB to below the limit of 6 dB. The noise figure at ss_hot misses its limit at these currents already, and what would pay for it is named in the design failures (Noise figure at ss_hot).

Floorplan
---------

The coils stand in one row above the core, 20 um from its metal and from each other. The T-coil sits with its tap's lead over cs_d, so that its tap route is the 20 um clearance alone, and the other coils follow to its left and right in the order of their pins (``model/coilnet.py``, placement rule). Every route is 6 um of met5, and the benches carry its length's inductance, resistance and capacitance (``spice/wires.spice``). The macro, the core and the coils with 20 um of clearance around them, is 885 by 582 um (0.515 mm2). The core is 374.5 by 286.9 um.

.. image:: floorplan.png
   :alt: The macro's floorplan, the core with the five coils above it and their routes

Modes
-----

Drive ``hg`` to vdd for high gain and to 0 for low power. The pin drives an inverter and switch transistors inside the mirror bank, so any CMOS driver will do. In low power the supply current is 35 to 36 % of the high-gain current at every corner. After either edge of ``hg`` the bias settles to within 0.001 % of its steady value within the 18 us that the supply bench waits before it samples. The mode pin is static, so no timing applies to it.

.. list-table:: Supply current at tt, 1.8 V, 27 C (supply bench, clean-clone run of ``.ci/run``, 2026-12-23)
   :header-rows: 1

   * - Branch
     - High gain (mA)
     - Low power (mA)
   * - CG stage (M1)
     - 2.17
     - 1.42
   * - Cascode (M2, M3)
     - 3.33
     - 1.70
   * - Follower and bias
     - 8.14
     - 1.72
   * - Total
     - 13.63 (24.5 mW)
     - 4.84

The IP has no clocked logic, so it comes with no RTL, no logic bench, no OpenROAD flow and no logic fault.

Operating conditions
--------------------

The results below hold for a supply of 1.62 to 1.98 V and a temperature of -40 to 85 C. They assume the conditions of every testbench: vdd through a 1 nH, 0.5 ohm bond wire, each ground pin through its bond wires and its path on the core (Package), 100 fF of pad capacitance on rfin and rfout to the grounds beside them, ``hg`` driven through 1 kohm, and 50 ohm ports on the board's ground.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low

Results
-------

Every figure in this section comes from the clean-clone run of ``.ci/run`` on 2026-12-23 (``signoff run signoff/klarwideband.toml``, verdict SIGNOFF OPEN), unless it names another run. The column Source says where each figure comes from. Extracted means the drawn core from its merged extraction, with the schematic of ``bias_ref``, the coils as the pi models of their spirals, the routes from the floorplan and the package of every testbench. Model means the behavioural model in ``model/``, fitted at the same corner in the same run.

.. list-table:: Results over the corners
   :header-rows: 1

   * - Figure
     - Limit
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 min, 3.1 to 4.8 GHz, high gain (dB)
     - at least 10
     - extracted
     - 17.19
     - 12.81
     - 16.52
     - 21.48
   * - S21 min, low power (dB)
     - at least 6
     - extracted
     - 10.86
     - 6.44
     - 8.54
     - 15.95
   * - S11 max, high gain (dB)
     - at most -7
     - extracted
     - -11.25
     - -13.85
     - -11.72
     - -8.41
   * - S11 max, low power (dB)
     - at most -7
     - extracted
     - -14.23
     - -15.10
     - -14.79
     - -10.47
   * - Noise figure max, high gain (dB)
     - at most 5.0 (pending)
     - extracted
     - 5.22
     - 6.95
     - 4.33
     - 3.46
   * - Input 1 dB compression at 4 GHz, high gain (dBm)
     - at least -25 (pending)
     - extracted
     - -22.17
     - -20.67
     - -25.36
     - -25.73
   * - Rollett K min, 0.1 to 15 GHz, high gain / low power
     - above 1
     - extracted
     - 1.36 / 1.76
     - 1.69 / 1.89
     - 1.34 / 1.78
     - 1.16 / 1.45
   * - Rollett K min, every ground wire at 1.0 nH, high gain / low power
     - above 1
     - extracted
     - 2.05 / 1.79
     - 1.96 / 1.71
     - 1.93 / 1.71
     - 2.09 / 1.86
   * - S21 at 2.4 GHz over the in-band minimum, high gain / low power (dB)
     - at most 0
     - extracted
     - -8.22 / -7.88
     - -6.44 / -6.18
     - -7.76 / -7.20
     - -10.21 / -9.88
   * - Low-power over high-gain supply current
     - at most 0.40
     - extracted
     - 0.355
     - 0.354
     - 0.357
     - 0.362
   * - Supply impedance on the core, 3.1 to 4.8 GHz, max (ohm)
     - at most 6
     - extracted
     - 5.62
     - 5.65
     - 5.62
     - 5.41
   * - -1 dB frequency of the output stages, high gain (GHz)
     - at least 4.8 (pending)
     - extracted
     - 4.28
     - 4.15
     - 4.20
     - 4.43
   * - S21 at 4 GHz, high gain (dB)
     - 
     - model
     - 22.10
     - 17.65
     - 22.22
     - 26.74
   * - Model S21 at 4 GHz minus the transistors' (dB)
     - within 1
     - model and extracted
     - 0.00
     - 0.01
     - 0.01
     - 0.01
   * - Noise figure max, high gain (dB)
     - 
     - model
     - 5.22
     - 6.95
     - 4.33
     - 3.47
   * - Input 1 dB compression at 4 GHz (dBm)
     - 
     - model
     - -22.45
     - -20.85
     - -25.71
     - -26.28
   * - Highest S21 from 1 to 8 GHz over the in-band minimum, high gain (dB)
     - at most 6 (pending)
     - model
     - 5.28
     - 5.12
     - 6.14
     - 5.89

At tt the supply power in high gain is 24.5 mW (limit 32 mW). Across 30 fixed-seed mismatch samples at tt the high-gain supply current stays within -4.27 % and +5.74 % of its typical value (limit 15 %). The noise figure at tt is 5.22 dB, which misses both the limit and the 3.5 dB stretch goal, and half the in-band spread of S21 at tt is 2.64 dB, which misses the 1 dB stretch goal. Four rows stand pending with three recorded attempts each: the noise figure, the compression point at the cold corners, the output stages' bandwidth and the model's gain peak at ss_cold (Known limits).

The six crossings of the specification's ranges that the corners do not hold meet every row but the compression point on the extracted core with the coils and the package (``make crossings``, 2026-12-23). The compression point misses at the three cold crossings, by up to 1.24 dB at ff, 1.98 V, -40 C with resistors and capacitors high, where K also keeps its thinnest margin (1.06). The record is in Crossings of the specification's ranges.

Package
-------

Each ground pin reaches the board through its own bond wires, and the three grounds are joined only on the board. The benches model each wire as 0.5 nH and 0.1 ohm, with the two wires of one pin coupled 0.5, in series with the pin's path on the core. That path is computed from the drawn widths, lengths and cuts with the kit's sheet resistances, and ``make layout`` prints it.

.. list-table:: Supply and ground pins as the benches give them (``benches/package.spice``)
   :header-rows: 1

   * - Pin
     - Bond wires
     - Path on the core (ohm)
     - What closes through it
   * - vdd
     - one, 1 nH and 0.5 ohm
     - 
     - every stage's supply current. The follower takes its own through L_FD.
   * - vss_in
     - two
     - 0.13, from the farthest capacitor of the input stage to the rail, taken one capacitor row high
     - the input current, the return of L_S and the input stage's bypass and supply filter
   * - vss
     - one
     - 0.84, through M2's source contacts and the cascode's plate (0.45) and the core's bus and pin strap (0.39)
     - the cascode, the mirror bank, the decoupling and the reference
   * - vss_out
     - two
     - 0.10, from the farthest finger of M5 to the rail
     - the output current, the follower's drain decoupling and its sink

The IP needs no decoupling off the chip. Each stage's AC current closes on the chip through the capacitors beside it, so that its own bond carries little of it: the input stage's supply through R_S (300 ohm) and C_S (7.3 pF) to vss_in, the cascode through the decoupling array to vss, and the follower's drain through C_FD (11 pF) to vss_out. The output current must return through vss_out, so place the follower's two wires next to rfout. The rows are judged with these wires, and K stays above 1.7 at every corner in both modes with every ground wire at 1.0 nH, twice the value above.

.. list-table:: Electromigration on the stage paths, from the counts that ``make layout`` prints, against the kit's technology LEF at 90 C
   :header-rows: 1

   * - Path
     - Current drawn for (mA)
     - Highest at a corner (mA)
     - Tightest part
     - Limit
     - Share
   * - input stage: cg_supply, M1, rfin, cg_d
     - 3.0
     - 2.24 (ff_cold)
     - 6 via4 cuts at each coil pin's riser
     - 2.49 mA a cut
     - 20 %
   * - cascode: R_D, td_r, cs_d, M3, M2, vss
     - 5.0
     - 3.50 (ff_cold)
     - 32 via1 cuts on M2's source and on M3's drain columns
     - 0.29 mA a cut
     - 54 %
   * - cascode pins td_r and cs_d
     - 5.0
     - 3.50 (ff_cold)
     - 4 via4 cuts at each riser
     - 2.49 mA a cut
     - 50 %
   * - follower: fol_d, M4, fs, M5, vss_out
     - 11.0
     - 8.45 with the bias (ff_cold)
     - 2 via1 cuts on each of M4's drain and source columns
     - 0.29 mA a cut
     - 63 %
   * - follower pin fol_d
     - 11.0
     - 8.45 with the bias (ff_cold)
     - 10 via4 cuts at the riser
     - 2.49 mA a cut
     - 44 %
   * - follower's ground rail vss_out
     - 11.0
     - 8.45 with the bias (ff_cold)
     - metal5, 9 um wide
     - 10.17 mA/um
     - 12 %
   * - core pins vdd and vss
     - 9.0 and 5.0
     - 
     - metal5 straps, 14 um wide
     - 10.17 mA/um
     - 6 % and 4 %

The design currents cover the specification's whole range, over which the high-gain supply current reaches 16.7 mA (``make crossings``). The kit's LEF gives no limit for licon and local interconnect, so the diffusion contacts are not in the table.

Curves
------

.. image:: s21.png

S21 is a band-pass with one broad peak near 3.8 GHz. With the coils' own capacitance on cg_d and cs_in, the input stage's load resonates once in the band, and L_G's resonance with cs_in lies above 15 GHz. S21 spreads over 5.0 to 6.2 dB between the band edges, falling most toward 4.8 GHz, and S21 at 2.4 GHz stays at least 6.2 dB below the in-band minimum in both modes at every corner. Out of the band, S11 rises to about -5.5 dB at 1 GHz at ff_cold. The curves come from the clean-clone run of ``.ci/run`` on 2026-12-23.

.. image:: s11.png

.. image:: nf.png

.. image:: compression.png

Linearity
---------

``make iip3`` reads the two-tone third-order intercept from the model alone, with equal tones 10 MHz apart at 4 GHz in high gain. Each stage's curve at 4 GHz is applied to the two tones' envelope, and the lower product 2 f1 - f2 is read from its spectrum. The intercept is read over the input powers at which the fundamental rises with a slope within 1 % of 1 and the product with a slope within 1 % of 3, and it varies by less than 0.08 dB over that range. The tones share the stages' gains at 4 GHz, because the model's S21 changes by less than 0.001 dB over 10 MHz there at tt.

.. list-table:: Two-tone IIP3 from the model, ``make iip3`` on 2026-12-23
   :header-rows: 1

   * - Corner
     - IIP3 per tone (dBm)
     - Slopes of 1 and 3 hold (dBm per tone)
     - Model IP1dB (dBm)
   * - tt
     - -11.91
     - -80 to -44.0
     - -22.45
   * - ss_hot
     - -11.26
     - -80 to -39.5
     - -20.85
   * - ss_cold
     - -15.72
     - -80 to -44.0
     - -25.71
   * - ff_cold
     - -15.06
     - -80 to -51.0
     - -26.28

The intercept lies 9.6 to 11.3 dB above the model's compression point, near the 9.6 dB of a pure third-order curve, and the readings over the range where the slopes hold spread by less than 0.09 dB.

Wideband flatness
-----------------

``make flatness`` sweeps the model from 1 to 8 GHz at every corner in both modes and places the transistors' own S21 beside it, from the sparam deck run in the same model bench. Spread is the highest minus the lowest S21 from 3.1 to 4.8 GHz.

.. list-table:: Flatness record, ``make flatness`` on 2026-12-23
   :header-rows: 1

   * - Corner and mode
     - Model S21 min (dB)
     - Model spread (dB)
     - Transistors' S21 min (dB)
     - Transistors' spread (dB)
     - Model peak, 1 to 8 GHz
     - Largest gap, 1 to 8 GHz (dB)
   * - tt, high gain
     - 17.19
     - 5.28
     - 17.19
     - 5.28
     - 22.47 dB at 3.80 GHz
     - 0.03
   * - ss_hot, high gain
     - 12.82
     - 5.12
     - 12.81
     - 5.13
     - 17.94 dB at 3.80 GHz
     - 0.03
   * - ss_cold, high gain
     - 16.53
     - 6.14
     - 16.52
     - 6.15
     - 22.67 dB at 3.80 GHz
     - 0.03
   * - ff_cold, high gain
     - 21.50
     - 5.89
     - 21.48
     - 5.90
     - 27.39 dB at 3.75 GHz
     - 0.03
   * - tt, low power
     - 10.86
     - 5.07
     - 10.86
     - 5.07
     - 15.93 dB at 3.85 GHz
     - 0.03
   * - ss_hot, low power
     - 6.45
     - 5.00
     - 6.44
     - 5.02
     - 11.45 dB at 3.80 GHz
     - 0.03
   * - ss_cold, low power
     - 8.57
     - 5.94
     - 8.54
     - 5.96
     - 14.50 dB at 3.85 GHz
     - 0.04
   * - ff_cold, low power
     - 15.95
     - 5.47
     - 15.95
     - 5.46
     - 21.42 dB at 3.80 GHz
     - 0.03

The in-band spread of the transistors' S21 is 5.1 to 6.2 dB in high gain and 5.0 to 6.0 dB in low power, so the response misses the stretch goal of plus or minus 1 dB at every corner. The input stage's load resonates once in the band, near 3.8 GHz, with the coils' own capacitance, and the T-coil stage falls above 4.2 GHz (Design failures and checks, Flatness). The model lies within 0.04 dB of the transistors from 1 to 8 GHz, because its small-signal figures come from the whole network in one piece.

.. image:: model.png

The behavioural model
---------------------

The model in ``model/`` describes the amplifier by its extracted core's pin data and its coils. Its parameters come from block simulations of the extracted core that the command bench ``model`` runs at each corner:

* the core's short-circuit admittances at its eight signal pins and its three grounds from 1 to 8 GHz, with the coils feeding the operating point through bias tees and the package's bonds holding only the DC path;
* the correlation of the core's short-circuit noise currents from ``.noise``, for the pins of each stage with its ground;
* one stepped 4 GHz tone through the whole circuit, read at rfin, cs_in, fol_g and rfout, which gives each stage's large-signal curve.

The coils and routes come from the coil table through ``model/spiral.py`` and ``model/coilnet.py``, and the model refuses to run when the netlists in ``spice/`` are not the ones the table gives. Each coil's and route's capacitance returns to its stage's ground, and the package's bonds are read from ``benches/package.spice``. The model's S21, S11 and noise figure come from the whole network solved in one piece, and its compression and IIP3 from three stages in cascade (the common-gate stage with its load and L_G, the cascode with the T-coil, the follower), each with its fitted curve. The same bench runs the sparam deck on the whole circuit, and the row model_s21 holds the model's S21 at 4 GHz within 1 dB of it. The cascade alone drops the core's entries between stages, which run through vdd and the ground bonds, and reads S21 up to 0.9 dB off from 1 to 8 GHz, so it serves only the compression model (Design failures and checks, Model with the coils' ground returns).

Integration
-----------

``make touchstone`` runs the sparam bench at every corner in both modes and writes a Touchstone file for each into ``build/touchstone/``, named ``klarwideband_<corner>_<hg|lp>.s2p``, from 0.1 to 15 GHz. You can use these files in a system simulation of the receiver.

.. image:: lna_core_layout.png

The drawn core measures 374.5 by 286.9 um (0.107 mm2). The signal path runs left to right along the top, with the input stage at the left edge and the follower at the right edge, each over its own substrate region and with its ground rail on that edge. The mirror bank and the decoupling array lie below the stages, with the vdd and vss pins between them. DRC and LVS are clean in ``signoff run signoff/lna_core.toml`` on 2026-12-23.

Known limits
------------

* The noise figure in high gain is 6.95 dB at ss_hot and 5.22 dB at tt against the specification's 5.0 dB, with the coils as SKY130 builds them. The row stands in ``signoff/pending`` with three recorded attempts (Design failures and checks, Noise figure at ss_hot).
* The input 1 dB compression point at 4 GHz is -25.73 dBm at ff_cold and -25.36 dBm at ss_cold against -25 dBm, and the cold corners' in-band gain spread puts the model's gain peak 6.14 dB above the in-band minimum at ss_cold against the project's 6 dB. Both follow from the gain spread between the corners, and both stand pending.
* The output stages fall 1 dB from their 3.1 GHz gain at 4.15 GHz at ss_hot against the project's 4.8 GHz, pending.
* L_G's and the T-coil's inner half's two inductance figures part by 6.5 and 7.2 %, and the model's capacitance across L_G lies 20 % below its extraction. These are listed misses of the coil checks.
* In low power the model's compression point at 4 GHz is -29.4, -25.9, -31.1 and -34.1 dBm at tt, ss_hot, ss_cold and ff_cold (``make flatness``, 2026-12-23). The specification bounds compression in high gain only, so no row holds it.
* The substrate's resistivity under the coils is assumed (10 ohm cm), and the model's substrate loss follows it.
* rfin and rfout have a 100 fF pad and no bond wire, ESD or pad model in the benches, so you must add your own pad, ESD and bond to the input's match.
* The in-band spread of S21 misses the plus or minus 1 dB stretch goal at every corner.
* The high-gain power is 24.5 mW against a budget of about 16 mW. The cascode runs at 3.3 mA and the follower at 8 mA, which the low-power gain at ss_hot needs with the coils' capacitance (Budget).
* ``bias_ref`` is not drawn, so every result uses its schematic, and the sign-off labels the rows "on the schematic" for that reason.

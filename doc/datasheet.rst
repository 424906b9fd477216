klarwideband datasheet
======================

klarwideband is a low-noise amplifier macro for the 3.1 to 4.8 GHz band of an ultra-wideband receiver, on SKY130. You feed it from a 50 ohm antenna or filter and it drives a 50 ohm load with at least 10 dB of gain across the band. A common-gate input stage with a dual-resonance load gives the input match, a cascode stage with an asymmetric T-coil load gives the gain, and a source follower drives the output. A self-biased beta multiplier sets every bias current, and the pin ``hg`` switches the bias between a high-gain and a low-power mode.

The drawn core ``lna_core`` holds the three signal-path stages, the mirror bank and the decoupling. You add the beta multiplier ``bias_ref`` (not drawn yet) and five coils outside the core, which the core reaches through its pins on top metal.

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
   * - vss
     - ground
     -

The core ``lna_core`` adds the pins iref (from ``bias_ref``) and the coil terminals cg_d, cg_supply, cs_in, cs_d, td_r and fol_g. Every coil terminal and rfout is a met5 pin on the core's top edge.

.. list-table:: Coils outside the core (``spice/coils.spice``), each with a Q of 10 at 4 GHz and 10 fF per terminal
   :header-rows: 1

   * - Coil
     - From
     - To
     - Value
   * - L_S
     - rfin
     - vss
     - 8.54 nH
   * - L_D1
     - cg_supply
     - cg_d
     - 5.36 nH
   * - L_G
     - cg_d
     - cs_in
     - 11.17 nH
   * - L_A (T-coil)
     - td_r
     - cs_d
     - 2.25 nH
   * - L_B (T-coil)
     - cs_d
     - fol_g
     - 1.72 nH, coupled to L_A with k = +0.40

The two halves of the T-coil must be wound in the same sense, so that current from td_r to fol_g sees L_A + L_B + 2M. With the opposite sense the output path no longer fills the valley of the input stage's load, and the gain outside the band rises 7.4 to 9.2 dB above the in-band minimum (lab run of the model bench on a copy with the planted fault ``tests/faults/tcoil_coupling_sign.patch``).

Modes
-----

Drive ``hg`` to vdd for high gain and to 0 for low power. The pin drives an inverter and switch transistors inside the mirror bank, so any CMOS driver will do. In low power the supply current is 36 % of the high-gain current at every corner. After either edge of ``hg`` the bias settles to within 0.001 % of its steady value within the 18 us that the supply bench waits before it samples. The mode pin is static, so no timing applies to it.

.. list-table:: Supply current at tt, 1.8 V, 27 C
   :header-rows: 1

   * - Branch
     - High gain (mA)
     - Low power (mA)
   * - CG stage (M1)
     - 2.09
     - 1.41
   * - Cascode (M2, M3)
     - 3.34
     - 1.70
   * - Follower and bias
     - 8.14
     - 1.71
   * - Total
     - 13.56 (24.4 mW)
     - 4.83

The IP has no clocked logic, so it comes with no RTL, no logic bench, no OpenROAD flow and no logic fault.

Operating conditions
--------------------

The results below hold for a supply of 1.62 to 1.98 V and a temperature of -40 to 85 C. They assume the conditions of every testbench: vdd through a 1 nH, 0.5 ohm bond wire, 100 fF of pad capacitance on rfin and rfout, ``hg`` driven through 1 kohm, and 50 ohm ports.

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

Every figure in this section comes from ``make signoff`` on 2026-12-23 (``signoff run signoff/klarwideband.toml``, verdict SIGNOFF PASS), unless it names another run. The column Source says where each figure comes from. Extracted means the drawn core from its merged extraction, with the schematic of ``bias_ref``, the lumped coils and estimated loads for the routes outside the core. Model means the behavioural model in ``model/``, fitted at the same corner in the same run.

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
     - 19.84
     - 16.42
     - 18.62
     - 23.07
   * - S21 min, low power (dB)
     - at least 6
     - extracted
     - 13.13
     - 9.66
     - 10.31
     - 17.19
   * - S11 max, high gain (dB)
     - at most -7
     - extracted
     - -11.33
     - -14.30
     - -13.43
     - -8.47
   * - S11 max, low power (dB)
     - at most -7
     - extracted
     - -15.97
     - -19.40
     - -18.95
     - -11.14
   * - Noise figure max, high gain (dB)
     - at most 5.0
     - extracted
     - 3.36
     - 4.65
     - 3.03
     - 2.34
   * - Input 1 dB compression at 4 GHz, high gain (dBm)
     - at least -25
     - extracted
     - -20.63
     - -19.97
     - -22.81
     - -22.74
   * - Rollett K min, 0.1 to 15 GHz, both modes
     - above 1
     - extracted
     - 60.6
     - 107
     - 92.5
     - 26.7
   * - Low-power over high-gain supply current
     - at most 0.40
     - extracted
     - 0.356
     - 0.357
     - 0.356
     - 0.359
   * - S21 at 4 GHz, high gain (dB)
     - 
     - model
     - 20.03
     - 16.51
     - 18.77
     - 23.47
   * - Model S21 at 4 GHz minus the transistors' (dB)
     - within 1
     - model and extracted
     - 0.18
     - 0.09
     - 0.12
     - 0.33
   * - Noise figure max, high gain (dB)
     - 
     - model
     - 3.35
     - 4.64
     - 3.02
     - 2.34
   * - Input 1 dB compression at 4 GHz (dBm)
     - 
     - model
     - -20.86
     - -20.14
     - -23.03
     - -23.13
   * - Highest S21 from 1 to 8 GHz over the in-band minimum, high gain (dB)
     - at most 6
     - model
     - 3.87
     - 4.72
     - 4.42
     - 3.39

At tt the supply power in high gain is 24.4 mW (limit 32 mW). Across 30 fixed-seed mismatch samples at tt the high-gain supply current stays within -4.45 % and +4.75 % of its typical value (limit 15 %). The noise figure at tt is 3.36 dB, within the 3.5 dB stretch goal. Half the in-band spread of S21 at tt is 1.29 dB, which misses the 1 dB stretch goal. The noise figure at ss_hot is the figure closest to its limit, with 0.35 dB to spare.

The six crossings of the specification's ranges that the corners do not hold (fast and hot at 1.62 V, slow and cold at 1.98 V, and others with resistors and capacitors at either end) meet every row on the extracted core (``make crossings``, 2026-12-23). The thinnest margin there is the compression point, -23.73 dBm at ff, 1.98 V, -40 C with resistors and capacitors high. The record is in Crossings of the specification's ranges.

Curves
------

.. image:: s21.png

S21 is a band-pass with a peak on each side of the band, near 2.85 and 5.4 GHz, where the two poles of the input stage's load sit. S21 at 2.4 GHz stays below the in-band minimum in both modes at every corner.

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
     - -10.44
     - -80 to -42.5
     - -20.86
   * - ss_hot
     - -10.42
     - -80 to -38.5
     - -20.14
   * - ss_cold
     - -13.23
     - -80 to -41.0
     - -23.03
   * - ff_cold
     - -12.29
     - -80 to -46.5
     - -23.12

The intercept lies 9.7 to 10.8 dB above the model's compression point, near the 9.6 dB of a pure third-order curve. At the input 1 dB point at tt, the model puts 0.55 dB of the compression in the cascode, 0.42 dB in the follower and 0.03 dB in the common-gate stage.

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
     - 20.03
     - 2.60
     - 19.84
     - 2.58
     - 23.90 dB at 2.85 GHz
     - 0.69
   * - ss_hot, high gain
     - 16.51
     - 2.89
     - 16.42
     - 2.77
     - 21.24 dB at 2.80 GHz
     - 0.58
   * - ss_cold, high gain
     - 18.76
     - 2.58
     - 18.62
     - 2.49
     - 23.19 dB at 2.80 GHz
     - 0.60
   * - ff_cold, high gain
     - 23.40
     - 2.22
     - 23.07
     - 2.38
     - 26.79 dB at 5.50 GHz
     - 0.82
   * - tt, low power
     - 13.17
     - 3.43
     - 13.13
     - 3.32
     - 17.88 dB at 2.85 GHz
     - 0.60
   * - ss_hot, low power
     - 9.69
     - 3.53
     - 9.66
     - 3.42
     - 15.14 dB at 2.80 GHz
     - 0.49
   * - ss_cold, low power
     - 10.35
     - 3.42
     - 10.31
     - 3.32
     - 15.72 dB at 2.80 GHz
     - 0.49
   * - ff_cold, low power
     - 17.23
     - 3.14
     - 17.19
     - 3.07
     - 21.09 dB at 2.95 GHz
     - 0.76

The in-band spread is 2.2 to 2.9 dB in high gain and 3.1 to 3.5 dB in low power, so the response misses the stretch goal of plus or minus 1 dB at every corner. Most of the spread is the ripple of the input stage's staggered load, which the T-coil stage only partly fills (Design failures and checks, Flat response).

.. image:: model.png

The behavioural model
---------------------

The model in ``model/`` treats the amplifier as three two-ports in cascade: the common-gate stage with its load and L_G (rfin to cs_in), the cascode with the T-coil (cs_in to fol_g), and the follower (fol_g to rfout). Its parameters come from block simulations of the extracted core that the command bench ``model`` runs at each corner:

* the core's short-circuit admittances at its eight pins from 1 to 8 GHz, with the coils feeding the operating point through bias tees;
* the correlation of the core's short-circuit noise currents from ``.noise``, for the pins of each stage;
* one stepped 4 GHz tone through the whole circuit, read at rfin, cs_in, fol_g and rfout, which gives each stage's large-signal curve.

The coils, pads and route capacitances are lumped elements in the model, read from the same netlists that the benches use. The model's S21 and S11 come from the cascade, its noise figure from the stages' noise correlation matrices carried through the cascade, and its compression and IIP3 from each stage's fitted curve. The same bench runs the sparam deck on the whole circuit, and the row model_s21 holds the model's S21 at 4 GHz within 1 dB of it. The model's noise figure lies within 0.01 dB of the noise bench's at every corner. Its compression point lies 0.17 to 0.39 dB below the compression bench's, which reads the 1 dB point from 1 dB steps where the model's tone has 2 dB steps above -28 dBm.

Integration
-----------

``make touchstone`` runs the sparam bench at every corner in both modes and writes a Touchstone file for each into ``build/touchstone/``, named ``klarwideband_<corner>_<hg|lp>.s2p``, from 0.1 to 15 GHz. You can use these files in a system simulation of the receiver.

.. image:: lna_core_layout.png

The drawn core measures 701 by 271 um. The signal path runs left to right along the top, with the mirror bank below it and the decoupling array on the right. DRC and LVS are clean in ``signoff run signoff/lna_core.toml`` on 2026-12-23.

Known limits
------------

* The in-band spread of S21 misses the plus or minus 1 dB stretch goal at every corner, as the flatness record shows.
* The high-gain power is 24.4 mW against a budget of about 16 mW. The cascode runs at 3.3 mA for the noise of M2 and the follower at 8 mA for compression at the fast, cold, high-supply corner.
* ``bias_ref`` is not drawn, so every result uses its schematic, and the sign-off labels the rows "on the schematic" for that reason.

# klarwideband

klarwideband is a low-noise amplifier macro for the 3.1 to 4.8 GHz band of an ultra-wideband receiver, on SKY130. A common-gate input stage with a dual-resonance drain load matches the 50 ohm input across the band, a cascode stage with an asymmetric T-coil load gives the gain, and a source follower drives the 50 ohm output. A self-biased beta multiplier feeds a mirror bank that the pin `hg` switches between a high-gain and a low-power bias.

```
                 cg_supply (R_S 300 ohm from vdd, C_S to vss_in)                  vdd
                     |                                                            |
                    L_D1                                                         R_D
                     |                                                            |
 rfin --+-- M1 ------+-- cg_d -- L_G -- cs_in -- C_C --+-- M2, M3 --+ cs_d       td_r          vdd
        |  (CG)                                        |            |  |          |             |
       L_S                                          R_BIAS          |  +- L_A ----+            L_FD (choke)
        |                                                           |  |  (k)     C_B           |
     vss_in                                                         |  +- L_B ----+           fol_d -- C_FD -- vss_out
                                                                    |             |             |
                                                                    |           fol_g -- C_F -- R_G -- M4 -- C_OUT -- rfout
                                                                    |                                  |
                                                                    |                                 M5 (sink, vss_out)
 bias_ref (weak-inversion beta multiplier, start-up) -- iref --> mirror_bank <-- hg
     replicas and levels: M1's on vss_in; M2's, M3's on vss; M4's, M5's on vss_out
```

The coils lie outside the core, in one row above it, and each is a square met5 spiral with a met4 underpass. Its model is computed from its geometry (`model/spiral.py`): the inductance of the current-sheet expression, the trace's series resistance at 4 GHz but never less than a Q of 10 gives, its capacitance to the substrate with the kit's metal5 values, the capacitance across it, and the substrate under it through its spreading resistance. The coils' own capacitance is part of the network. L_D1 (3.51 nH) with the capacitance of cg_d, which has no capacitor of its own, sets the CG load's resonance, and L_G (0.46 nH) joins it to cs_in, its own resonance with cs_in lying above 15 GHz. L_S (4.47 nH) tunes the input with the pad, M1 and its own capacitance. The T-coil is one tapped spiral of 5.87 nH: L_A, its outer six turns, runs from R_D (td_r) to the cascode drain (cs_d, the tap), and L_B, its inner turn, from the tap to fol_g, coupled with k = 0.33 from the geometry (0.31 with its 20 um tap route), and C_B bridges td_r and fol_g. R_D is the same 64 ohm in both modes. `layout/coils.tcl` holds the coil table and draws every spiral, and `make coils` writes `spice/coils.spice`, the routes' `spice/wires.spice` and the spirals' LVS view `spice/spirals.spice` from it.

The input stage, the middle (cascode, mirror bank, decoupling and reference) and the follower each have a ground pin of their own, joined only on the board. The follower's drain is fed from vdd through the supply choke L_FD and held to vss_out by C_FD, so the output current returns through the follower's own ground pin and not through vdd or the other grounds. R_S parts the input stage's ground from vdd in the same way. Each NMOS replica in the mirror bank sits on its device's ground.

## Pins

| Pin | Kind | Description |
|---|---|---|
| rfin | RF input | 50 ohm, near 0 V DC through L_S, so the driver must be AC-coupled |
| rfout | RF output | 50 ohm, AC-coupled inside |
| hg | digital input | vdd for high gain, 0 for low power, CMOS level, static |
| vdd | supply | 1.62 to 1.98 V, one bond wire |
| vss_in | ground | input stage and the return of L_S, two bond wires |
| vss | ground | cascode, mirror bank, decoupling and reference, one bond wire |
| vss_out | ground | follower, two bond wires |

The drawn core `lna_core` has the pins rfin, rfout, hg, iref, cg_d, cg_supply, cs_in, cs_d, td_r, fol_g, fol_d, vdd, vss_in, vss and vss_out. Every coil terminal and rfout is a met5 pin on its top edge, so that the lumped coils connect to the extracted core as they do to the schematic. vss_in is a met5 rail along the left edge over the input stage, vss_out one along the right edge over the follower, and vdd and vss leave the bottom edge between the mirror bank and the decoupling.

## Results

Every figure below comes from `signoff run signoff/klarwideband.toml` in the clean-clone run of `.ci/run` on 2026-12-23, verdict SIGNOFF OPEN. It simulates the drawn core from its extraction (capacitance only, parallel fingers merged), together with the schematic of `bias_ref`, which is not drawn, the coils as the pi models of their spirals, the routes from the core's pins to the coils with their length's inductance, resistance and capacitance, and the package: vdd and every ground pin on their bond wires, each ground also through its path on the core. The sign-off labels these rows "on the schematic" because `bias_ref` is a schematic. Corners: tt is 1.8 V and 27 C; ss_hot is 1.62 V, 85 C with resistors and capacitors high; ss_cold is 1.62 V, -40 C, high; ff_cold is 1.98 V, -40 C, low.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 min, 3.1 to 4.8 GHz, high gain (dB) | at least 10 | 17.19 | 12.81 | 16.52 | 21.48 |
| S21 min, low power (dB) | at least 6 | 10.86 | 6.44 | 8.54 | 15.95 |
| S11 max, high gain (dB) | at most -7 | -11.25 | -13.85 | -11.72 | -8.41 |
| S11 max, low power (dB) | at most -7 | -14.23 | -15.10 | -14.79 | -10.47 |
| Noise figure max, high gain (dB) | at most 5.0, pending | 5.22 | 6.95 | 4.33 | 3.46 |
| S21 at 2.4 GHz over the in-band minimum, high gain / low power (dB) | at most 0 | -8.22 / -7.88 | -6.44 / -6.18 | -7.76 / -7.20 | -10.21 / -9.88 |
| Rollett K min, 0.1 to 15 GHz, high gain / low power | above 1 | 1.36 / 1.76 | 1.69 / 1.89 | 1.34 / 1.78 | 1.16 / 1.45 |
| Rollett K min with every ground wire at 1.0 nH, high gain / low power | above 1 | 2.05 / 1.79 | 1.96 / 1.71 | 1.93 / 1.71 | 2.09 / 1.86 |
| abs(delta) max, high gain / low power | below 1 | 0.58 / 0.54 | 0.52 / 0.47 | 0.62 / 0.58 | 0.65 / 0.62 |
| Input 1 dB compression at 4 GHz (dBm) | at least -25, pending | -22.17 | -20.67 | -25.36 | -25.73 |
| Low-power over high-gain supply current | at most 0.40 | 0.355 | 0.354 | 0.357 | 0.362 |
| High-gain supply current after the ramp (mA) | at least 4 | 13.63 | 12.81 | 9.82 | 14.51 |
| Ring 15 to 20 ns after a kick, worst mode (mV) | at most 1 | 0.035 | 0.033 | 0.039 | 0.025 |
| 4 GHz tone gain in a transient (dB) | at least 10 | 22.36 | 17.90 | 22.59 | 26.98 |
| -1 dB frequency of the output stages, high gain (GHz) | at least 4.8, pending | 4.28 | 4.15 | 4.20 | 4.43 |
| Supply impedance from vdd to vss on the core, 3.1 to 4.8 GHz, max (ohm) | at most 6 | 5.62 | 5.65 | 5.62 | 5.41 |
| Model S21 from 1 to 8 GHz over the in-band minimum, high gain (dB) | at most 6, pending | 5.28 | 5.12 | 6.14 | 5.89 |

Four rows are missed and stand in `signoff/pending`, each with three recorded attempts (`doc/failures.rst`, Coils as SKY130 builds them): the noise figure at ss_hot and tt, the compression point at the two cold corners, the output stages' bandwidth, and the model's gain peak at ss_cold. The coils' capacitance, 42 to 222 fF to the substrate each with their routes' 2 to 60 fF, halves the input stage's gain into M2, so the noise of M2 and of the load's coils counts more, and the low-power row at ss_hot needs a gain at the cold corners that compresses 0.4 to 0.7 dB early. Every other row holds at every corner in both modes.

At tt the supply power in high gain is 24.5 mW (limit 32 mW), and the start-up branch carries below 1e-12 % of the reference current 9 us after the ramp at every corner. Across 30 fixed-seed mismatch samples at tt, the high-gain supply current stays within -4.27 % and +5.74 % of its typical value (limit 15 %). Half the in-band spread of S21 at tt is 2.64 dB, which misses the 1 dB stretch goal, and the noise figure at tt misses the 3.5 dB stretch goal. `signoff run signoff/lna_core.toml` in the same run found no DRC error in the kit's KLayout deck or in Magic's full rules, matched the layout to the schematic, and gave a 4 GHz tone gain of at least 10 dB at every corner in a transient with Magic's extraction of every finger. `signoff run signoff/coils.toml` found every spiral clean in DRC and LVS, with the model's capacitances within 15 % of the extraction but for one listed miss.

S21 peaks near 3.8 GHz inside the band and falls toward both edges. S21 at 2.4 GHz stays at least 6.2 dB below the in-band minimum at every corner, and the thinnest S-parameter margins are K at ff_cold in high gain (1.16) and S11 there (-8.41 dB).

### Package

The benches give each ground pin its bond wires, 0.5 nH and 0.1 ohm a wire with the two wires of one pin coupled 0.5, in series with its path on the core: 0.13 ohm for vss_in, 0.84 ohm for vss and 0.10 ohm for vss_out. `make layout` prints those paths, computed from the drawn metal and cuts with the kit's sheet resistances (`benches/package.spice`). vdd has one bond of 1 nH and 0.5 ohm. The IP needs no decoupling off the chip. The datasheet gives the pins' wires, the on-chip decoupling and the electromigration table of every stage's path.

### Currents

| Stage | Budget (mA) | High gain at tt (mA) | Low power at tt (mA) | Reason for the excess |
|---|---|---|---|---|
| CG input, M1 | about 2 | 2.17 | 1.42 | none |
| Cascode, M2 and M3 | about 2.5 | 3.33 | 1.70 | the low-power gain at ss_hot and the noise of M2, 12 % of the output noise at ss_hot |
| Follower and bias | about 4.3 | 8.14 | 1.72 | the low-power gain at ss_hot and compression at the output at the cold corners |
| Total | about 8.8 (16 mW) | 13.63 (24.5 mW) | 4.84 | |

The CG and cascode currents are read from the L_D1 and L_A branches, and the follower's with the bias as the rest of the supply current, in the supply bench of the clean-clone run of `.ci/run` on 2026-12-23.

The behavioural model in `model/` is fitted at each corner by the command bench `model` from block simulations of the extracted core at its signal pins and its three grounds, in the same run, with the coils and routes from the coil table. Its S21 at 4 GHz lies within 0.01 dB of the transistors' at every corner (row model_s21, within 1 dB), its worst noise figure in the band within 0.01 dB of the noise bench's, and its compression point 0.18 to 0.55 dB below the compression bench's. The two-tone IIP3 and the wideband flatness record come from the model alone, and the datasheet (`doc/datasheet.rst`) gives them with the curves over every corner.

`signoff/pending`, which CI prints, holds the four missed rows above with their best figures, the listed miss of the spirals' capacitance check (L_G's capacitance across its terminals) and the listed misses of the two-way inductance check (L_G and the T-coil's inner half). Every part of the specification is built. The stretch rows are missed and printed, and gate nothing.

The IP has no clocked logic. The mode pin drives an inverter and switch transistors in the mirror bank, so there is no RTL, logic bench, OpenROAD flow or logic fault.

## Set-up and use

The project needs ngspice, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine, two commands do all the set-up and the work:

```
make sim        # installs the Python packages, draws and extracts the core, runs every bench at tt and prints the results table
.ci/run         # installs the Python packages and any missing layout tools, runs pytest and the whole sign-off
```

`make sim` lists the rows that are missed at tt after the table and fails only when a bench gives no figure. `make test` is the test command that `.ci/run` calls. It runs the unit tests of the measurement code, the coil model and the behavioural model, draws the core and the coils (`make layout`), then runs `signoff run` on each configuration in `signoff/`, and fails unless the verdict is PASS or OPEN. On a clean clone with an empty HOME, `.ci/run` took 249 s of wall time on 2026-12-23 at the final code commit, with the merged extraction simulated by every bench of `signoff/klarwideband.toml` (the model bench and the three planted faults of that configuration included), the per-finger extraction by the one row of `signoff/lna_core.toml`, and every spiral checked by `signoff/coils.toml`.

Other targets, run outside CI with recorded results:

| Target | What it does | Record |
|---|---|---|
| `make layout` | draws the five blocks, assembles `lna_core`, writes its merged extraction into `build/layout/`, prints each ground path's resistance, draws every coil's spiral and writes the coil netlists into `build/coils/` | the datasheet's Package section |
| `make coils` | writes `spice/coils.spice`, `spice/wires.spice` and `spice/spirals.spice` from the coil table in `layout/coils.tcl` | the datasheet's Coils section |
| `make budget` | runs the noise, stages and model benches at ss_hot and tabulates each node's capacitance and gain and each source's share of the noise | datasheet, Budget |
| `make kit-spirals` | compares the current-sheet expression and the coil model with the kit's three measured spiral models, a check of kind | datasheet, Coils |
| `make crossings` | runs `sparam`, `p1db` and `supply` at six crossings of the specification's ranges | `doc/crossings.rst` |
| `make p1db-steps` | reruns the compression bench at tt with every step twice as long | Design failures and checks, Compression step length |
| `make layout-png` | draws `doc/lna_core_layout.png` from the core's GDS with KLayout's Python module | |
| `make iip3` | runs the model bench at every corner and reads the two-tone IIP3 at 4 GHz from the model | datasheet, Linearity |
| `make flatness` | runs the model bench at every corner in both modes and tabulates S21 from 1 to 8 GHz beside the transistors' | datasheet, Wideband flatness |
| `make touchstone` | writes a Touchstone file for each corner and mode into `build/touchstone/` | |
| `make datasheet-plots` | draws the datasheet's curves from the last `make signoff` run, and the floorplan | `doc/*.png` |

## The drawn core

`lna_core` is drawn by one Magic Tcl script a block under `layout/` (`cg_stage`, `cascode_stage`, `follower`, `mirror_bank`, `decap`) and `layout/lna_core.tcl`, which places them and wires them with explicit wires. The blocks share their drawing procedures in `layout/stage_units.tcl`. Every device comes from the kit's generators, and each block script begins with a table of its devices, sizes and unit counts. The signal path runs left to right along the top of the core, the mirror bank and the decoupling array sit below it, in 374.5 by 286.9 um (0.107 mm2).

![Drawn core](doc/lna_core_layout.png)

The input stage and the follower are each drawn over a substrate region of their own (Magic's isosub, GDS 81/53), tapped only to their own ground, and their ground rails form the core's vss_in and vss_out pins on its side edges. Each NMOS replica of the mirror bank is drawn in its device's block, beside it in the same orientation and with its own dummies, while the PMOS master and legs stay in the bank as unit fingers of interdigitated rows with dummies at both ends. M1, M2, M3 and M4 have their gates contacted at both ends of every finger. C_C's bottom plate is on cs_in, off M2's gate, and M1's source and drain leave through opposite halves of its fingers. Every via and strap on a stage's current path is drawn for the worst current over the specification's range at most at 67 % of the kit's limit, and the scripts print their counts. Every multi-finger transistor is written in the netlists as `w=<finger> m=<fingers> mult=<fingers>`, because the kit's corner shift of the threshold depends on the finger width and the extraction gives single fingers.

`signoff/lna_core.toml` (kind analog) checks DRC and LVS, extracts every finger and runs the function bench on that netlist. `signoff/klarwideband.toml` gives the core's layout and the project's own extraction, `build/layout/lna_core.merged.spice` from `layout/extract.tcl`, in which parallel fingers of equal size are merged and keep `mult`. The sign-off accepts that netlist only when it matches the schematic and holds at least half of Magic's capacitance. Capacitance-only extraction does not give the ground metal's resistance, so each script computes its ground path from the drawn widths, lengths and cuts, and `benches/package.spice` carries those values.

### Coils and floorplan

`layout/coils.tcl` begins with the coil table (turns, trace width, spacing, outer size and tap of each coil) and draws every coil from it with one spiral procedure, each as a cell of its own. Every spiral is cut at its ends, its tap and its underpass by short met5 resistors (the kit's `res_generic_m5`), so that its pieces are separate nets. `signoff/coils.toml` (kind analog) checks every spiral's DRC and LVS against `spice/spirals.spice`, and holds the coil model's capacitance to the substrate, across the terminals and between the T-coil's windings within 15 % of Magic's capacitance-only extraction. Magic gives no inductance, so `tests/test_spiral.py` holds the current-sheet inductance within 5 % of the drawn segments' partial inductances.

The coils stand in one row above the core, 20 um from its metal and from each other, the T-coil with its tap's lead right over cs_d. The routes from the core's pins to the coils are 6 um met5 of the floorplan's Manhattan lengths, 20 to 519 um, and each carries its inductance, resistance and capacitance in `spice/wires.spice`. The macro, core and coils with their clearance, is 885 by 582 um (0.515 mm2). The datasheet gives the coil table, the routes and the floorplan.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `cg_stage`, `cascode_stage`, `follower`, `mirror_bank`, `decap`, `lna_core`, `bias_ref`, and the top `lna`; `coils`, `wires` and `spirals` are written by `make coils` |
| `layout/` | one Magic Tcl script a drawn block, `lna_core.tcl` that assembles the core, `extract.tcl` for the merged extraction, and `coils.tcl` with the coil table and the spirals |
| `benches/` | one ngspice deck a bench: `sparam`, `noise`, `p1db`, `supply`, `function`, `stages`, `decoupling`, all sharing `environment.spice` and its `package.spice`, the model's block decks `model_core` and `model_tone`, and `crossings.py`, which writes the crossing configuration |
| `measure/` | measurement code run after the benches: the S-parameter reduction, the noise figure, the compression point, the Touchstone export and the spirals' extracted capacitance against their model |
| `model/` | the coil model (`spiral.py`), the coil and route netlists and the floorplan (`coilnet.py`), the behavioural model (its block simulations, the coils and routes as lumped networks, the stages, the model bench), the budget, the IIP3 and flatness records and the kit spirals' check |
| `signoff/` | the sign-off configurations, the copied limits and the pending list |
| `tests/` | unit tests of the measurement code and the model, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves and their script, the design review table, the record of design failures, the crossings record, the core's picture and the floorplan with their scripts |

## Testbenches

Every bench feeds vdd through a 1 nH, 0.5 ohm bond model and each ground pin through its bond wires and its path on the core (`benches/package.spice`), puts 100 fF of pad capacitance on rfin and rfout to the grounds beside them, drives `hg` through 1 kohm and uses 50 ohm ports on the board's ground (node 0). The parameter `ground_wire` (default 0.5 nH) sets the inductance of every ground wire. The parameter `hg` (default 1) selects the mode. Benches read only the core's ports and the elements outside it, because the extracted core renames its devices and flattens its inner nets.

| Bench | What it does | Figures |
|---|---|---|
| sparam | S-parameters from 0.1 to 15 GHz | s21_min_db, s11_max_db, k_min, delta_max, s21_flat_db, s21_2g4_db |
| noise | `.noise` from 3.1 to 4.8 GHz with a noiseless source, and the largest contributors at 4 GHz | nf_max_db |
| p1db | 4 GHz tone from -40 to -8 dBm in 1 dB steps, each a 6 ns transient from the operating point | ip1db_dbm |
| supply | 10 us ramp from 0 V, hg falls at 25 us and rises at 45 us, and the high-gain sample rerun with the mismatch switch off; prints the stage currents from the coil branches | idd_hg_ma, power_hg_mw, lp_current_ratio, startup_pct, idd_hg_dev_pct, hg_return_pct, lp_hold_pct |
| function | 50 ps kick at rfin and a 50 mV supply step, then a -40 dBm tone at 4 GHz | ring_mv, gain_db |
| decoupling | an AC current between vdd and vss on the core, from 3.1 to 4.8 GHz | supply_z_max_ohm |
| stages | AC gain from rfin to cs_in, through the cascode and T-coil, and through the follower, at 2.4, 3.1, 4.0 and 4.8 GHz in both modes, the gain to cg_d, cs_in, cs_d and fol_g at 4 GHz, and the -1 dB frequency of the output stages from cs_in | output_f1db_ghz |
| model | command `python3 -m model.bench`: the core's admittances and noise currents at its signal pins and its three grounds, a stepped tone read at each stage's pins, and the sparam deck, then the fitted model | s21_4g_error_db, and the model's own figures named model_ |
| spiral_caps | command `python3 -m measure.spiral_caps` in `signoff/coils.toml`: each drawn spiral's extracted capacitance to the substrate, across its terminals and between the T-coil's windings, against the coil model | one ratio a coil and kind |

The noise source and load are noiseless, and the noise factor is computed as 1 + v_in^2 / (4 k 290 K 50 ohm) from the input-referred noise. The source's temperature therefore plays no part, and the figure holds the standard definition at every corner.

Besides the locked rows, the configuration holds eight rows of its own. Rollett K must stay above 1 from 0.1 to 15 GHz in both modes with every ground wire at 1.0 nH, twice the package's, and the supply impedance on the core must stay below 6 ohm in the band. The high-gain current after hg has fallen and risen again must lie within 2 % of the first high-gain sample, and the low-power current after the mode edge must lie within 5 % of the same circuit started with hg held low. Together they catch a bias that dies on a mode change. The output stages from cs_in into 50 ohm must hold their gain to within 1 dB of its 3.1 GHz value up to 4.8 GHz in high gain, and S21 at 2.4 GHz must not exceed the lowest S21 in the band in either mode, so that a 2.4 GHz blocker gets no more gain than the signal. The model's S21 at 4 GHz must not lie more than 1 dB below the transistors' either, since the locked row bounds the error from above only. The model's S21 from 1 to 8 GHz must not rise more than 6 dB above the lowest S21 in the band in high gain, so that no peak outside the band takes blockers or package resonances with it. The sign-off's `rebuilt` check holds the committed coil and route netlists equal to the ones that `make layout` writes from the coil table, and `signoff/coils.toml` holds twelve rows of its own on the drawn spirals.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/startup_pullup.patch` | the start-up pull-up drawn at a default size | row startup_off at every corner |
| `tests/faults/fol_g_jumper.patch` | the met4 jumper between the two fol_g ports of the core left out | LVS in `signoff/lna_core.toml` |
| `tests/faults/tcoil_ends_swapped.patch` | the T-coil's outer and inner ends swapped in the coil connections, which the netlists and the model both follow | row s21_lp at every corner |
| `tests/faults/follower_ground_join.patch` | the follower's ground joined to the input stage's inside the core, in the layout and the schematic alike, with the follower's own pin left off | row k_min at every corner |

# klarwideband

klarwideband is a low-noise amplifier macro for the 3.1 to 4.8 GHz band of an ultra-wideband receiver, on SKY130. A common-gate input stage with a dual-resonance drain load matches the 50 ohm input across the band, a cascode stage with an asymmetric T-coil load gives the gain, and a source follower drives the 50 ohm output. A self-biased beta multiplier feeds a mirror bank that the pin `hg` switches between a high-gain and a low-power bias.

```
                 cg_supply (R_S 300 ohm from vdd, C_S to vss_in)                  vdd
                     |                                                            |
                    L_D1                                                         R_D
                     |                                                            |
 rfin --+-- M1 ------+-- cg_d -- L_G -- cs_in -- C_C --+-- M2, M3 --+ cs_d       td_r          vdd
        |  (CG)      |                                 |            |  |          |             |
       L_S          C_D1                            R_BIAS          |  +- L_A ----+            L_FD (choke)
        |                                                           |  |  (k)     C_B           |
     vss_in                                                         |  +- L_B ----+           fol_d -- C_FD -- vss_out
                                                                    |             |             |
                                                                    |           fol_g -- C_F -- R_G -- M4 -- C_OUT -- rfout
                                                                    |                                  |
                                                                    |                                 M5 (sink, vss_out)
 bias_ref (weak-inversion beta multiplier, start-up) -- iref --> mirror_bank <-- hg
     replicas and levels: M1's on vss_in; M2's, M3's on vss; M4's, M5's on vss_out
```

The CG load has two poles, set by L_D1 with C_D1 and by the series branch L_G into C_C and M2's gate. They sit just outside the band, near 2.85 and 5.2 GHz at tt on the extracted core. The T-coil is damped by R_D into a band-pass centred between them, so that it fills the valley of the CG load. L_A runs from R_D (td_r) to the cascode drain (cs_d, the tap) and L_B from the tap to fol_g, with L_A larger than L_B and a positive coupling of 0.40, and C_B bridges td_r and fol_g. R_D is the same 64 ohm in both modes. The coils are lumped models with a Q of 10 at 4 GHz and lie outside the core. Their values and the sense of the T-coil's coupling are given beside each element in `spice/coils.spice`.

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

Every figure below comes from `signoff run signoff/klarwideband.toml` on 2026-12-23. It simulates the drawn core from its extraction (capacitance only, parallel fingers merged), together with the schematic of `bias_ref`, which is not drawn, the lumped coils, estimated loads for the routes outside the core, and the package: vdd and every ground pin on their bond wires, each ground also through its path on the core. The sign-off labels these rows "on the schematic" because `bias_ref` is a schematic. Corners: tt is 1.8 V and 27 C; ss_hot is 1.62 V, 85 C with resistors and capacitors high; ss_cold is 1.62 V, -40 C, high; ff_cold is 1.98 V, -40 C, low.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 min, 3.1 to 4.8 GHz, high gain (dB) | at least 10 | 20.66 | 17.30 | 19.57 | 23.73 |
| S21 min, low power (dB) | at least 6 | 13.58 | 10.26 | 10.86 | 17.34 |
| S11 max, high gain (dB) | at most -7 | -11.14 | -12.22 | -11.58 | -8.86 |
| S11 max, low power (dB) | at most -7 | -15.10 | -16.41 | -15.80 | -11.50 |
| Noise figure max, high gain (dB) | at most 5.0 | 3.44 | 4.65 | 3.00 | 2.39 |
| S21 at 2.4 GHz over the in-band minimum, high gain / low power (dB) | at most 0 | -4.16 / -3.09 | -2.25 / -1.33 | -2.64 / -1.36 | -6.09 / -4.97 |
| Rollett K min, 0.1 to 15 GHz, high gain / low power | above 1 | 8.36 / 7.84 | 8.30 / 7.39 | 8.40 / 7.59 | 7.83 / 7.77 |
| Rollett K min with every ground wire at 1.0 nH, high gain / low power | above 1 | 3.29 / 2.87 | 3.04 / 2.67 | 3.15 / 2.71 | 2.62 / 3.05 |
| abs(delta) max, high gain / low power | below 1 | 0.55 / 0.51 | 0.53 / 0.49 | 0.54 / 0.49 | 0.58 / 0.54 |
| Input 1 dB compression at 4 GHz (dBm) | at least -25 | -21.22 | -20.76 | -23.56 | -23.20 |
| Low-power over high-gain supply current | at most 0.40 | 0.354 | 0.355 | 0.354 | 0.356 |
| High-gain supply current after the ramp (mA) | at least 4 | 13.57 | 12.87 | 9.65 | 14.19 |
| Ring 15 to 20 ns after a kick, worst mode (mV) | at most 1 | 0.028 | 0.025 | 0.035 | 0.022 |
| 4 GHz tone gain in a transient (dB) | at least 10 | 20.98 | 17.57 | 20.03 | 24.22 |
| -1 dB frequency of the output stages, high gain (GHz) | at least 4.8 | 5.17 | 4.91 | 4.99 | 5.45 |
| Supply impedance from vdd to vss on the core, 3.1 to 4.8 GHz, max (ohm) | at most 6 | 5.74 | 5.67 | 5.63 | 5.72 |

At tt the supply power in high gain is 24.4 mW (limit 32 mW), and the start-up branch carries below 1e-12 % of the reference current 9 us after the ramp at every corner. Across 30 fixed-seed mismatch samples at tt, the high-gain supply current stays within -2.99 % and +6.04 % of its typical value (limit 15 %). The noise figure at tt is 3.44 dB, which meets the 3.5 dB stretch goal. Half the in-band spread of S21 at tt is 1.09 dB, which misses the 1 dB stretch goal. `signoff run signoff/lna_core.toml` on the same day found no DRC error in the kit's KLayout deck or in Magic's full rules, matched the layout to the schematic, and gave a 4 GHz tone gain of at least 10 dB at every corner in a transient with Magic's extraction of every finger.

The figure that the design holds closest to its limit is the noise figure at ss_hot (0.35 dB of margin), and the next is S11 at ff_cold (1.86 dB). In a common-gate input both follow gm1, which is highest at ff_cold and lowest at ss_hot. The six crossings of the specification's ranges that no corner holds meet every row on the extracted core with the package, with IP1dB at -24.20 dBm as their thinnest margin (`doc/crossings.rst`).

The S21 curve has a peak on each side of the band, near 2.85 and 5.2 GHz. Between the band edges the gain spreads over 2.2 dB at tt, and S21 at 2.4 GHz stays below the in-band minimum at every corner and crossing.

### Package

The benches give each ground pin its bond wires, 0.5 nH and 0.1 ohm a wire with the two wires of one pin coupled 0.5, in series with its path on the core: 0.13 ohm for vss_in, 0.84 ohm for vss and 0.10 ohm for vss_out. `make layout` prints those paths, computed from the drawn metal and cuts with the kit's sheet resistances (`benches/package.spice`). vdd has one bond of 1 nH and 0.5 ohm. The IP needs no decoupling off the chip. The datasheet gives the pins' wires, the on-chip decoupling and the electromigration table of every stage's path.

### Currents

| Stage | Budget (mA) | High gain at tt (mA) | Low power at tt (mA) | Reason for the excess |
|---|---|---|---|---|
| CG input, M1 | about 2 | 2.10 | 1.38 | none |
| Cascode, M2 and M3 | about 2.5 | 3.33 | 1.70 | the noise of M2, 14 % of the output noise at ss_hot |
| Follower and bias | about 4.3 | 8.14 | 1.72 | compression at the output, which the follower's swing sets, at ff, 1.98 V, -40 C with resistors high |
| Total | about 8.8 (16 mW) | 13.57 (24.4 mW) | 4.80 | |

The CG and cascode currents are read from the L_D1 and L_A branches, and the follower's with the bias as the rest of the supply current.

The behavioural model in `model/` is fitted at each corner by the command bench `model` from block simulations of the extracted core on its bond wires, in the same run. Its S21 at 4 GHz lies 0.02, 0.01, 0.03 and 0.01 dB above the transistors' at tt, ss_hot, ss_cold and ff_cold (row model_s21, within 1 dB). Its noise figure lies within 0.06 dB of the noise bench's across the band, except below 3.4 GHz at ff_cold, where it reads up to 0.75 dB high. The two-tone IIP3 and the wideband flatness record come from the model alone, and the datasheet (`doc/datasheet.rst`) gives them with the curves over every corner.

`signoff/pending`, which CI prints, is empty, since every row and part of the specification is built. The stretch row on the flatness of S21 is missed and printed, and gates nothing.

The IP has no clocked logic. The mode pin drives an inverter and switch transistors in the mirror bank, so there is no RTL, logic bench, OpenROAD flow or logic fault.

## Set-up and use

The project needs ngspice, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine, two commands do all the set-up and the work:

```
make sim        # installs the Python packages, draws and extracts the core, runs every bench at tt and prints the results table
.ci/run         # installs the Python packages and any missing layout tools, runs pytest and the whole sign-off
```

`make sim` lists the rows that are missed at tt after the table and fails only when a bench gives no figure. `make test` is the test command that `.ci/run` calls. It runs the unit tests of the measurement code and the model, draws the core (`make layout`), then runs `signoff run` on each configuration in `signoff/`, and fails unless the verdict is PASS or OPEN. On a clean clone with an empty HOME, `.ci/run` took 397 s of wall time on 2026-12-23, with the merged extraction simulated by every bench of `signoff/klarwideband.toml` (the model bench and the three planted faults of that configuration included) and the per-finger extraction by the one row of `signoff/lna_core.toml`.

Other targets, run outside CI with recorded results:

| Target | What it does | Record |
|---|---|---|
| `make layout` | draws the five blocks, assembles `lna_core`, writes its merged extraction into `build/layout/` and prints each ground path's resistance | the datasheet's Package section |
| `make crossings` | runs `sparam`, `p1db` and `supply` at six crossings of the specification's ranges | `doc/crossings.rst` |
| `make p1db-steps` | reruns the compression bench at tt with every step twice as long | Design failures and checks, Compression step length |
| `make layout-png` | draws `doc/lna_core_layout.png` from the core's GDS with KLayout's Python module | |
| `make iip3` | runs the model bench at every corner and reads the two-tone IIP3 at 4 GHz from the model | datasheet, Linearity |
| `make flatness` | runs the model bench at every corner in both modes and tabulates S21 from 1 to 8 GHz beside the transistors' | datasheet, Wideband flatness |
| `make touchstone` | writes a Touchstone file for each corner and mode into `build/touchstone/` | |
| `make datasheet-plots` | draws the datasheet's curves from the last `make signoff` run | `doc/*.png` |

## The drawn core

`lna_core` is drawn by one Magic Tcl script a block under `layout/` (`cg_stage`, `cascode_stage`, `follower`, `mirror_bank`, `decap`) and `layout/lna_core.tcl`, which places them and wires them with explicit wires. The blocks share their drawing procedures in `layout/stage_units.tcl`. Every device comes from the kit's generators, and each block script begins with a table of its devices, sizes and unit counts. The signal path runs left to right along the top of the core, the mirror bank and the decoupling array sit below it, in 374.5 by 286.9 um (0.107 mm2).

![Drawn core](doc/lna_core_layout.png)

The input stage and the follower are each drawn over a substrate region of their own (Magic's isosub, GDS 81/53), tapped only to their own ground, and their ground rails form the core's vss_in and vss_out pins on its side edges. Each NMOS replica of the mirror bank is drawn in its device's block, beside it in the same orientation and with its own dummies, while the PMOS master and legs stay in the bank as unit fingers of interdigitated rows with dummies at both ends. M1, M2, M3 and M4 have their gates contacted at both ends of every finger. C_C's bottom plate is on cs_in, off M2's gate, and M1's source and drain leave through opposite halves of its fingers. Every via and strap on a stage's current path is drawn for the worst current over the specification's range at most at 67 % of the kit's limit, and the scripts print their counts. Every multi-finger transistor is written in the netlists as `w=<finger> m=<fingers> mult=<fingers>`, because the kit's corner shift of the threshold depends on the finger width and the extraction gives single fingers.

`signoff/lna_core.toml` (kind analog) checks DRC and LVS, extracts every finger and runs the function bench on that netlist. `signoff/klarwideband.toml` gives the core's layout and the project's own extraction, `build/layout/lna_core.merged.spice` from `layout/extract.tcl`, in which parallel fingers of equal size are merged and keep `mult`. The sign-off accepts that netlist only when it matches the schematic and holds at least half of Magic's capacitance. Capacitance-only extraction does not give the ground metal's resistance, so each script computes its ground path from the drawn widths, lengths and cuts, and `benches/package.spice` carries those values.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `cg_stage`, `cascode_stage`, `follower`, `mirror_bank`, `decap`, `lna_core`, `bias_ref`, `coils`, `wires`, and the top `lna` |
| `layout/` | one Magic Tcl script a drawn block, `lna_core.tcl` that assembles the core, and `extract.tcl` for the merged extraction |
| `benches/` | one ngspice deck a bench: `sparam`, `noise`, `p1db`, `supply`, `function`, `stages`, `decoupling`, all sharing `environment.spice` and its `package.spice`, the model's block decks `model_core` and `model_tone`, and `crossings.py`, which writes the crossing configuration |
| `measure/` | measurement code run after the benches: the S-parameter reduction, the noise figure, the compression point and the Touchstone export |
| `model/` | the behavioural model: its block simulations, the lumped coils, the cascade of stages, the model bench and the IIP3 and flatness records |
| `signoff/` | the sign-off configurations, the copied limits and the pending list |
| `tests/` | unit tests of the measurement code and the model, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves and their script, the design review table, the record of design failures, the crossings record and the core's picture with its script |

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
| stages | AC gain from rfin to cs_in, through the cascode and T-coil, and through the follower, at 2.4, 3.1, 4.0 and 4.8 GHz in both modes, and the -1 dB frequency of the output stages from cs_in | output_f1db_ghz |
| model | command `python3 -m model.bench`: the core's pin admittances and noise currents, a stepped tone read at each stage's pins, and the sparam deck, then the fitted model | s21_4g_error_db, and the model's own figures named model_ |

The noise source and load are noiseless, and the noise factor is computed as 1 + v_in^2 / (4 k 290 K 50 ohm) from the input-referred noise. The source's temperature therefore plays no part, and the figure holds the standard definition at every corner.

Besides the locked rows, the configuration holds eight rows of its own. Rollett K must stay above 1 from 0.1 to 15 GHz in both modes with every ground wire at 1.0 nH, twice the package's, and the supply impedance on the core must stay below 6 ohm in the band. The high-gain current after hg has fallen and risen again must lie within 2 % of the first high-gain sample, and the low-power current after the mode edge must lie within 5 % of the same circuit started with hg held low. Together they catch a bias that dies on a mode change. The output stages from cs_in into 50 ohm must hold their gain to within 1 dB of its 3.1 GHz value up to 4.8 GHz in high gain, and S21 at 2.4 GHz must not exceed the lowest S21 in the band in either mode, so that a 2.4 GHz blocker gets no more gain than the signal. The model's S21 at 4 GHz must not lie more than 1 dB below the transistors' either, since the locked row bounds the error from above only. The model's S21 from 1 to 8 GHz must not rise more than 6 dB above the lowest S21 in the band in high gain, so that no peak outside the band takes blockers or package resonances with it.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/startup_pullup.patch` | the start-up pull-up drawn at a default size | row startup_off at every corner |
| `tests/faults/fol_g_jumper.patch` | the met4 jumper between the two fol_g ports of the core left out | LVS in `signoff/lna_core.toml` |
| `tests/faults/tcoil_coupling_sign.patch` | the T-coil's halves coupled with the wrong sign | the model's row model_s21_peak at every corner |
| `tests/faults/follower_ground_join.patch` | the follower's ground joined to the input stage's inside the core, in the layout and the schematic alike, with the follower's own pin left off | row k_min at every corner |

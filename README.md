# klarwideband

klarwideband is a low-noise amplifier macro for the 3.1 to 4.8 GHz band of an ultra-wideband receiver, on SKY130. A common-gate input stage with a dual-resonance drain load matches the 50 ohm input across the band, a cascode stage with an asymmetric T-coil load gives the gain, and a source follower drives the 50 ohm output. A self-biased beta multiplier feeds a mirror bank that the pin `hg` switches between a high-gain and a low-power bias.

```
                 cg_supply (RC from vdd)                      vdd -- R_D ext (shorted in HG)
                     |                                                |
                    L_D1                                             R_D
                     |                                                |
 rfin --+-- M1 ------+-- cg_d -- L_G -- cs_in -- C_C --+-- M2, M3 --+ cs_d    td_r
        |  (CG)      |                                 |            |  |       |
       L_S          C_D1                            R_BIAS          |  +- L_A -+
        |                                                           |  |  (k)  C_B
       vss                                                          |  +- L_B -+
                                                                    |          |
                                                                    |        fol_g -- C_F -- R_G -- M4 -- C_OUT -- rfout
                                                                    |                              |
                                                                    |                             M5 (sink)
 bias_ref (weak-inversion beta multiplier, start-up) -- iref --> mirror_bank <-- hg
     levels: vbn_cg (M1), vbn_cs (M2), vb_cas (M3), vb_fol (M4 gate), vbn_fol (M5), hg_n (R_D switch)
```

The coils are lumped models with a Q of 10 at 4 GHz and lie outside the core. Their values and the sense of the T-coil's coupling are given beside each element in `spice/coils.spice`.

## Pins

| Pin | Kind | Description |
|---|---|---|
| rfin | RF input | 50 ohm, near 0 V DC through L_S, so the driver must be AC-coupled |
| rfout | RF output | 50 ohm, AC-coupled inside |
| hg | digital input | vdd for high gain, 0 for low power, CMOS level, static |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

Every figure below is from the schematic (transistors with estimated wire loads and lumped coils), made by `signoff run signoff/klarwideband.toml` on 2026-12-23. The core is not drawn yet, so no figure comes from an extracted layout. Corners: tt is 1.8 V and 27 C; ss_hot is 1.62 V, 85 C with resistors and capacitors high; ss_cold is 1.62 V, -40 C, high; ff_cold is 1.98 V, -40 C, low.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 min, 3.1 to 4.8 GHz, high gain (dB) | at least 10 | 19.31 | 17.15 | 18.13 | 21.67 |
| S21 min, low power (dB) | at least 6 | 8.85 | 6.68 | 6.60 | 11.49 |
| S11 max, high gain (dB) | at most -7 | -9.85 | -11.90 | -10.86 | -7.70 |
| S11 max, low power (dB) | at most -7 | -19.12 | -16.96 | -18.20 | -13.35 |
| Noise figure max, high gain (dB) | at most 5.0 | 3.36 | 4.36 | 2.95 | 2.41 |
| Rollett K min, 0.1 to 15 GHz, high gain / low power | above 1 | 19.8 / 139 | 43.7 / 272 | 37.1 / 283 | 8.35 / 63.1 |
| abs(delta) max, high gain / low power | below 1 | 0.64 / 0.59 | 0.62 / 0.57 | 0.63 / 0.57 | 0.67 / 0.62 |
| Input 1 dB compression at 4 GHz (dBm) | at least -25 | -21.64 | -20.97 | -23.81 | -23.33 |
| Low-power over high-gain supply current | at most 0.40 | 0.370 | 0.369 | 0.370 | 0.370 |
| High-gain supply current after the ramp (mA) | at least 4 | 14.54 | 14.29 | 10.67 | 14.78 |
| Ring 15 to 20 ns after a kick, worst mode (mV) | at most 1 | 0.151 | 0.157 | 0.168 | 0.133 |
| 4 GHz tone gain in a transient (dB) | at least 10 | 20.03 | 18.01 | 19.43 | 22.36 |

At tt the supply power in high gain is 26.2 mW (limit 32 mW), and the start-up branch carries below 1e-12 % of the reference current 9 us after the ramp at every corner. Across 30 fixed-seed mismatch samples at tt, the high-gain supply current stays within -5.3 % and +7.5 % of its typical value (limit 15 %). The noise figure at tt is 3.36 dB, which meets the 3.5 dB stretch goal. Half the in-band spread of S21 at tt is 2.1 dB, which misses the 1 dB stretch goal.

The figures that are not met yet are listed in `signoff/pending`, which CI prints. The behavioural model and its row model_s21, the drawn core, and two of the planted faults are not built yet, and the project's own row output_bandwidth is missed.

## Set-up and use

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine, two commands do all the set-up and the work:

```
make sim        # installs the Python packages, runs every bench at tt and prints the results table
.ci/run         # installs the Python packages, runs pytest and the whole sign-off
```

`make test` is the test command that `.ci/run` calls. It installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest), runs the unit tests of the measurement code, then runs `signoff run` on each configuration in `signoff/`, and fails unless the verdict is PASS or OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `cg_stage`, `cascode_stage`, `follower`, `mirror_bank`, `decap`, `lna_core`, `bias_ref`, `coils`, `wires`, and the top `lna` |
| `benches/` | one ngspice deck a bench: `sparam`, `noise`, `p1db`, `supply`, `function`, `stages`, all sharing `environment.spice` |
| `model/` | measurement code run after the benches: the S-parameter reduction, the noise figure and the compression point |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `tests/` | unit tests of the measurement code, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the design review table and the record of design failures |

## Testbenches

Every bench feeds vdd through a 1 nH, 0.5 ohm bond model, puts 100 fF of pad capacitance on rfin and rfout, drives `hg` through 1 kohm and uses 50 ohm ports. The parameter `hg` (default 1) selects the mode.

| Bench | What it does | Figures |
|---|---|---|
| sparam | S-parameters from 0.1 to 15 GHz | s21_min_db, s11_max_db, k_min, delta_max, s21_flat_db |
| noise | `.noise` from 3.1 to 4.8 GHz with a noiseless source, and the largest contributors at 4 GHz | nf_max_db |
| p1db | 4 GHz tone from -40 to -8 dBm in 1 dB steps, each a 6 ns transient from the operating point | ip1db_dbm |
| supply | 10 us ramp from 0 V, hg falls at 25 us and rises at 45 us, and the high-gain sample rerun with the mismatch switch off | idd_hg_ma, power_hg_mw, lp_current_ratio, startup_pct, idd_hg_dev_pct, hg_return_pct, lp_hold_pct |
| function | 50 ps kick at rfin and a 50 mV supply step, then a -40 dBm tone at 4 GHz | ring_mv, gain_db |
| stages | AC gain of each stage at 3.1, 4.0 and 4.8 GHz, and the -1 dB frequency of the cascode, T-coil and follower from M2's gate | output_f1db_ghz |

The noise source and load are noiseless, and the noise factor is computed as 1 + v_in^2 / (4 k 290 K 50 ohm) from the input-referred noise. The source's temperature therefore plays no part, and the figure holds the standard definition at every corner.

Besides the locked rows, the configuration holds three rows of its own. The high-gain current after hg has fallen and risen again must lie within 2 % of the first high-gain sample, and the low-power current after the mode edge must lie within 5 % of the same circuit started with hg held low. Together they catch a bias that dies on a mode change. The third row asks the cascode, T-coil and follower to hold their gain within 1 dB up to 4.8 GHz. It is not met yet (3.68 GHz at ss_hot) and stands on the pending list.

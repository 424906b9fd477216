Design failures and checks
==========================

Each entry gives a failure met while the first cut was designed, its cause and its fix. Every figure is from the schematic (transistors with estimated wire loads and lumped coils); no layout exists yet. Figures not marked otherwise come from ``signoff run signoff/klarwideband.toml`` on 2026-12-23. Figures marked as lab runs come from copies of the committed benches run by hand outside CI, often with an ideal bias in place of the mirror bank, and are not reproduced by a make target.

Circuit
-------

Supply loop through L_D1
   The S-parameter bench at ff_cold gave K = -10.4 near 0.7 GHz, with S22 above 0 dB. A lab run with the bond wire shorted gave K above 16, and a lab run with L_D1 fed from a filtered node gave K above 17. Supply ripple at the bond resonance reached M2's gate through L_D1 and L_G, and the follower's current closed the loop through the bond. L_D1 now returns to ``cg_supply``, which is fed from vdd through 67 ohm and held by 7.3 pF.

Supply loop through the follower's drain
   After M2 was doubled, the same bench at ff_cold gave K = -6.4 near 0.6 GHz. The follower's signal current flowed in the bond wire, and the ripple came back to fol_g through R_D. M4's drain is now fed through 25 ohm and held by 11 pF, and K is 8.4 at ff_cold.

Bare decoupling units
   With 16 damped units (8 ohm in all) and 4 bare units, a lab run gave K below 0 near 1 GHz at the cold corners. With every unit damped, the supply was too soft in the band and K fell below 1 near 5 GHz. The bank is now 24 damped units (about 8 ohm in series with 43 pF) and 6 bare units (11 pF).

Follower gate stopper too small
   With a 43 ohm gate stopper, a lab run at ff_cold gave S22 above 0 dB and K = -0.36 near 5.1 GHz. The follower showed a negative output resistance to its inductive gate network. The stopper is now 130 ohm.

Low-power gain at the slow corners
   The first full run gave LP S21 of 5.38 dB at ss_hot. The follower lost 9 to 10 dB at its LP current of 1.45 mA, and the cascode stage gave only 3 to 4 dB. A pfet now shorts an extension of R_D in HG, so R_D is near 100 ohm in HG and 270 ohm in LP, and the follower's LP current went up to 2.4 mA. LP S21 is now 6.68 dB at ss_hot and 6.60 dB at ss_cold, with the LP current at 0.37 of the HG current.

Compression at ss_cold
   When L_G was raised to 13 nH for flatness, IP1dB fell to -27.8 dBm at ss_cold. A lab run that followed the tone through the stages showed the loss at M2: its gate swing reached 0.17 V against an overdrive near 0.10 V at ss_cold, where the reference current is lowest. M2 and M3 are now 160 um at 5 mA, L_G is 9 nH, which lowers the step-up into M2's gate, and the cascode level holds M2's drain near 0.55 V. IP1dB is now -23.8 dBm at ss_cold.

Weak R_D switch
   The first pfet across the R_D extension was 40 um wide. The pfet's high threshold left it near 100 ohm on, so R_D was 130 ohm instead of 65 ohm, and fol_g sat at 0.79 V at ss_hot, with M3 close to triode. The pfet is now 200 um (about 18 ohm on), and fol_g sits at 0.99 V at ss_hot.

T-coil bandwidth
   The stage bench reports the -1 dB frequency of the gain from M2's gate through the cascode, T-coil and follower into 50 ohm. It is 3.79 GHz at tt and 3.68 GHz at ss_hot, below the 4.8 GHz band edge, so the project's own row output_bandwidth stays on the pending list. The T-coil adds about 4.4 dB of gain near the low band edge over plain R_D (lab run with both halves at 0.1 nH), and the in-band flatness comes from the upper pole of the CG load. The fol_g node carries about 250 fF and the tap about 150 fF, against an R_D near 100 ohm. Three attempts were made and recorded, all as lab runs:

   1. A grid of L_A (1.5 to 5 nH), L_B (1 to 5 nH) and k (0.3 to 0.7) with the rest fixed reached 4.17 GHz at best.
   2. A random and local search over L_A, L_B, k, C_B, R_D and the width of M3 reached 6.4 GHz at tt in high gain (L_A 1.46 nH, L_B 0.29 nH, k 0.4, C_B near 0.15 pF, R_D near 80 ohm, M3 at 80 um). With the CG load unchanged, the in-band spread of S21 grew to 6 dB, and LP S21 fell to 5.6 dB at ss_cold.
   3. A joint search of the CG load and the T-coil, holding margins on S21 in both modes, S11, compression and K, ended with LP S21 at 6.3 dB, S11 at -8.0 dB at ff_cold and the -1 dB frequency at 4.3 GHz, worse than the committed circuit on the binding rows.

   The switched R_D sets a T-coil termination that differs by nearly three between the modes, so a T-coil tuned for high gain loses bandwidth and gain in low power. The next step is to lower the fol_g capacitance (a smaller follower device) before retuning.

Benches
-------

Floating output in the supply bench
   The supply bench left rfout without a DC path, so the operating point at the start of each transient fell back to ngspice's transient method, and signoff noted it. The bench now loads rfout with 50 ohm, as every other bench does.

Operating point of a PWL supply
   The first low-power reference came from ``op`` on a supply whose PWL starts at 0 V, and it read 0 mA. The LP reference is now the same circuit ramped with hg held low and sampled at 19 to 20 us.

Verdict line read too strictly
   The first clean-clone run of ``.ci/run`` failed although the sign-off ended OPEN, because ``make signoff`` compared the whole last line with ``SIGNOFF OPEN``, and the line goes on with a summary. The Makefile now matches the verdict at the start of the line.

No pi in hsa mode
   ngspice in the kit's compatibility mode has no ``pi`` in expressions, so the coil model writes 2 pi 4 GHz as 2.51327e10.

Compression step length
   ``make p1db-steps`` reruns the compression bench at tt with every step twice as long (12 ns, tone measured from 10 to 12 ns). On 2026-12-23 it gave -21.643 dBm for 6 ns steps and -21.450 dBm for 12 ns steps, a move of 0.19 dB, just inside the 0.2 dB bound.

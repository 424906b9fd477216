Design failures and checks
==========================

Each entry gives a failure met while the design was made, its cause and its fix. The sections Circuit and Benches cover the first cut, whose figures are from the schematic (transistors with estimated wire loads and lumped coils) and come from ``signoff run signoff/klarwideband.toml`` on 2026-12-23 unless marked otherwise. The sections Flat response and Drawn core cover the second step, in which the response was made flat and the core was drawn, and say for each figure whether it comes from the schematic or the extracted core. The section Package grounds covers the third, in which every ground pin got its bond wires and the core was redrawn around three grounds. The section Coils as SKY130 builds them covers the fourth, in which every coil became its spiral's pi model and the network was redesigned around it. Its lab runs marked as network runs solve the core's measured pin admittances and noise (the model bench's block simulations of the extracted core, with C_D1 taken out) together with the coils' pi models and the routes in Python, outside CI; they read S21 about 0.5 dB below the sparam bench in the band. Lab runs there that name the split extraction used Magic's extraction of the core as first drawn (one ground), with its ground divided by net among the three grounds. Figures marked as lab runs come from copies of the committed netlists and benches run by hand outside CI, and are not reproduced by a make target.

Circuit
-------

Supply loop through L_D1
   The S-parameter bench at ff_cold gave K = -10.4 near 0.7 GHz, with S22 above 0 dB. A lab run with the bond wire shorted gave K above 16, and a lab run with L_D1 fed from a filtered node gave K above 17. Supply ripple at the bond resonance reached M2's gate through L_D1 and L_G, and the follower's current closed the loop through the bond. L_D1 now returns to ``cg_supply``, which is fed from vdd through 34 ohm and held by 7.3 pF.

Supply loop through the follower's drain
   After M2 was doubled, the same bench at ff_cold gave K = -6.4 near 0.6 GHz. The follower's signal current flowed in the bond wire, and the ripple came back to fol_g through R_D. M4's drain is now fed through 13 ohm and held by 11 pF, and K is 8.4 at ff_cold.

Bare decoupling units
   With 16 damped units (6 ohm in all) and 4 bare units, a lab run gave K below 0 near 1 GHz at the cold corners. With every unit damped, the supply was too soft in the band and K fell below 1 near 5 GHz. The bank is now 24 damped units (about 4 ohm in series with 43 pF) and 6 bare units (11 pF).

Follower gate stopper too small
   With a 43 ohm gate stopper, a lab run at ff_cold gave S22 above 0 dB and K = -0.36 near 5.1 GHz. The follower showed a negative output resistance to its inductive gate network. The stopper is now 130 ohm.

Low-power gain at the slow corners
   The first full run gave LP S21 of 5.38 dB at ss_hot. The follower lost 9 to 10 dB at its LP current of 1.45 mA, and the cascode stage gave only 3 to 4 dB. A pfet now shorts an extension of R_D in HG, so R_D is near 100 ohm in HG and 270 ohm in LP, and the follower's LP current went up to 2.4 mA. LP S21 is now 6.68 dB at ss_hot and 6.60 dB at ss_cold, with the LP current at 0.37 of the HG current.

Compression at ss_cold
   When L_G was raised to 13 nH for flatness, IP1dB fell to -27.8 dBm at ss_cold. A lab run that followed the tone through the stages showed the loss at M2: its gate swing reached 0.17 V against an overdrive near 0.10 V at ss_cold, where the reference current is lowest. M2 and M3 are now 160 um at 5 mA, L_G is 9 nH, which lowers the step-up into M2's gate, and the cascode level holds M2's drain near 0.55 V. IP1dB is now -23.8 dBm at ss_cold.

Weak R_D switch
   The first pfet across the R_D extension was 40 um wide. The pfet's high threshold left it near 100 ohm on, so R_D was 130 ohm instead of 65 ohm, and fol_g sat at 0.79 V at ss_hot, with M3 close to triode. The pfet became 200 um (about 18 ohm on), and fol_g sat at 0.99 V at ss_hot. The switch and the extension were later removed (Flat response, Low-power R_D extension against the T-coil).

T-coil bandwidth
   The stage bench reports the -1 dB frequency of the gain from M2's gate through the cascode, T-coil and follower into 50 ohm. It is 3.79 GHz at tt and 3.68 GHz at ss_hot, below the 4.8 GHz band edge, so the project's own row output_bandwidth stays on the pending list. The T-coil adds about 4.4 dB of gain near the low band edge over plain R_D (lab run with both halves at 0.1 nH), and the in-band flatness comes from the upper pole of the CG load. The fol_g node carries about 250 fF and the tap about 150 fF, against an R_D near 100 ohm. Three attempts were made and recorded, all as lab runs:

   1. A grid of L_A (1.5 to 5 nH), L_B (1 to 5 nH) and k (0.3 to 0.7) with the rest fixed reached 4.17 GHz at best.
   2. A random and local search over L_A, L_B, k, C_B, R_D and the width of M3 reached 6.4 GHz at tt in high gain (L_A 1.46 nH, L_B 0.29 nH, k 0.4, C_B near 0.15 pF, R_D near 80 ohm, M3 at 80 um). With the CG load unchanged, the in-band spread of S21 grew to 6 dB, and LP S21 fell to 5.6 dB at ss_cold.
   3. A joint search of the CG load and the T-coil, holding margins on S21 in both modes, S11, compression and K, ended with LP S21 at 6.3 dB, S11 at -8.0 dB at ff_cold and the -1 dB frequency at 4.3 GHz, worse than the committed circuit on the binding rows.

   The switched R_D sets a T-coil termination that differs by nearly three between the modes, so a T-coil tuned for high gain loses bandwidth and gain in low power. The entry Slow output path below gives the fix.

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
   ``make p1db-steps`` reruns the compression bench at tt with every step twice as long (12 ns, tone measured from 10 to 12 ns). On the first cut's schematic it gave -21.643 dBm for 6 ns steps and -21.450 dBm for 12 ns steps, a move of 0.19 dB. On 2026-12-23 it was run again on the drawn core's merged extraction and gave -20.629 dBm and -20.545 dBm, a move of 0.08 dB, inside the 0.2 dB bound.

Flat response
-------------

Split fingers at the slow corners
   Written as single fingers (``w=2 m=N mult=N``), as the extraction draws them, the first cut's LP S21 fell from 6.60 to 6.23 dB at ss_cold and from 6.68 to 6.48 dB at ss_hot (``signoff sim`` at each corner). The kit's corner shift of the threshold grows as the finger width falls, so the 2 um fingers are slower than a 160 um device at ss. Every transistor is now written in this form, and the response below was designed in it.

Slow output path
   With the 320 um follower the fol_g node carried about 250 fF, and the gain from cs_in through the cascode, T-coil and follower fell 1 dB by 3.8 GHz at tt. A lab run with 60 fingers (120 um) in place of 160 raised that gain by 4.5 dB at 4 GHz and moved its droop above the band, because the follower's input capacitance fell. M4 is now 60 fingers at 8 mA, with a 100 ohm gate stopper, and row output_bandwidth is met at every corner.

Low-power R_D extension against the T-coil
   Once the follower was narrowed, the switched extension of R_D (100 to 270 ohm) lowered the low-power gain at 4.8 GHz instead of raising it, because it detuned the T-coil, and it kept the low-power gain high at 2.4 GHz. A lab run with the extension shorted gave 1.2 dB more in-band LP S21 and 3 dB less S21 at 2.4 GHz at ss. The extension, its 100-finger pfet and the hg_n port of the cascode stage were removed, so R_D is the same in both modes.

Resonant gain outside the band
   After the two changes above, a lab run of the schematic gave 20.6 to 27.0 dB in band in high gain at ss_hot, highest near 4.7 GHz, with S21 at 2.4 GHz 5.7 dB above the in-band minimum. Lowering R_D raised the peaks further, because R_D damps the T-coil. The T-coil is now a damped band-pass centred in the valley between the CG load's two poles (L_A 2.25 nH, L_B 1.72 nH, k 0.40, R_D 64 ohm), the poles sit just outside the band (about 2.85 and 5.4 GHz at tt on the extracted core, lab run of the sparam deck), and M2 runs at 3.3 mA in 31 fingers. Row s21_2g4 is met at every corner and crossing.

Noise figure against match
   In a common-gate input the noise figure falls as gm1 rises, while S11 rises once 1/gm1 drops well below 50 ohm. gm1 is highest at ff_cold and lowest at ss_hot, so the two rows meet at the M1 current. Lab runs of the schematic with the extracted capacitance of each RF node added gave NF 4.86, 4.78 and 4.70 dB at ss_hot against S11 of -7.99, -7.75 and -7.53 dB at ff_cold for 1.6, 1.7 and 1.8 mA of set current. A series resistor at M1's source, tried to raise the input resistance, cost more noise than the extra current saved. M1 is 94 fingers at 13 mirror units in high gain (2.1 mA measured at tt), with L_S at 8.54 nH and the replica's source resistor at 47 times L_S's loss.

Compression at the fast, cold, high-resistance crossing
   On the extracted core with the follower at 7.3 mA, IP1dB was -24.39 dBm at ff, 1.98 V, -40 C, res and cap high (lab run). More sink current (80 units, 8.0 mA set) and a higher follower level (62 kohm) raised it to -23.73 dBm there (``make crossings``) and to -22.81 dBm at ss_cold, because the output swing of the follower sets the compression point.

Drawn core
----------

Resistors at l = 0.5 um
   The decap, the CG supply filter and the follower's drain filter failed Magic's rule P+ poly.1a on every resistor (35 in the core). The generator draws a body 0.16 um shorter than l, and 0.34 um is below the 0.35 um minimum. These resistors are now l = 0.51 um.

C_F wider than a generator unit
   C_F was written as one 22 by 44 um MIM, beyond the generator's 30 um limit. It is now two 22 by 22 um units in parallel.

Drain filter row over the gate stopper
   After M4 shrank to 60 fingers, the follower's drain-filter row, centred on M4, ran over the gate stopper and the fg wire, so DRC failed on contacts and LVS joined the filter to fg. The row now starts past the gate stopper, and a met3 bar joins the bottom ends of all eight resistors to M4's drain straps.

Extraction against the schematic
   The first extraction of the drawn core lost 3 to 5 dB against the schematic it was drawn from (LP S21 9.7 dB on the schematic and 4.0 dB extracted at ss_hot, lab run) and raised NF at ss_hot from 4.5 to 5.3 dB. Removing one group of extracted capacitors at a time in a lab copy showed no single cause: every RF node had gained 10 to 50 fF, which lowered each resonator's impedance and moved the CG load's poles down. The largest single lever was C_C's bottom plate on M2's gate, so C_C is now one 1 pF unit. The sizes were then set again on the schematic with the extracted capacitance of each RF node added, the core was drawn again, and the coils were set last on the extracted core.

Extracted core too slow for CI
   The core as Magic extracts it has about 760 single fingers, and the compression bench on it had not finished after 10 minutes at tt (lab run). ``layout/extract.tcl`` now extracts the same layout with parallel fingers of equal size merged, and gives each merged device ``mult`` equal to its finger count, so that mismatch sees the area of all the fingers. Every bench of ``signoff/klarwideband.toml`` runs on that netlist. ``signoff/lna_core.toml`` simulates Magic's own extraction of every finger in its function row, so both netlists are simulated in CI.

Start-up fault after the rewrite
   The planted start-up fault's patch no longer applied once the start-up sense device was written as single fingers, because the patch's context line had changed, and the faults check failed with a patch error. The patch now carries the current context.

Ring figure read as a missing unit prefix
   On the narrower follower the function bench gave a ring of 0.026 mV, and the sign-off took so small a figure against a 1 mV limit as a missing unit prefix and did not judge it. The bench now lists ``ring_mv`` under ``as_printed``, since the figure is printed in mV.

Resistor values in the comments
   The first cut's comments gave about 200 ohm for a 5.73 um wide res_high_po of l = 0.5 um, and the sums built on it (67 ohm for the CG supply filter, 25 ohm for the follower's drain filter, 8 ohm for the decoupling). An operating point of one such resistor in ngspice at tt gives 102 ohm, so the comments and the entries above now give 34, 13 and 4 ohm. The circuit was not changed by this.

Behavioural model
-----------------

L_G placed in two stages
   The first model gave 26.3 dB of S21 at 4 GHz against the transistors' 19.85 dB at tt, and its common-gate stage had 21.3 dB of voltage gain against 18.2 dB read from the stepped tone at the same pins. L_G had been placed twice: in series from cg_d to cs_in in the first stage, and again from cs_in to ground in the second, whose nodes hold cs_in but not cg_d. A coil now goes only into the stage that holds both of its ends, and the model's S21 at 4 GHz lies within 0.33 dB of the transistors' at every corner (``make signoff``, 2026-12-23).

Eight-port sp analysis too slow
   One ``sp`` analysis with a port on each of the core's eight pins took 13 s at tt on the merged extraction. Eight ``ac`` sweeps in one run, each driving one pin through ``alter`` of its source's AC magnitude, give the same admittance matrix in 0.4 s, so the model's core deck uses them.

Fault on the model
   The model follows the circuit, so a circuit slip moves the model's S21 and the transistors' alike, and the locked row on their difference cannot catch it. With the T-coil's coupling of the wrong sign, the difference stayed within 0.23 dB at every corner (lab run of the model bench on a patched copy), while the model's S21 rose 7.4 to 9.2 dB above its in-band minimum outside the band, against 3.4 to 4.7 dB in the design. The planted fault therefore fails the project's row model_s21_peak on the model's wideband sweep.

Package grounds
---------------

One bond wire on each of three grounds
   With the ground split into the input stage's, the middle's and the follower's pins, each on one 0.5 nH wire, the sparam bench on the schematic gave K = -1.10 near 6.4 GHz at tt and a 45 dB peak in S21 there (``signoff sim ... sparam --schematic``). Each bond alone was stable, and each pair of bonds was not (lab runs). An AC run at 4 GHz showed where the output current returned: of 150 mA per volt of source, 94 mA came back through the follower's own wire, 45 mA through the middle's and 22 mA through the input stage's, whose wire carries the input current too (lab run). The follower's drain filter (13 ohm to vdd) and the decoupling to the middle ground joined the three grounds at RF, so the output current bounced the input stage's and the cascode's grounds. The three attempts below were recorded toward K above 1 with every wire at 1.0 nH.

   1. Larger isolation resistors: R_S as three units in series (300 ohm) and R_FD as three units in parallel (35 ohm) gave K = 1.90 at tt and 0.35 at ff_cold with one 0.5 nH wire a pin (lab run on the split extraction). An ideal 100 ohm in place of R_FD gave 4.37 at ff_cold and 2.20 with four 1.0 nH wires, but at the follower's 8 mA a resistor of that size drops 0.8 V and puts M4 in triode.
   2. Other returns: the cascode on the input stage's ground behind its own supply filter gave S11 above 0 dB and K = -1.75, the decoupling on the follower's ground gave K = -0.66, and the input stage and the middle on one ground gave K = -1.0 (lab runs of the schematic at tt).
   3. A supply choke: M4's drain is fed from vdd through a coil outside the core, L_FD, and held to the follower's ground by C_FD alone, so that the output current has no path to vdd at RF. With L_FD at 3, 5 and 8 nH and R_S at 300 ohm, K at ff_cold with two 1.0 nH wires a pin was -0.19, 0.76 and 1.95 (lab runs on the split extraction). With 8 nH, two wires on the input stage's and the follower's pins and one on the middle's, K is above 7 at every corner and crossing in both modes, and above 2.1 with every wire at 1.0 nH (``signoff run`` and ``make crossings`` on the redrawn core). With R_S back at 34 ohm, K at 1.0 nH fell to 0.69 (lab run), so both changes stay.

Input stage current behind R_S
   The 300 ohm of R_S lowered M1's drain by 0.6 V, and M1's current fell from 2.09 to 1.80 mA at tt, because the short channel makes it follow its drain voltage while the replica stays diode-connected. The noise figure at ss_hot rose from 4.65 to 4.89 dB (``signoff sim ... noise`` on the redrawn core). A lab run with R_S in parallel gave 4.65 dB again. M1's mirror leg went from 8 plus 5 to 9 plus 7 PMOS units, which gives 4.65 dB at ss_hot and 3.44 dB at tt.

Follower's ground pin joined inside the core
   A first assembly of the redrawn core joined the two fol_g ports on metal4 across rfout's metal4 riser, and LVS found rfout and fol_g shorted. Every pin that a single stage owns now lifts to metal5 right above its stage, below the metal4 band in which fol_g is joined.

Model noise with the package's resistors
   With the bond wires' and ground paths' resistors in the model's core deck, the model's noise figure rose to 7.3 dB at 3.1 GHz at ff_cold against 2.39 dB from the noise bench. The noise of a shared ground resistor reaches the pins of every stage at once, and the model takes the stages' noise as independent. These resistors are noiseless in the model's deck, and they add at most 0.007 dB to the noise bench's figure (lab runs with and without their noise). The model still lies 0.75 dB above the noise bench at 3.1 GHz at ff_cold, near the input stage's lower pole, and within 0.06 dB across the band at the other corners (``make signoff``, 2026-12-23). The stages' own noise is also correlated through the shared bond wires there, which a cascade of independent two-ports cannot hold.

Metal under and beside the MIMs
   The first redrawn blocks failed the kit's capm.10 (poly, local interconnect and metal1 across a capacitor's edge) and capm.11 (other metal3 within 1.34 um of a capacitor). Every block now keeps its wiring clear of the capacitors by that distance.

Stale GDS in a block check
   A block script that had lost its final write left the previous GDS in place, and the block's DRC and LVS passed on a drawing that the script no longer made. Every block script ends by writing its views, and ``make layout`` starts from an empty folder and fails when a script writes no view.

Resistor implant lost
   Setting Magic's full DRC style in a block script before it wrote the GDS left the resistors without their implant layer, and LVS read them as generic poly resistors. The scripts keep the default style when they write.

Coils as SKY130 builds them
---------------------------

The signed-off network with honest coils
   With each coil of the signed-off values drawn as a met5 spiral (L_S 6 turns, L_D1 5, L_G 7, the T-coil 4 with its tap after 2) and modelled from its geometry, S21 at tt fell to 4.59 dB in high gain and -1.85 dB in low power, and NF rose to 8.71 dB (network run). At ss_hot the figures were 1.22 dB, -5.35 dB and 11.35 dB. The 11 nH L_G carried 286 fF and resonated at 5.9 GHz, so the series branch into M2's gate no longer stepped its voltage up. The network was redesigned from the coils' geometry, by a search over turns, width, spacing and outer size of the four signal coils against every row at the four corners in both modes (network runs).

Drain capacitor C_D1
   With the coils' own capacitance at cg_d (L_D1's and L_G's terminals and routes, 120 to 180 fF), the 0.14 pF MIM C_D1 only lowered the load's impedance. Searches with C_D1 in place and with it taken out gave S21 in low power at ss_hot of 5.00 and 6.08 dB, with every other row alike (network runs). C_D1 is gone from the schematic, and its slot in the input stage's drawing is left empty, so that the row and the risers keep their places.

Resonance of L_G above the band
   The first networks from the search had L_G near 0.7 nH, and the sparam bench gave K = 0.12 at ff_cold near 14.8 GHz with S11 at -1.3 dB there. L_G with its routes (about 0.15 nH) resonated with cs_in's capacitance in the top of the sweep, where the cascode's input shows a negative resistance. With L_G at 0.46, 0.68, 1.36, 2.05 and 3.22 nH, K at ff_cold was 1.12, 0.12, -0.99, -0.82 and 2.72, and S21 in low power at ss_hot 6.66, 6.44, 5.61, 4.86 and 4.41 dB (``signoff sim ... sparam``). L_G is 0.46 nH, whose resonance lies above 15 GHz, and K is above 1.16 at every corner.

Noise figure at ss_hot
   With the coils as they are built, NF at ss_hot is 6.95 dB against the limit of 5.0, and 5.22 dB at tt. The noise bench at 4 GHz gives M1 54 % of the output noise, L_D1's series and substrate loss 17 %, M2 11 % and L_S 4 %. The coils' capacitance takes the gain from rfin to M2's gate at 4 GHz from 16.8 to 14.5 dB, so M2 and the load count more. Three attempts were recorded (network runs, ss_hot):

   1. A search of the four coils' geometry with C_D1 in place and NF weighted first: 6.63 dB, with S21 in low power 3.50 dB.
   2. The same with C_D1 taken out: 6.35 dB, with S21 in low power 3.75 dB.
   3. The same with the floorplan's routes and NF weighted equally with the gain rows: 6.08 dB, with S21 in low power 5.29 dB and the out-of-band peak 7.1 dB above the band at ss_cold.

   No network held S21 in low power at 6 dB and NF at 5 dB together. The design keeps the gain rows, which come first, and the row stays pending. With the substrate under the coils taken as a grounded shield (no substrate loss), the third attempt read 6.03 dB, so a patterned ground shield would pay about 0.3 dB. The rest needs more gain before M2 at ss_hot, which is current in M1 and M2 or a smaller capacitance at cs_in.

Compression at the cold corners
   IP1dB at 4 GHz is -25.73 dBm at ff_cold and -25.36 dBm at ss_cold against the limit of -25 (``signoff sim ... p1db``). The cold corners' S21 at 4 GHz is 4 to 5 dB above ss_hot's, which S21 in low power at ss_hot needs. Three attempts were recorded:

   1. The first network that met every S-parameter row (T-coil k 0.30): -26.09 dBm at ff_cold and -25.58 dBm at ss_cold (``signoff sim ... p1db``).
   2. The T-coil's spacing cut to 1.8 um for k 0.33: -25.73 and -25.36 dBm.
   3. A search of the four coils with the 4 GHz gain at ss_cold and ff_cold held 1.2 dB lower and the low-power row kept: no network met both, the best giving S21 in low power 5.77 dB at ss_hot with the gains 0.5 dB lower (network runs). A flatter network with L_G and L_D1 as tanks (8.0 and 10.9 nH) cut the 4 GHz gain at ff_cold and ss_cold by 3.3 and 4.0 dB (network run), but gave S21 in low power 5.88 dB at ss_hot and S21 at 2.4 GHz 0.69 dB above the band (``signoff sim ... sparam``).

   The row stays pending. A bias whose gm holds over temperature narrows the spread between the corners and is what pays here.

Output stages' bandwidth
   The project's row output_bandwidth reads 4.15 GHz at ss_hot against 4.8 GHz. With the coils' capacitance at cs_d and fol_g, the search found its flattest S21 with the output stages falling from about 4.2 GHz and the input stage's load rising toward 4.8 GHz to meet them. Three attempts were recorded: the first S-parameter design, 4.40 GHz (network run); a search with the row as a target, 4.70 GHz with S21 in low power 5.98 dB at ss_hot (network run); the tanks of the flatter network above, 5.15 GHz (network run) with the low-power and 2.4 GHz rows missed (``signoff sim ... sparam``). The row stays pending.

Gain peak at the cold corners
   The project's row model_s21_peak reads 6.14 dB at ss_cold against 6.0 (``signoff run``): the model's highest S21 from 1 to 8 GHz lies in the band at 3.8 GHz, so the figure is the in-band spread at the cold corners, which follows from the gain that the low-power row at ss_hot needs. Three attempts were recorded: the design, 5.42 dB at ss_cold in the network run that reads 0.7 dB below the model there; the T-coil at 2.2 um spacing (k 0.30, 0.28 with its tap route, below the specification's range), 5.12 dB (network run); the flatter network with L_G and L_D1 as tanks, 1.7 dB (network run), which missed the low-power and 2.4 GHz rows. The row stays pending.

Small windings' inductance
   The current-sheet expression and the segments' partial inductances agree within 2.5 to 3.3 % for L_S, L_D1, L_FD and the T-coil's whole and outer half, and the mutual inductance within 0.6 %. They part by 6.5 % on L_G (two turns, 0.46 nH) and by 7.2 % on the T-coil's inner half L_B (one turn, 0.15 nH), where the expression's fit to few turns is weakest. Both stay listed misses of the coil tests and in ``signoff/pending``. The benches use the current-sheet value, which is the higher of the two.

Model with the coils' ground returns
   With the coils' substrate and route capacitance returning to the stage grounds, the model's S21 at 4 GHz fell 1.30 dB below the circuit's at tt, because the model held the grounds ideal while the circuit reaches them through the bond wires. The model bench now measures vss_in, vss and vss_out as pins of the core, stamps the package's bonds from ``benches/package.spice``, and returns each coil's shunts to its stage's ground. The cascade of three stages still dropped the core's entries between stages (through vdd and the bonds), 0.3 to 0.9 dB from 1 to 8 GHz, so the model's small-signal figures come from the whole network in one piece, and the stages keep the gains and curves of the compression model.

Fault on the T-coil
   The planted fault that coupled the T-coil's halves with the wrong sign patched the old coil netlist, and the model now takes its coils from the coil table, so a patch to the netlist alone would only make the model refuse stale netlists. The T-coil's sense is set by the drawn spiral, so the slip that a designer can make is in the connections: ``tests/faults/tcoil_ends_swapped.patch`` swaps the T-coil's outer and inner ends in ``model/coilnet.py`` and in the route netlist it writes. S21 then fell by about 10 dB at every corner in both modes, to 0.49, -3.80, -1.88 and 5.35 dB in low power at tt, ss_hot, ss_cold and ff_cold (lab run of the sparam bench on a patched copy), and the faults check of the sign-off run finds row s21_lp missed at every corner. The model's figures move with it, since the model follows the same connections.

Low-power compression fit at ff_cold
   ``make flatness`` stopped at ff_cold in low power: the model's compression fit found only 4 tone steps within 3 dB of compression, where it needs 5. With the coils as built, the low-power compression point at ff_cold is near -34 dBm, below the tone deck's first step at -40 dBm plus a few steps. The tone deck now starts at -48 dBm, and the fit holds at every corner in both modes (``make flatness``, 2026-12-23).

Records stopped by a missed row
   ``make iip3`` stopped before writing its record, because ``signoff sim`` ends non-zero when a row is missed (model_s21_peak at ss_cold), and the target took that for a failed simulation. The record targets (``iip3``, ``flatness``, ``budget``, ``touchstone``) now stop only when the run ends non-zero without a missed row in its log, and still stop on any error line.

Pin check against the ground fault
   The check that holds the floorplan's pin points to the drawn core first took every pin, vss_out included, and the build of the planted fault that leaves the follower's ground pin off the core failed on it, which the sign-off counts as no catch. The check now takes only the pins that the routes start from, and the fault's build passes again (faults check of ``.ci/run`` on a clean clone).

Flatness
   Half the in-band spread of S21 at tt is 2.64 dB in high gain, against the stretch goal of 1 dB. The searches reached 0.9 to 1.0 dB at tt (network runs) only with L_G and L_D1 as tanks of 8 and 11 to 12 nH, whose networks missed S21 in low power at ss_hot. A flat response with the gain rows held needs the gain spread between the corners to narrow first, so the stretch goal waits for a bias whose gm holds over the range.

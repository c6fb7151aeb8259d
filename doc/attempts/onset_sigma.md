# Onset sigma at ss_cold: attempts

The locked row onset_sigma asks for an onset sigma of at most 2 uA over 40 mismatch samples at ss_cold (slow, 1.08 V, -40 C). The onset is the sensed current at the first full cycle of ring_clk on the onset bench. Every figure below is from `signoff sim signoff/hardfaultsense.toml onset`, on the extracted core unless the schematic is named, run outside CI. A ring experiment is a transient of hfs_bias, hfs_ctrl and hfs_squarer from their schematics with the ring's netlist, a constant copy stepped in at 3.5 us and trim code 8, read from 7 or 9 us on.

## Starting point: five equal bleeders

| Run | Onset at ss_cold (uA) |
|---|---|
| extracted core, nominal | 26.36 |
| schematic, nominal, starve devices of two fingers | 17.6 |
| extracted core, 40 samples (make mc) | 19.4 to 33.2, sigma 3.57 |

## Attempt 1: find why the extraction differs

Ring experiments at 2.1 uA of copy, ss_cold: the schematic ring runs at full swing, the extracted ring makes a limit cycle from 0.19 to 0.54 V at out1 and ring_clk stays low. Without the extraction's wire capacitors, with the kit's pre-layout junction estimate, or with both, the extracted ring rests at 0.47 V. The schematic with its bleeders split into halves runs; with its starve devices split into the drawn 8.5 um halves it rests at 0.47 V, like the extraction. Each of these changes to the extracted ring alone made it run at full swing: stage NMOS 1 to 2 um, stage PMOS 2 to 1 um, stage PMOS 2 to 4 um, timing caps 2 to 3 um square. Over 29 samples at ss_cold the schematic with the drawn halves read 21.7 to 38.5 uA. Finding: five equal stages rise in common mode to a balanced state and the oscillation grows slowly out of it; the onset reading then rests on small capacitance ratios and on which stage the mismatch makes weakest. Result: cause found, sigma not yet fixed.

## Attempt 2: one stronger bleeder, on stage 5

Stages 1 to 4 at 4 um of bleeder, stage 5 and the diode at 5 um, drawn as halves. Below the onset stage 5 holds tap low and the other stages rest at logic levels; a 10% step (4.5 um) was not enough to break the balanced state. Over 36 samples at ss_cold (schematic with the drawn halves) the onset read 14.37 to 20.20 uA, mean 17.36 uA, sigma 1.31 uA. On the extracted core the onset bench needed 100 to 200 s a run, because at tt the ring already ran from about 16.5 uA with tap, the strongest stage's node, swinging from 0 to 0.5 V, under the squarer's 0.50 to 0.56 V trip, so the reading (20.46 uA at tt, 24.51 uA at ff_hot) was set by the squarer and not by the bleeder. Result: sigma met, onset still set by the squarer, bench far over its CI time.

## Attempt 3: the strong bleeder on stage 4, tap after it

With stage 4 strongest, tap swings from 0.04 to 0.95 V at 1.75 uA of copy at tt and the squarer counts from the first cycle. But the four equal weak stages rose together at 0.8 of the onset and made one full ring_clk cycle there: the bench read 12.96 uA at tt and 11.45 uA at ss_cold. Result: failed.

## Attempt 4: graded bleeders

Stage 4 at 5 um, 1:1 with the diode; stage 5 (tap) at 3 um, stage 2 at 3.5 um, stages 1 and 3 at 4 um. As the copy rises, tap rises alone at 0.6 of the onset and holds out1 low, out2 rises at 0.7 and holds out3 low, and out4 holds tap high until the copy passes stage 4's bleeder. With iref back at 2 uA the nominal onset read 19.92 uA at tt, 17.75 at ss_cold, 17.66 at ss_hot, 23.18 at ff_cold and 23.76 at ff_hot, and a run took 16 to 25 s. The onset bench now waits for an edge of ring_clk rather than a swing of tap (design notes, onset bench step limit). Over 40 samples (make mc) the sigma read 1.45 (tt), 1.53 (ss_cold), 1.08 (ss_hot), 1.97 (ff_cold) and 1.46 uA (ff_hot), and mean minus and plus 3 sigma spanned 13.30 to 29.24 uA. But CI at commit 771cac3 failed static_8u at ss_hot: the copy still settling at the release passed 0.6 of the onset with 8 uA sensed and lifted tap once.

## Attempt 5: graded bleeders at 0.7, 0.8 and 0.9

Stage 5 at 3.5 um, stage 2 at 4 um, stages 1 and 3 at 4.5 um, stage 4 and the diode at 5 um. Tap peaks at 0.17 V after the release at ss_hot with 8 uA sensed, and the nominal onset reads 19.87 uA at tt, 17.70 at ss_cold, 17.61 at ss_hot, 23.11 at ff_cold and 23.64 at ff_hot. The 40-sample result at every corner is in the design review, table of the first landing, item 1.

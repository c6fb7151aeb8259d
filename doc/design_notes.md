# Design notes

Each note is a design failure met while building the first cut, with its cause and fix. Figures are from the schematic, in the run named beside them.

## Sense OTA input pair in triode

Driven straight from vdd_dom and sd, the strong-inversion NMOS input pair sat with its gates at the top rail. The long NMOS threshold is lower than the PMOS one, so the PMOS load and the cascode left the pair and its output device in triode, and the OTA gain at tt was about 1.7. Matched NMOS source followers now feed both inputs (xmf1, xmf2 in hfs_sense), the fallback that the architecture gives for this case. Their mismatch adds to the onset budget.

The loop bench then showed the output-side input device only 1 mV inside saturation at 100 uA sensed (tt). The followers went from W/L 1 to W/L 1/4, which drops about 0.1 V more and gives the pair that margin back, at the cost of the same 0.1 V in the tail device (operating-point sweep of the sense stage at tt, schematic).

## Sense loop relaxation

Without compensation, the sense loop went into a large-signal relaxation oscillation. A 1 pF cap_cmim from gc to vdd (xcc) now sets the dominant pole at gc, well below the mirror and level-shifter poles.

## OTA headroom at ss_hot

With the followers at W/L 1/4, the loop bench put the OTA tail 37 mV out of saturation at ss_hot and 100 uA sensed, where vdd_dom is down to 0.96 V. The tail, its diode and the follower sinks went to W/L 3 (33 um by 11 um), the followers to W/L 0.6 (11 um by 18 um), and the cascode to W/L 24 (12 um by 0.5 um), which raises gc. The worst OTA margin is now 40 mV (output-side input device, ss_hot, 100 uA) and 45 mV (load, ff_hot, 4 uA), short of the 50 mV design target at those two points and above it elsewhere (loop corner runs).

## Follower sinks in power-down

With the level shifters in place, the bypass holds the follower gates at vdd in power-down, and each follower feeds its sink, which leaks at zero Vgs. The current bench read 196 nA from vdda at ff_hot with the 11 um sinks and 890 nA with the 33 um ones. NMOS footers on pdb now sit under the iota diode, the tail and both sinks, and CI reads 60.1 nA at ff_hot. The footers cost the tail about 2 mV of headroom, and the diode has one too, so the mirror ratio is kept.

## Ring running at start-up

The onset bench at ff_hot over 40 samples read a mean of 8.6 uA, because 36 samples showed ring cycles about 1 us after en, with only 3 uA sensed. The sense loop starts with gc at vdda, creeps down while the cascode is off, and overshoots to a copy of about 4 uA before it settles. The counter would ignore this inside its hold-off, but the ring is meant to stay static below the onset. The ring is now held off by its starve line until a small current has discharged a 0.6 pF cap, 1.9 to 3.0 us after en, by which time the loop has settled at every corner. The windows of the ring and freq benches now start after this release.

## Copy error at low current

The copy error of the sense stage is far above the 2% that the project's own row asks for at 4 uA sensed. At 4 uA the header drops only about 3.5 mV at tt, so the 2 mV of residual OTA offset that the operating-point sweep shows is a large part of it. Longer load devices, a longer tail, a wider input pair and a ten times wider cascode each moved the error at 4 uA by less than a tenth of itself. Only more drain voltage for the input pair helped, and only a little. The attempts and their figures are in doc/attempts/copy_error.md, and the row stays on the pending list with its best figure.

## Copy offset at the onset

The copy read +10.8% at 20 uA sensed at tt and +17.3% at ff_hot (loop corner runs), so the untrimmed onset sat near 17 uA at tt. The OTA's output had to sit 52 to 126 mV above its balanced point, the diode-side load voltage, to give the cascode the gc it needed, and that over an OTA gain of about 50 is the 0.9 to 2.6 mV of input offset that the sense offset bench measures. The load now runs at twice the cascode's current density (72 um by 6 um against 72 um by 1.5 um), and since the copy at the onset is twice the load current at every corner, the OTA is balanced near the onset. The copy at 20 uA is now within 5% at every corner, and the onset at tt is 20.7 uA. The attempts and their figures are in doc/attempts/copy_error.md.

## Bleeder gate line in power-down

The first cut pulled the bleeder gate line to vdda in power-down, so that each bleeder held its stage node low. That put 1.2 V across about 370 um2 of thin NMOS gate, whose tunnelling current at tt is about 0.4 nA/um2, and the current bench read 162 nA from vdda with en low against the 100 nA row. The line is now pulled to vss, and each stage node has its own small pull-down on pd. The power-down current at tt fell to 11 nA (operating point of the whole analog top with en low, schematic).

## Onset bench step limit

The onset bench first ran with a 10 ns step limit, since at tt it read 18.864 uA at 10 ns and 18.875 uA at 1 ns, for 15 s and 98 s of CPU. Near the onset the ring grows out of a balanced state, and a long step damps that growth. Over the mismatch samples, one ff_hot sample read 20.64 uA at 10 ns and 18.31 uA at 1 ns, so the bench went to 1 ns throughout, at 60 to 145 s a run, while the onset rows run it 200 times in CI. ngspice keeps one step limit for a whole transient, so the bench now bounds the step with a bench-side Verilog-A element (benches/step_limit.va) that calls $bound_step while its gate is high and carries no current. With the cascoded copy mirror the ring stays in its balanced state at 10 ns near the onset (ff_cold up to 48 uA) and at 8 ns at ss_cold, so the bench uses 5 ns in a coarse pass at 1 uA/us, then sets the fine ramp 3.5 uA below the coarse swing and runs it at 4 ns, and drops to 1 ns once tap swings. A run takes 16 to 20 s of CPU at the five corners, and reads within 0.05 uA of the 1 ns bench at tt, ss_cold, ff_cold and ff_hot, and 0.19 uA at ss_hot (onset corner runs of both benches on the same circuit).

With the graded bleeders (see onset of the drawn ring) the ring starts by relaxation, not out of a balanced state, and the bench reads the same onset to within 0.005 uA at the five corners with the tran line's 10 ns before the first edge of ring_clk and 1 ns after it, as with 5 and 4 ns, and with reltol 1e-3 as with 1e-4; at 1e-4 and 4 ns a run took 34 to 49 s, at 1e-3 and 10 ns 16 to 25 s (onset corner runs, five at once on eight cores). The coarse pass now waits for the first fall of ring_clk after a rise, and the fine pass for an edge, since tap may rest high below the onset; the ring must make no edge in the microsecond before the fine ramp has risen by 1 uA, since after the coarse reading it runs on for up to 2.3 us while the sensed current falls behind the domain's 1 nF. In CI at commit ad10b32 one ff_cold mismatch sample stopped at 20.6 us on "timestep too small" at reltol 1e-3. With rshunt=1e12, which gives every node 1 pS to ground, it read 24.09 uA like the same sample at reltol 1e-4, and three other samples moved by under 0.001 uA at the same run time; the bench keeps reltol 1e-3 with rshunt (single runs of the CI samples).

To fit the CI time, the coarse pass now ramps at 2 uA/us and the domain carries 100 pF instead of 1 nF, so the header current lags the fine ramp by about 0.02 uA instead of 0.18 uA and the ring stops soon after the fall to the fine start, which now lies 4.2 uA below the coarse reading. The reading fell by about 0.15 uA at every corner, the lag that the 1 nF bench had added. With 10 ns steps through the fall, 7 of 80 schematic samples at ss_cold (make mc-split) stopped on "timestep too small" while the ring ran down, with the trouble reported at en or trim0. A slower fall and rshunt=1e10 each cleared some of them and not others, and rshunt=1e10 moved the extracted onset by 0.08 uA. The bench now bounds the step at 1 ns from the coarse stop to 0.5 us after the fine start, and the 120 samples of make mc-split and the 200 of make mc ran without a failure.

## Reference temperature coefficient

With rppd in series with rsil, the resistor's temperature coefficient was lower than the weak-inversion pair needs, and the reference current rose at 85 C. rsil alone, at about +3100 ppm/K, tracks the pair's PTAT voltage, so the reference uses rsil only.

## Trim range

Onset trim was first a binary set of bleeder-diode legs. The onset scales as one over the diode width, so with code 8 at the untrimmed width and 16 codes, reaching -25% at code 15 needs a step of at least 4.8% of the code-8 width, which is a 7.7% step at code 0. The legs kept every step under 4% and spanned only +31.6% to -17.4%. The trim now sets the width of the lower copy diode instead, in units of 1.5 um with 19 fixed and 0 to 15 switched against 27 units of mirror. The onset is then linear in the code, at 1/27 (3.7%) of the untrimmed onset a step, and the DC sweep of the ring block gives a copy ratio of 1.422 at code 0, 1.008 at code 8 and 0.805 at code 15 at tt with 2 uA of copy, an onset of -29.1% and +25.2% about code 8. The switches sit between the diode node and each leg's drain, where their drop leaves the legs in saturation.

## Copy mirror in triode behind the series clamp

The series copy clamp, a long NMOS biased from iclp between the copy mirror and the starve diode, dropped about 0.4 V below its knee. At ss_hot and 100 uA sensed it left the NMOS mirror 10 to 13 mV out of saturation (DC sweep of the ring block and ring corner run), and it already compressed the copy by 4 to 7% at 10 uA. A source-follower clamp can't do better at 1.08 V, since its drop below the knee is set by its overdrive at the knee, and the gate can't rise far enough above the threshold. The clamp is now a replica of the starve diode at 2/17 of its width, working against iclp into node clamp, and an NMOS shunt that takes the excess copy from icopy once the ring current passes 8.5 iclp. Below the knee nothing is in series with the mirror.

## Copy mirror drain voltage

With the series clamp gone, the NMOS mirror's drain sat at the starve line, 0.65 to 0.9 V, while the copy diode sat at 0.25 V. In weak inversion the mirror's current rises about 25% from 0.25 to 0.65 V of drain voltage at L = 2.4 um (single-device sweep at tt), and the copy read 1.25 times the input at code 8. The mirror is now cascoded, with the copy diode stacked under a matching diode-connected cascode, so the mirror's drain follows the lower diode. The copy ratio at code 8 is within 1% from 2 to 10 uA of copy at every corner (DC sweep of the ring block). The lower diode and the mirror went to L = 4.8 um, which gives the mirror 65 mV of margin at ff_hot and the cascode 77 mV at ss_cold at 100 uA sensed (ring corner runs).

## Clamp loop oscillation

With 0.34 pF at node clamp and a 4 um by 0.5 um shunt, the clamp loop oscillated at about 10 MHz between 8 and 26 uA of ring current once the copy passed the knee (transient of the ring block with a copy step to 60 uA, tt). The loop's crossing sat above the poles of the base node, which carries about 3.5 pF of mirror gate, and of the starve line. The shunt went to 4 um by 1 um and the clamp capacitor to 1.5 pF, and the same step then settled in about 0.3 us at tt, ff_cold, ss_cold, ss_hot and ff_hot.

## Copy mirror leakage in power-down

In power-down the starve line is at vdda and the cascoded mirror is a stack of two wide off NMOS from it to vss. At ff_hot it leaked 95 nA, and the current bench read 139 nA from vdda against the 100 nA row. Footers on pdb under the copy diodes and under the mirror cut the stack to 6.8 nA, and the top's current with en low fell to 49.9 nA at ff_hot (transient of the analog top at code 0). The two footers carry equal currents at code 8, so their drops cancel in the copy.

## Count of a slow ring

The gate reaches the ring domain through a two-flop synchronizer on ring_clk, so a window starts counting up to two ring periods late and the count reads up to two low. The flag threshold of 4 is far below the count at 50 uA sensed (52 cycles at 50 uA at tt, from the freq bench, and 10 in the first window after the monitor bench's step), so the counter is left as the architecture gives it.

The counter's testbench found the loss at 21 uA sensed at tt, where the model gives 3.76 MHz and floor(f T_gate) is 6, and the counter read 4 or 5. The ring counts from the second edge after the gate rises to the second edge after it falls, and the Gray count is taken one reference cycle after the fall, so a ring slower than 20 MHz loses the edges that come after the read. The model's count now takes the counting time as T_gate - max(0, 2/f - 100 ns), 1.168 us at 3.76 MHz, which gives 4, and the testbench holds the counter within one count of it. From 45 to 100 uA the ring runs above 19 MHz at every corner, so the loss there is under one count.

## Time reversal in the counter co-simulation

The hard-short bench stopped with "time reversal in Icarus Shim VPI" at tt. With an output delay of 10 ps, d_cosim cuts a SPICE step back to the time of a counter output, and Icarus, which has already run to that time and can't step back, reports the reversal. The output delay is now 1 ns, the step limit of the benches, so an output never needs a step cut back. Counter outputs move 1 ns after their clock edge, which the benches, reading at mid-window, don't see.

## Hard-short bench timing

To save CPU, the hard-short bench was shortened so that en rose again 2.4 us earlier. At ss_cold and ss_hot no valid rose before the end of the run, and the rows read no value. The reference domain's windows run on from reset and do not restart at en, so the first valid after en can come up to one window period later. en now rises exactly one window period (1.9 us) earlier than in the domain bench, and valid comes 5.95 us after it at every corner (hardshort corner runs).

## Power-down operating point at ss_cold

The current bench, with one monitor in test and two powered down, found no operating point at ss_cold (gmin and source stepping failed, and the node voltages went to nan), and its rows read no value. A single powered-down monitor converged, and so did the same deck with gmin at 1e-15. The bench now ramps its supplies from zero in 1 us, so the run starts from a trivial operating point, and en and the sensed current follow after the ramp (current corner runs at every corner).

## Ring start in the freq bench

At ss_cold and ss_hot the first 5 uA bin of the freq bench read 0 MHz, and the monotonic row failed there. The sense loop lags a fast ramp by about 1 us at the slow corners, so the ring had not started when the first bin began. The ramp now creeps from 40 to 45 uA for 3 us before the first bin.

## Comparisons in the ngspice control language

A `let` line takes `>` as output redirection, so `let flag = level > middle` wrote a file named middle and set the flag to the level itself (1.2 instead of 1). A string test such as `if "$case" eq "clean"` is read as vector names and fails. The benches use `gt` in `let` lines and look cases up by name (`let at_time = {$case}_time`).

## Onset ramp overshoot

With the ramp at 0.2 uA/us, the onset bench read 17.89 uA at tt, and 17.35 uA at 0.05 uA/us (make onset-rate). The difference of 0.54 uA was just above the 0.5 uA that the architecture allows the ramp. After the OTA and ring changes of the second revision, and with the 1 ns step limit, the two read 16.74 and 16.33 uA. With the resized OTA load and cascode, the cascoded copy mirror and the two-pass bench, they read 20.72 and 20.33 uA at tt (0.39 uA), 18.80 and 18.56 uA at ss_cold (0.25 uA) and 25.12 and 24.78 uA at ff_hot (0.34 uA), so the bench keeps 0.2 uA/us (onset corner runs at both rates, schematic). On the extracted core with the graded bleeders they read 19.87 and 19.60 uA at tt (0.27 uA), 17.70 and 17.47 uA at ss_cold (0.23 uA) and 23.64 and 23.40 uA at ff_hot (0.24 uA) (make onset-rate).

## Onset reading at ff_hot

At ff_hot the ring swings at tap for 1.5 to 3.4 uA of sensed current before ring_clk makes a full cycle, because the first swings of tap near the onset peak at about 0.8 V and the squarer's first inverter tripped at 0.78 V there (DC sweep of the squarer at the five corners, 0.54 V at ss and 0.62 V at tt). The onset reading moved by up to 2.5 uA with small numerical changes, and on the extracted core it read 31.3 uA at ff_hot against 25.1 uA on the schematic. The squarer's nmos limiter now has twice the pmos limiter's current, which puts the trip point at 0.50 to 0.56 V at every corner, and the extracted core reads 25.4 uA at ff_hot (onset corner runs before the bias recentring), with a run time of under 30 s there instead of over two minutes.

## Ring release spread

With a 0.4 um hold sink, the ring release came 1.4 to 4.0 us after en over the corners, so at the slow end the first window after en could start with the ring still held. The sink went to 1 um by 14 um, whose longer channel tracks iclp over the corners, and the release now comes 1.98 to 2.69 us after en (ring corner runs, schematic, on the ring before the graded bleeders).

## Clamp loop at trim code 0

At code 0 the copy diode is narrowest, the ring's gain from icopy is highest, and the clamp loop's phase margin fell under 45 degrees at ff_cold. 19 kOhm of rppd in series with the 1.5 pF clamp capacitor adds a zero near the loop's crossing, and the margin is now at least 52.7 degrees at every corner and at codes 0 and 15 (AC run of the clamp loop, schematic, on the ring before the graded bleeders).

## Onset of the drawn ring

On the extracted core the onset sigma at ss_cold over 40 samples was 3.57 uA against the 2 uA row, with samples from 19.4 to 33.2 uA and a nominal 26.4 uA, while the schematic read 17.6 uA. Three causes were found in turn (runs in doc/attempts/onset_sigma.md):

1. The schematic drew each starve device as one 17 um device of two fingers, the layout as two 8.5 um devices. With the starve devices and bleeders written as the drawn halves, the schematic read 23.0 to 38.5 uA at ss_cold over 29 samples, like the extraction. A ring of five equal stages rises in common mode to a balanced state, and its oscillation grows out of it slowly; small changes of the rail and node capacitances (each of them alone: a wider stage NMOS, a narrower or wider stage PMOS, larger timing caps) moved the ring from a small limit cycle to full swing at 2.1 uA of copy, ss_cold.
2. With a 25% stronger bleeder on stage 5, the other stages rest at logic levels below the onset and the ring starts by relaxation. Over 36 samples at ss_cold the onset read 17.4 uA mean and 1.31 uA sigma, but the runs took 100 to 200 s, and at tt the ring ran from 16.5 uA with tap, the strongest stage's node, swinging only to 0.5 V, below the squarer's 0.55 V trip: the onset read 20.5 uA, set by the squarer and not by the bleeder.
3. With the strong bleeder on stage 4 and tap one stage after it, tap swings rail to rail from the first cycle, but the four equal weak stages rose together at 0.8 of the onset and made a full ring_clk cycle there (12.96 uA at tt).

The bleeders are now graded: stage 4 at 5 um, 1:1 with the diode, stage 5 at 3.5 um, stage 2 at 4 um and stages 1 and 3 at 4.5 um. As the copy rises, tap rises alone at 0.7 of the onset and holds stage 1 low, out2 rises at 0.8 and holds stage 3 low, and out4 holds tap high until the copy passes stage 4's bleeder. The ring then runs from the first cycle with tap at full swing, and the onset reads 19.87 uA at tt, 17.70 at ss_cold, 17.61 at ss_hot, 23.11 at ff_cold and 23.64 at ff_hot (onset corner runs, extracted core, with iref back at 2 uA). Below the onset tap rests high from 0.7 of the onset on, so ring_clk holds a level and makes no edge. A first grading at 0.6, 0.7 and 0.8 failed static_8u at ss_hot in CI (commit 771cac3): the copy, still settling when the release lets the ring go 2.9 us after en, passed 0.6 of the onset with 8 uA sensed, and tap rose to 0.73 V and fell back, one cycle of ring_clk. At 0.7 tap peaks at 0.17 V there (ring runs at ss_hot on the extracted core).

## Onset bench operating point

With the graded bleeders the onset bench found no operating point at ss_cold (gmin and source stepping failed, then "timestep too small"), and a 10% change of one bleeder or a gmin of 1e-15 moved the failure from one netlist to another. The bench now ramps both supplies from zero in 0.1 us, so it starts from the trivial operating point, and raises en at 1.2 us, after the release capacitor has charged through its weak precharge; with en at 0.2 us the ring ran on the start-up copy from 1.4 us on, before its release.

## Ring frozen at its balanced state

Started from an operating point at 45 uA, with every node at the same voltage, the ring made no cycle in 3 us with a 10 ns step limit and 66 cycles with a 1 ns limit (make ring-op at tt). A simulation with a long step holds a ring that would run on silicon, so every ring bench starts from rest below the onset and ramps to its current, and every bench that must see the ring run uses a 1 ns limit.

## Frequency along the freq bench's ramp

The freq bench reads the ring frequency in 5 uA bins along a ramp of 10 uA/us, and the sense loop lags the ramp. At tt it reads 32.9 MHz at 50 uA, while the model bench's steady run of the whole circuit at 50 uA reads 38.2 MHz, so the bins sit at a current a few uA lower than their label. The freq rows, a lower bound at 50 uA and monotonic rise, hold with that offset, and the model is judged against the steady run. The loop bench measures the loop's settling after a 4 to 50 uA step, with the copy taken against the header's own current: 1.36 (ff_cold) to 1.84 us (ff_hot), against the plan's 0.3 us (CI at commit 169e496), since the loop's unity-gain frequency is 0.1 MHz at 4 uA (pending list).

## Sense stage redrawn

Moving the follower sinks into one A B B A group at the middle of the sink row left the iota diode at the row's right end, past the last gate pad, so the iota bar stopped 0.18 um short of its drain and LVS found the diode's drain open. The bar now runs on to the diode's drain strip. The taller header tie, widened for the hard-short current, put its contacts where the kit's ntap drew Metal1 narrower than the tie, which left a 0.01 um notch to the right dummy's strap (M1.b) and that strap unconnected. The tie's Metal1 is now drawn over the whole tie (DRC and LVS in signoff run signoff/hfs_sense.toml).

## Minimum Metal1 area on small devices

The first DRC of the control block failed M1.d on the drain strips of its three 0.3 um NMOS, where a 0.16 um by 0.3 um strip with a via pad is under the kit's minimum area, and the reference failed it on the 0.15 um finger of xmhold for the same reason. The strips were extended by 0.15 um and the finger got a 0.21 um by 0.6 um pad.

## Spacing in the drawn reference

In the reference the rsil segments' EXTBlock came 0.24 um from the substrate row's pSD where the kit asks for 0.31 um (EXTB.c), the start-up PMOS row's pSD came 0.08 um from the ntap contacts (Cnt.g1), and Metal2 links between 0.2 um tracks and 0.29 um via pads left notches (M2.b). The substrate row and the PMOS row moved up by 0.1 and 0.2 um, and the tracks are 0.3 um wide so that the pads sit inside them.

## Gate pads of narrow squarer fingers

With the shared gate head, the pad of a short gate on a finger narrower than 0.3 um came 0.10 um from the finger's 0.3 um contact ends, under the 0.18 um Metal1 space, and the upright via on it reached towards the strips. The squarer's script moves such pads 0.08 um further out and uses flat vias on pads and gate bars. One NMOS and one PMOS riser at nearly the same x also overlapped on Metal2 in the shared channel, and the pbias line moved to the bottom of the channel.

## Segmented resistors

The reference's rsil was one 98.5 um device with 30 bends in the schematic, which the kit's PCell can't draw, and the squarer's rppd one 1200 um device. They are now 64 and 30 equal straight segments in series. The segments' contacted ends lower the squarer's replica current by 0.6% at tt and raise the reference currents by 0.35% at ss_cold, since the end resistance does not follow the sheet resistance's corner (schematic startup and squarer runs before and after).

## Simulation time of the extracted monitor

With all five blocks from their extraction, a ring bench at tt took 3 min 54 s against 2 min 5 s with hfs_bias, hfs_squarer and hfs_ctrl from their schematics, for the same number of time points. The extraction splits every multi-finger device into one instance a finger and adds about 900 coupling capacitors, most of them under 0.1 fF between the resistor segments, which fill the SPARSE solver's matrix. In a 5 us cut of that bench with the machine otherwise quiet, KLU alone took 19.9 s against SPARSE's 26.8 s and the previous netlist's 10.2 s. The whole monitor's configuration now sets KLU and simulates the three new blocks from their extraction reduced by layout/reduce_extraction.py, with parallel fingers merged and coupling capacitors under 0.1 fF dropped, which took 11.6 s, and the whole ring bench 1 min 47 s. .noise stays on SPARSE, since KLU breaks it.

## Reference settling once extracted

On the extracted reference the currents overshoot to 2.46 uA at 1 us at tt and then settle, so settle_us rose from 0.16 to 0.37 us there. The schematic overshoots the same way at ss_cold, to 2.85 uA. The extraction adds the layout's junction areas and 35 to 67 fF of wiring on run, pg, nc and pgd, which slow the start-up loop. The row holds with 0.9 us of margin at ss_cold (signoff run signoff/hfs_bias.toml).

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

## Bleeder gate line in power-down

The first cut pulled the bleeder gate line to vdda in power-down, so that each bleeder held its stage node low. That put 1.2 V across about 370 um2 of thin NMOS gate, whose tunnelling current at tt is about 0.4 nA/um2, and the current bench read 162 nA from vdda with en low against the 100 nA row. The line is now pulled to vss, and each stage node has its own small pull-down on pd. The power-down current at tt fell to 11 nA (operating point of the whole analog top with en low, schematic).

## Onset bench step limit

The onset bench first ran with a 10 ns step limit, since at tt it read 18.864 uA at 10 ns and 18.875 uA at 1 ns, for 15 s and 98 s of CPU, and the onset rows run the bench 80 times in CI. Near the onset the ring grows out of a balanced state, and a long step damps that growth. Over the mismatch samples of the final circuit, one ff_hot sample read 20.64 uA at 10 ns and 18.31 uA at 1 ns, and one ff_cold sample read 25.77 uA at 2 ns and 23.89 uA at 1 ns (onset runs of single samples, outside CI). The bench now uses 1 ns like the other ring benches, at a median of 71 s a run in CI.

## Reference temperature coefficient

With rppd in series with rsil, the resistor's temperature coefficient was lower than the weak-inversion pair needs, and the reference current rose at 85 C. rsil alone, at about +3100 ppm/K, tracks the pair's PTAT voltage, so the reference uses rsil only.

## Trim range

Onset trim is a binary set of bleeder-diode legs. The onset scales as one over the diode width, so with code 8 at the untrimmed width and 16 codes, reaching -25% at code 15 needs a step of at least 4.8% of the code-8 width, which is a 7.7% step at code 0. The legs keep every step under 4% (0.15 um on 3.8 um at code 0), and the trim spans +31.6% to -17.4% of the untrimmed onset by width ratio. The -25% end of the architecture's trim target is not met, and stays on the pending list.

## Count of a slow ring

The gate reaches the ring domain through a two-flop synchronizer on ring_clk, so a window starts counting up to two ring periods late and the count reads up to two low. The flag threshold of 4 is far below the count at 50 uA sensed (17 at tt in the monitor bench), so the counter is left as the architecture gives it.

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

With the ramp at 0.2 uA/us, the onset bench read 17.89 uA at tt, and 17.35 uA at 0.05 uA/us (make onset-rate). The difference of 0.54 uA was just above the 0.5 uA that the architecture allows the ramp. After the OTA and ring changes of this revision, and with the 1 ns step limit, the two read 16.74 and 16.33 uA, a difference of 0.41 uA (make onset-rate at tt), so the bench keeps 0.2 uA/us.

## Ring frozen at its balanced state

Started from an operating point at 45 uA, with every node at the same voltage, the ring made no cycle in 3 us with a 10 ns step limit and 66 cycles with a 1 ns limit (make ring-op at tt). A simulation with a long step holds a ring that would run on silicon, so every ring bench starts from rest below the onset and ramps to its current, and every bench that must see the ring run uses a 1 ns limit.

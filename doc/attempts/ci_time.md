# CI time: attempts

The plan allows 150 CPU minutes summed over every run of every configuration's `signoff run`, so that a CI machine of 2 cores finishes inside its 120-minute limit. CI at commit 868edf6 summed 204.8 CPU minutes (design review, CI time). A run's CPU time is the time from its run.sp to its run.log in the run folders (doc/ci_time.py), each run being one ngspice thread. Single runs below are `signoff sim` at tt on the extracted core, on the shared 8-core machine with other work running, so their times carry a few percent of load.

## Attempt 1: shorter runs where the ring is not judged

- loop: the sense stage with hfs_bias and hfs_ctrl only, with icopy loaded by the ring's copy input (benches/copy_load.inc), as the plan's bench table has it, instead of the whole monitor. The ring no longer runs at 50 and 100 uA through the loop's transient. 12 s at ff_hot against about 160 s a run in CI; the figures are unchanged (copy error 73.41% at ff_hot and 4 uA, phase margin 59.38 degrees at 100 uA).
- current: 100 pF of domain decap instead of 1 nF, so the copy settles within 1 us of the ramp, the average at 5.5 to 6.5 us, the run 6.5 us instead of 8 us, and reltol 1e-3. 116 s to 47 s; own current 44.27 against 43.89 uA, power-down 9.96 nA.
- A bench-side step limit (benches/step_limit.inc, the onset bench's Verilog-A element) gives 10 ns steps while the ring rests before its release or before the step, and 1 ns from then on, in the monitor, ring, freq, current and hardshort benches. Monitor 265 to 223 s (latency, quiet windows and flag at enable unchanged), ring 66 to 62 s, freq 175 to 175 s, hardshort 363 to 357 s. The domain bench stopped on "timestep too small" at 0.58 us with 10 ns steps through the power-up of its cells, so it keeps 1 ns through the power-up and en.
- Monitor: en falls at 15.0 us instead of 15.5 us, 0.45 us after the latest flag of the worst phase.
- freq: the clamp window is 10.45 to 10.75 us and the run ends there, instead of 10.5 to 11.2 us.
- ring: the 100 uA headroom average is 9.3 to 9.6 us and the run ends there.
- ring_drawn: reltol 1e-3 like the other ring benches.

Result: about 30 CPU minutes less, mostly from loop and current. Not enough alone.

## Attempt 2: the onset bench

The coarse pass now ramps at 2 uA/us instead of 1, and the domain decap is 100 pF instead of 1 nF, so the header current lags the ramp by about 0.02 uA instead of 0.18 uA and the ring stops soon after the fall to the fine start. The fine ramp starts 4.2 uA below the coarse reading, which puts it 1.9 (ss_hot) to 3.0 uA (ff_cold) below the onset; 3 uA below the coarse reading left ss_hot 0.8 uA below and the rest check failed. A run takes 9 to 12 s at the five corners, five at once, against 16 to 25 s, and reads 19.72 (tt), 17.56 (ss_cold), 17.41 (ss_hot), 22.99 (ff_cold) and 23.48 uA (ff_hot), 0.15 uA under the 1 nF bench, whose header current lagged its ramp. At 0.05 uA/us it reads 19.56, 17.44 and 23.36 uA at tt, ss_cold and ff_hot, within 0.16 uA of 0.2 uA/us (make onset-rate). KLU as the solver took 12.1 s against 10.4 s for the same run.

The 100 pF bench then stopped on "timestep too small" in 7 of 80 schematic samples at ss_cold (make mc-split) while the ring ran down during the fall, so the step is bounded at 1 ns from the coarse stop to 0.5 us after the fine start (design notes, onset bench step limit). With that bound the 200 runs of make mc took 49.6 CPU minutes, longest 23 s, against 34.5 without it, and none failed.

Result: about a quarter less onset time.

## Attempt 3: the hard-short bench

The hard-short bench runs a 100 uA window and a window under the short, both at the counter's full rate, and at ff_cold 2.2 us at 93 MHz and 2.3 us at 253 MHz. Three changes were tried on a copy run to 7.6 us at tt:

- trtol 14 instead of 7: 56534 time points in both.
- the counter's input bridge delays at 1 ps, 10 ps and 0.5 ns: 28893 time points in all three (run to 6.4 us).
- the counter taken out: 26324 time points against 56534, 119 s against 235 s. Every ring_clk edge is an event of the co-simulated counter, and each event cuts the time step and the integration order, so the counter doubles the cost of a fast ring. The counter is what the bench judges, so it stays.
- opening the short and idling the domain at 8.6 us, once the second gate has closed: 366 s against 363 s, so the ring's recovery cost what the shorter clamp saved. Not kept.

Result: no lever found in the hard-short bench short of judging fewer windows.

## Result of attempts 1 to 3

CI at commit e15ac8b, with the model bench, the logic and flow benches and the faults trim_bits_swapped and flag_compare_strict added, summed 137.4 CPU minutes over its runs, and CI at commit 169e496, with the Gray bus bound in the flow and the loop's settling step, 141.2 (onset 47.0, hardshort 28.4, monitor 17.9, freq 14.5, trim_bits_swapped 7.5, model 7.2, the rest under 5 each), inside the budget of 150 (design review, CI time). The hard-short, monitor and freq benches stay over their shares of the plan.

## Attempt 4: the extracted monitor

Drawing hfs_bias, hfs_squarer and hfs_ctrl and simulating them from their extraction made the ring bench at tt take 3 min 54 s against 2 min 5 s with those three from their schematics, for the same number of time points. The extraction splits every multi-finger device into one instance a finger (hfs_ctrl's bypass from one instance of 50 fingers into 50) and adds about 900 coupling capacitors, most under 0.1 fF between the resistor segments. In a 5 us cut of the ring bench with every block extracted (ngspice's own analysis time, the machine otherwise quiet):

| Netlist | SPARSE (s) | KLU (s) |
|---|---|---|
| hfs_sense and hfs_ring extracted, the rest schematics with wire loads (the previous CI) | 10.2 | 11.7 |
| every block extracted | 26.8 | 19.9 |
| every block extracted, the three new ones reduced | 19.4 | 11.6 |

The reduction merges fingers in parallel into one device of ng fingers, with their junction areas summed net by net, and drops coupling capacitors under 0.1 fF, 1 to 2% of each block's capacitance (layout/reduce_extraction.py; signoff takes such a netlist through a cell's extracted key once it matches the schematic). With KLU and the reduction the whole ring bench took 1 min 47 s. The hard-short bench at ff_cold with every block extracted took 18.7 CPU minutes with KLU and 28.8 with SPARSE, against 8 minutes in the previous CI.

The model bench grew from one staircase and one steady point to three grid points, each with its statics, its copy error and a staircase, and steady references at 25, 50, 100 uA and the clamp. Its steady reference takes 238 of its 403 s at ff_cold, because each of its four windows opens only once the sense loop or the clamp has settled, and the fault trim_bits_swapped runs the bench again at every corner. Shorter windows read up to 30% off (doc/attempts/model_freq.md).

Result: CI at commit 3fcc692 summed 258.0 CPU minutes over its run folders, and CI at commit 73ebe09, with the start-up fault redrawn in the layout, 298.1 (onset 81.3, hardshort 45.4, trim_bits_swapped 41.3, model 38.9, monitor 30.0, freq 21.7; time(1) over .ci/run read 299.3 minutes of user and 2.0 of system time, 64 minutes of wall time on 8 cores), against the budget of 150. The budget stands on the pending list (ci_time). On a 2-core machine the run would take about 150 minutes, over CI's 120. Reducing hfs_sense and hfs_ring's extraction in the same way, and splitting the model's steady reference into shorter runs started at their currents, were not tried.

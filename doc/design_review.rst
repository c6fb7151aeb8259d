Design review
=============

The plan of the monitor was reviewed before design work against the specification, by reviewers who had no part in it and worked concrete cases through it. The tables below keep each finding, its severity, the fix or the reason for none, and the testbench or run that covers it, with its result. Every result is from the schematic with estimated wire loads. A run named "corner run" is ``signoff sim signoff/hardfaultsense.toml BENCH --corner CORNER --samples 0``, run once per bench and corner outside CI, and "CI" is the full ``signoff run`` of .ci/run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - Sense loop gain collapses at low current, and a weak-inversion input pair near vdd leaves saturation.
     - high
     - Input pair in strong inversion (5.6 um by 42 um, 235 um2 a side), input and load L of 9 um and more, source-follower level shifters (see 11).
     - loop bench: DC loop gain, copy error and every OTA device's V_DS - V_DSAT at 4, 10, 20, 50 and 100 uA; copy_error and loop_phase_margin rows at every corner in CI.
     - DC loop gain 17.2 dB at 4 uA and 28.5 dB at 100 uA at tt. Worst OTA margin 118 mV at tt, but 40 mV at ss_hot and 100 uA and 45 mV at ff_hot and 4 uA, short of the 50 mV target there. The copy error row is unmet (137.4% at ff_hot and 4 uA) and on the pending list (loop corner runs).
   * - 2
     - Squarer starves at ss_cold, where Vtn + Vtp exceeds the supply.
     - medium
     - First inverter limited by PMOS and NMOS mirrors of a replica fed through 2400 squares of rppd from vdda (1.1 to 2.2 uA over the corners).
     - ring and freq benches at ss_cold.
     - At ss_cold the ring bench reads 0 cycles at 8 uA and 42 full-swing cycles in 2 us at 45 uA, and the freq bench 22.9 MHz at 50 uA and 105 MHz at the clamp, monotonic (corner runs).
   * - 3
     - Onset sigma budget left out the reference.
     - medium
     - Reference pair units of 48 um2, mirror units of 36 um2, the reference in the sigma budget.
     - onset at ss_cold over 40 samples (onset_sigma), with mismatch on every block.
     - Onset sigma 1.17 uA at ss_cold over 40 samples, against 2 uA (CI). The 1 uA stretch goal is missed. The run with mismatch on hfs_bias alone has not been made, and stands on the pending list.
   * - 4
     - Copy mirror headroom in the ring at ss_cold and 100 uA.
     - medium
     - Copy diode and NMOS mirror at 24 um by 2.4 um (57.6 um2), PMOS starve line at 17 um by 2.1 um (35.7 um2), moderate inversion.
     - ring bench: mirror margin averaged over the ring cycles, and each starve device's margin at the rising trip point of its node, at 100 uA.
     - At tt the NMOS mirror is 41.8 mV inside saturation and the starve devices 367 mV at the trip point, at ss_cold 32.5 mV and 242 mV. The mirror misses the 50 mV target at tt and at both slow corners (-12.8 mV at ss_hot), because the copy clamp in triode takes about 0.4 V. The freq rows still hold there. On the pending list (ring corner runs).
   * - 5
     - Onset ramp overshoot of about 1.5 uA at 1 uA/us.
     - medium
     - Fast ramp to 8 uA, then 0.2 uA/us, stated in the onset bench.
     - make onset-rate (onset bench at tt at 0.2 and 0.05 uA/us).
     - 16.74 uA at 0.2 uA/us and 16.33 uA at 0.05 uA/us, a difference of 0.41 uA (make onset-rate at tt). An earlier revision read 0.54 uA. The comparison against the model waits for the model, which is on the pending list.
   * - 6
     - Ring count never cleared when the ring stops, so a stopped ring republishes its last count.
     - high
     - The reference domain clears the ring counter asynchronously after each read, with the release synchronized to ring_clk, and en holds it cleared.
     - logic testbench (ring_clk stopping in mid-window, at 1 MHz and at the clamp, en falling in mid-window).
     - Not run yet: the logic testbench is not built, and stands on the pending list. No analog bench stops the ring in mid-window.
   * - 7
     - Ring frozen at its balanced state when a run starts from an operating point above the onset with a long time step.
     - medium
     - Every ring run starts from rest below the onset and ramps to its current, with a 1 ns step limit once the ring can run.
     - make ring-op (ring at tt started from an operating point at 45 uA, 10 ns and 1 ns limits), and every ring bench.
     - From an operating point at 45 uA the ring made 0 cycles in 3 us with a 10 ns limit and 66 with a 1 ns limit (ring_from_op run at tt). Recorded in the design notes.
   * - 8
     - Hard short beyond the timed range, so a slow squarer or Gray counter may read low and leave flag at 0.
     - high
     - Copy clamp (xmnl in hfs_ring) at 15 to 20 uA of copy, ring domain timed at the clamped frequency.
     - hardshort bench at every corner in CI (rows hard_short_flag and hard_short_count).
     - Flag 1 at every corner. The count under the short exceeds the count at 100 uA by 121 (tt), 91 (ss_cold), 54 (ss_hot), 152 (ff_cold, saturated at 255) and 132 (ff_hot) (hardshort corner runs).
   * - 9
     - Power-down shorts vdda through the bleeder diode.
     - medium
     - Switch between the bleeder diode's drain and its gate line, open in power-down.
     - current bench: vdda current with en low at trim 0 and 15, every corner (powerdown_current row of the project's own, at most 100 nA).
     - 7.1 nA (tt), 2.7 nA (ss_cold), 6.5 nA (ss_hot), 2.8 nA (ff_cold) and 60.1 nA (ff_hot), the same at trim 0 and 15 within 0.1% (current corner runs). See also 15.
   * - 10
     - Onset floor at ff_cold not budgeted, where 1 mV of OTA offset is 2 uA of onset.
     - medium
     - OTA input units of 235 um2 and load units of 108 um2, a temperature-flat reference.
     - onset at ff_cold over 40 samples (make mc, and onset_3sigma at tt in CI).
     - Onset at ff_cold over 40 samples: sigma 1.57 uA, mean minus 3 sigma 16.7 uA, mean plus 3 sigma 26.1 uA. The lowest mean minus 3 sigma of the five corners is 11.6 uA, at ss_hot (make mc). CI takes these samples at tt only, as the locked row is written, and the other corners stand on the pending list.
   * - 11
     - OTA output cannot reach the cascode gate with a weak-inversion pair, so the OTA gain falls to about 8.
     - high
     - Strong-inversion pair, and the reviewed fallback of matched NMOS source-follower level shifters on both inputs (11 um by 18 um). Cascode at 12 um by 0.5 um.
     - loop bench at every corner; copy_error row of the project's own.
     - The output-side input device is 118 mV inside saturation at tt and 100 uA, and 40 mV at ss_hot. The DC loop gain at 4 uA is 11.8 to 18.4 dB over the corners. The copy error row is unmet and on the pending list, with its attempts in doc/attempts/copy_error.md.
   * - 12
     - CI time budget counted half the CPU.
     - medium
     - A budget for each bench and corner, freq as one slow ramp read in 5 uA bins, a domain bench of 20 cells.
     - the full CI run from a clean clone, each bench's CPU and wall time below.
     - See CI time below.

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 13
     - With no limit on the domain capacitance, 10 nF at vdd_dom with a 50 uA fault at ss_hot leaves the header current short of the onset in the first published window, so valid rises with flag low.
     - high
     - A maximum vdd_dom capacitance of 1 nF is stated in the README. The header time constant there is about 1.3 us at ss_hot, inside the 32-cycle hold-off.
     - monitor bench: en falls and rises again onto a 50 uA fault behind 1 nF (flag_at_enable row of the project's own, every corner).
     - Flag 1 in the first valid window at every corner, with valid 5.65 us after en (monitor corner runs).
   * - 14
     - The bypass had no on-resistance target and no bench loaded the domain through it.
     - medium
     - The domain may draw up to 2 mA through the bypass with at most 30 mV of drop. MBY is 500 um by 0.3 um, and the same MBY is in every bench.
     - bypass bench: drop with en low and a 2 mA domain (bypass_drop row of the project's own, every corner).
     - Drop of 19.0 mV (tt), 20.0 mV (ss_cold), 25.9 mV (ss_hot), 13.8 mV (ff_cold) and 17.4 mV (ff_hot) (bypass corner runs).

Review of later changes
-----------------------

Five changes against the plan were reviewed in the same way, by separate reviews given only the specification, the plan and the netlists: the level shifters of finding 11, the bleeder gate line held at vss in power-down instead of vdda (see the design notes), a reference resistor of rsil alone instead of rsil and rppd in series, and then the footers of row 15 and a ring release that holds the starve line off for about 2 us after en.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 15
     - With the level shifters, the bypass holds the follower gates at vdd in power-down and each follower feeds its sink, which leaks at zero Vgs. At ff_hot the current bench read 196 nA from vdda.
     - high
     - Footer switches, open in power-down, under the iota diode, the tail and both follower sinks.
     - current bench at every corner (powerdown_current row).
     - 60.1 nA at ff_hot and 7.1 nA at tt with the footers (current corner runs).
   * - 16
     - The follower drop was taken from the tail, which sat 37 mV out of saturation at ss_hot and 100 uA.
     - medium
     - Tail, diode and sinks at W/L 3 (33 um by 11 um), followers at W/L 0.6, cascode at W/L 24.
     - loop bench at every corner.
     - Output-side input device 40 mV inside saturation at ss_hot and 100 uA (loop corner run), tail 53.7 mV (the second review's run). The input device misses the 50 mV target by 10 mV.
   * - 17
     - Loop phase margin of 56.7 degrees at ff_cold and 100 uA, short of the 60 degree design target.
     - low
     - None. The row asks for 45 degrees, and the dominant pole at gc already sits well below the follower poles.
     - loop bench at every corner (loop_phase_margin).
     - Worst phase margin 53.4 degrees at ff_cold, 56.2 degrees at tt (loop corner runs).
   * - 18
     - A 10 ns glitch on en at ff_hot with a 50 uA fault re-armed the ring release fully and silenced the ring for 2.0 us, longer than a 1.6 us gate, while the counter's synchronizer sees such a glitch only about one time in ten.
     - low
     - The release precharge is now a weak PMOS (0.15 um by 2 um), which takes under 1 us to charge the hold capacitor. A 10 ns glitch lifts it by 0.11 to 0.14 V, below the inverter threshold.
     - glitch run of the ring at ss_cold and ff_hot, outside CI.
     - Hold reached 0.14 V (ss_cold) and 0.11 V (ff_hot) after the glitch, and was fully charged after 1 us of power-down at both corners.
   * - 19
     - Footers under the OTA tail and sinks, and the ring release: release before the sense loop settles, release too late for the first window, the inverter's slow input, headroom and leakage.
     - none found
     - None needed. The second review simulated nine process and supply crossings at 8 uA, eight mismatch seeds at ff_cold and 1.08 V, en rising onto a 50 uA fault, and power-down at ff_hot.
     - ring, monitor and current benches at every corner.
     - Release 1.65 to 3.20 us after en, with the copy overshoot below 1.5 uA at least 0.4 us before release in every run. First ring edge 1.84 to 3.42 us after en onto a 50 uA fault, 0.13 us ahead of the first gate at ss_hot and 1.32 V.
   * - 20
     - Bleeder gate line at vss in power-down, and the rsil-only reference.
     - none found
     - None needed. The review simulated power-down at ff_hot and en rising below the onset at four corners, and the reference at nine process and supply crossings at three temperatures.
     - current and startup benches at every corner.
     - Bias settles in 0.13 to 0.98 us at the five corners, against 2 us (startup corner runs).

CI time
-------

The full ``signoff run`` of .ci/run on a clean clone at commit d5178d7 took 37.5 minutes of wall time and 241.6 CPU minutes on 8 cores, against the aim of 30 minutes and the plan's budget of about 160 CPU minutes. Each run is one ngspice thread, so a run's wall time is its CPU time. The times below are taken from the run folders of that run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run (s)
     - Budget of the plan (CPU minutes)
   * - onset
     - 80
     - 95.2
     - 94
     - 32, for 240 runs of 8 s
   * - hardshort
     - 5
     - 50.5
     - 924
     - 10
   * - freq
     - 5
     - 34.5
     - 516
     - 20
   * - monitor
     - 5
     - 23.0
     - 358
     - 20
   * - current
     - 5
     - 17.4
     - 252
     - 10, with ring, header, loop and startup
   * - loop
     - 5
     - 9.8
     - 145
     - (in the 10 above)
   * - ring
     - 5
     - 6.7
     - 95
     - (in the 10 above)
   * - domain
     - 1
     - 6.2
     - 374
     - 8
   * - header, startup, bypass
     - 11
     - 0.2
     - 8
     - (in the 10 above)

The budget is missed for two reasons. The onset bench runs with a 1 ns step limit (see the design notes), at about 71 s a run instead of 8 s. The hard-short bench runs the ring at its clamped frequency, up to 159 MHz, for most of its 14.8 us. On the other hand, the locked onset rows take their samples at tt and ss_cold only (80 runs), so the 200 runs of onset at every corner, which the specification asks for, are a make target (make mc) and not part of CI. The model, flow, layout and fault reruns are not built yet and add nothing here.

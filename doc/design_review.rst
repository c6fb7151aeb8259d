Design review
=============

The plan of the monitor was reviewed before design work against the specification, by reviewers who had no part in it and worked concrete cases through it. The tables below keep each finding, its severity, the fix or the reason for none, and the testbench or run that covers it, with its result. The results in the tables of the plan and of the later changes are from the schematic with estimated wire loads, as they stood when each finding was closed; the two tables of the third revision name their view. A run named "corner run" is ``signoff sim signoff/hardfaultsense.toml BENCH --corner CORNER --samples 0``, run once per bench and corner outside CI, and "CI" is the full ``signoff run`` of .ci/run.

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
     - On the extracted core at commit c680005, 19.72 against 19.56 uA at tt, 17.56 against 17.44 uA at ss_cold and 23.49 against 23.36 uA at ff_hot, within 0.16 uA (make onset-rate). The model's onset from block simulations lies 0.6 to 1.9% under the bench's reading at 0.2 uA/us at every corner (make model), about 0.1 to 0.45 uA, the order of what the ramp adds.
   * - 6
     - Ring count never cleared when the ring stops, so a stopped ring republishes its last count.
     - high
     - The reference domain clears the ring counter asynchronously after each read, with the release synchronized to ring_clk, and en holds it cleared.
     - logic testbench (ring_clk stopping in mid-window, at 1 MHz and at the clamp, en falling in mid-window).
     - Every case passes: windows after the ring stops in mid-window at 1 MHz and at the clamp read 0 with flag 0, and no stale count is published after en falls in mid-window and rises again (logic bench at tt, 0 failures). No analog bench stops the ring in mid-window.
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

Review of the first landing
---------------------------

The landing of the whole monitor at every corner was reviewed against the specification, the plan and its CI record. Each finding below was repaired in the third revision, which also draws hfs_sense and hfs_ring. "Extracted core" means that hfs_sense and hfs_ring were simulated from the capacitance-only extraction of their layout, and hfs_bias, hfs_squarer and hfs_ctrl from their schematics. "CI" is the full run of .ci/run on a clean clone at commit 868edf6.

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
     - The locked row onset_3sigma sampled tt only, so four corners of the specification's onset row were unjudged.
     - high
     - The three locked limits files are copied unchanged into signoff/; onset_3sigma takes its 40 samples at all five corners. On the drawn core the onset sigma at ss_cold rose to 3.57 uA, which the graded bleeders repaired (design notes, onset of the drawn ring; doc/attempts/onset_sigma.md).
     - onset_sigma and onset_3sigma in CI, extracted core; make mc.
     - Onset sigma at ss_cold 1.55 uA over 40 samples, against 2 uA (stretch 1 uA missed, pending). Mean minus and plus 3 sigma: 15.54 to 24.40 (tt), 13.18 to 22.48 (ss_cold), 14.37 to 20.98 (ss_hot), 17.26 to 29.25 (ff_cold) and 19.33 to 28.24 uA (ff_hot), inside 8 to 40 uA; sigma 1.10 to 2.00 uA over the corners (CI, extracted core).
   * - 2
     - CI summed 241.6 CPU minutes, and a 2-core machine would pass its 120-minute limit.
     - high
     - Onset bench of two passes in one run, with a bench-side step-limit element, the tran line's 10 ns up to the first edge of ring_clk and reltol 1e-3, a coarse pass at 2 uA/us behind 100 pF; the loop bench on the sense stage alone; 10 ns steps while the ring rests in the other ring benches; shorter clamp, headroom and current windows (doc/attempts/ci_time.md).
     - CI time table below, from the run folders of CI; make onset-rate.
     - CI at commit 169e496 summed 141.2 CPU minutes over its runs, with the model, the logic and flow benches and three faults, against 150 (204.8 at commit 868edf6, before the attempts). The onset bench took 47.0 minutes for 200 runs, longest 18 s. The hard-short bench (484 s longest), freq (221 s) and monitor (261 s) stay over their shares of the plan, and the total holds. The onset at 0.2 uA/us against 0.05 uA/us reads 19.72 against 19.56 uA at tt, 17.56 against 17.44 uA at ss_cold and 23.49 against 23.36 uA at ff_hot, within 0.16 uA (make onset-rate, extracted core).
   * - 3
     - Systematic copy offset of +10.9% at 20 uA (tt) and +17.3% (ff_hot) put the untrimmed onset near 16.7 uA at tt and spread the corner means from 14 to 21 uA.
     - high
     - Cause: the OTA's output sat 52 to 126 mV above its balanced point to give the cascode its gc, 0.9 to 2.6 mV of input offset. The load now runs at twice the cascode's current density, so the OTA is balanced near the onset (design notes, copy offset at the onset). The onset is recentred by iref alone.
     - loop bench at every corner (copy error at 20 uA); make mc.
     - Copy error at 20 uA: 0.8% (tt), -0.7% (ss_cold), -3.4% (ss_hot), 3.0% (ff_cold), 4.9% (ff_hot), loop corner runs before the graded bleeders (the sense stage is unchanged since). Corner means over 40 samples: 20.02 (tt), 17.88 (ss_cold), 17.73 (ss_hot), 23.34 (ff_cold) and 23.84 uA (ff_hot), inside the 16 to 24 uA target (make mc, extracted core).
   * - 4
     - The monitor bench stepped at one phase of the window, while the latency budget takes the worst.
     - medium
     - make latency-phase steps at eight phases of the 1.9 us window at every corner; the monitor bench now steps at the worst phase found, 10.5125 us.
     - make latency-phase; flag_latency in CI.
     - Worst latency over the phases 3.80 us (tt, 8.85 us), 3.56 us (ss_cold), 4.04 us (ss_hot and ff_hot, 10.5125 us) and 3.33 us (ff_cold), no false flag, against 5 us (make latency-phase on commit 63db054, the ring before the graded bleeders, extracted core). On the final core CI reads 4.04 us at ss_hot and 2.14 us at the other corners at the 10.5125 us step; the phase scan has not been rerun on the final ring.
   * - 5
     - NMOS copy mirror 12.8 mV out of saturation at ss_hot and 100 uA, behind the series copy clamp in triode.
     - medium
     - The series clamp is replaced by a replica of the starve diode and a shunt on icopy, so nothing is in series with the mirror below the knee, and the mirror is cascoded.
     - make headroom (schematic, five corners); hardshort bench for the clamp.
     - Copy mirror inside saturation at 100 uA by 146 (tt), 233 (ss_cold), 123 (ss_hot), 172 (ff_cold) and 64 mV (ff_hot); its cascode by at least 80 mV (ss_cold) and the starve devices by at least 187 mV (make headroom). The clamp knee is 13.9 to 14.0 uA of copy at the slow corners (review of the changed ring, finding 5).
   * - 6
     - The trim spanned +31.6% to -17.4% of the untrimmed onset.
     - low
     - The trim sets the width of the lower copy diode, 19 fixed and 0 to 15 switched units against 27 of mirror, linear in the code.
     - make onset-trim (extracted core, tt).
     - Codes 0, 7, 8, 9 and 15 read 13.79, 19.12, 19.87, 20.62 and 25.11 uA: -30.6% and +26.4% about code 8, steps of 0.75 to 0.76 uA (3.8%).
   * - 7
     - The README's 17 cycles a window at 50 uA was the first window after the step, with the header still settling behind 1 nF.
     - medium
     - The README gives the steady count and names the first-window count as what it is.
     - domain, freq and monitor benches in CI.
     - The freq bench reads 32.8 MHz at 50 uA at tt, 52 cycles in the 1.6 us gate, and the domain bench counts 56 with its stuck-on NMOS; the monitor bench's first window after the 4 to 50 uA step counts 10 while the header current settles behind 1 nF (CI, extracted core). The README states both.
   * - 8
     - ring_clk runs at about 35% duty, so at the clamp its high time nears 2 ns, and d_cosim counts pulses of any width.
     - low
     - The hard-short bench prints ring_clk's shortest high and low time under the short and at 100 uA, and the flow's SDC checks the ring flops' pulse widths against the shortest of them.
     - hardshort bench at every corner in CI.
     - Shortest ring_clk high time under the short 0.98 ns (ff_cold) to 2.94 ns (ss_hot), low time 1.28 ns (ff_cold) to 3.75 ns (ss_hot); at 100 uA at least 3.24 ns high and 5.61 ns low (CI, extracted core). The routed counter's ring flops meet them with 0.737 ns of pulse-width slack at the worst (flow bench in CI).

Review of the changed ring
--------------------------

The replica clamp, the cascoded copy mirror with its linear trim, the release sink and the squarer trip were reviewed in the same way, with the netlists, the plan and the specification. Findings 6 and 7 came from the extracted core.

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
     - A hard short that closes inside a gate lets the ring run at 2 to 2.9 times its clamped frequency for about 0.3 us before the clamp loop catches the copy.
     - high
     - None yet. The counter's timing must take the burst, or the clamp loop must be faster.
     - transient of the ring block with a copy step to 60 uA, outside CI.
     - Burst of 2 to 2.9 times the clamped frequency for about 0.3 us (run on the ring before the graded bleeders). Open, on the pending list (clamp_transient).
   * - 2
     - Clamp loop phase margin under 45 degrees at ff_cold and trim code 0, where the ring's gain is highest.
     - medium
     - 19 kOhm of rppd in series with the 1.5 pF clamp capacitor adds a zero near the crossing.
     - AC run of the clamp loop at every corner and codes 0 and 15, outside CI.
     - Phase margin at least 52.7 degrees (run on the ring before the graded bleeders).
   * - 3
     - The release spread from 1.4 to 4.0 us after en over the corners, so the first window after en could miss a fault.
     - medium
     - The hold sink went from 0.4 um to 1 um by 14 um.
     - ring and monitor benches at every corner.
     - Release 1.98 to 2.69 us after en; flag_at_enable 1 at every corner (CI).
   * - 4
     - The trim step reads 4.07 to 4.26% at the corners other than tt on the full bench.
     - low
     - None. The step is 1/27 of the untrimmed onset by width; the excess is the copy ratio's curvature.
     - onset bench at codes 7, 8 and 9 at the corners, outside CI.
     - On the pending list (trim_step); 3.8% at tt on the final ring (make onset-trim).
   * - 5
     - The clamp knee sits at 13.9 to 14.0 uA of copy at ss_cold and ss_hot, under the 15 uA target.
     - low
     - None: the count under the short still exceeds the count at 100 uA at every corner.
     - hardshort bench at every corner (hard_short_count).
     - On the pending list (clamp_level). Count under the short less the count at 100 uA: 81 (ss_cold) to 141 (ff_hot) (CI).
   * - 6
     - The squarer tripped at 0.78 V at ff_hot, above the first swings of tap, so the onset reading moved by up to 2.5 uA with small numerical changes.
     - medium
     - The squarer's nmos limiter has twice the pmos limiter's current: trip 0.50 to 0.56 V at every corner.
     - DC sweep of the squarer at the five corners, outside CI.
     - Trip 0.497 (ff_hot) to 0.556 V (tt), DC sweep of the squarer alone.
   * - 7
     - On the extracted core the onset sigma at ss_cold was 3.57 uA over 40 samples against 2 uA, with a nominal onset of 26.4 uA against 17.6 uA on the schematic.
     - high
     - Graded bleeders: stage 4 at 1:1 with the diode, the others at 0.7 to 0.9, so the ring rests at logic levels and starts by relaxation with tap at full swing. iref back at 2 uA. Five recorded attempts in doc/attempts/onset_sigma.md; the fourth, graded at 0.6 to 0.8, failed static_8u at ss_hot in CI at commit 771cac3.
     - onset_sigma and onset_3sigma in CI; make mc.
     - See the first landing, item 1.

Sigma budget
------------

make mc-split ran the onset at ss_cold over 40 samples with mismatch on one block at a time, from the schematic, at commit c680005 with the onset bench's step-limited fall: 0.387 uA with hfs_bias alone, 1.047 uA with hfs_sense alone and 0.418 uA with hfs_ring alone, 1.19 uA in root sum square. With every block's mismatch on, the extracted core reads 1.55 uA (make mc, the same samples as CI), so the extraction adds about 0.99 uA in root sum square. The OTA offset against the header is the largest term. make model prints this budget with the reference spread over the corners and the supply term, which is under 0.2 uA.

Crossings
---------

make crossings ran the ring, freq, loop, startup and monitor benches on the schematic of commit e15ac8b (bleeders graded at 0.7 to 0.9, the benches of the CI run) at ss with 1.32 V and ff with 1.08 V at both temperatures, and at -40 C and 1.08 V with ss transistors and bcs passives (ss_fast_passives) and at 85 C and 1.32 V with ff transistors and wcs passives (ff_slow_passives). Every row held at every crossing:

- ring: 0 cycles at 8 uA, 44 (ff_low_hot) to 90 (ss_high_cold) cycles at 45 uA, copy mirror at least 208 mV inside its cascode at 100 uA;
- freq: f50 23.9 (ff_low_hot) to 49.2 MHz (ss_high_cold), monotonic, clamp frequency at most 357.8 MHz (ff_low_cold);
- loop: phase margin 57.0 (ss_fast_passives) to 65.1 degrees (ss_high_hot);
- startup: reference settled in 0.20 to 0.85 us;
- monitor: latency 2.14 us at the 10.5125 us step, no false flag, flag at enable 1.

The copy error at 4 uA reads 30.8 to 70.8% there, as at the five corners (pending). The clamp frequency at ff_low_cold, 357.8 MHz, lies above the 303.5 MHz at which the flow times ring_clk (the fast corners' clamp plus 20%). The routed counter's setup slack of 0.839 ns at 3.295 ns leaves a period of 2.46 ns at the slow Liberty corner, so setup holds there too, and the pulse widths at that crossing were not measured (pending list, clamp_transient).

Review of the model, the counter's testbench and the flow
---------------------------------------------------------

The model, the window counter's testbench and reset test, and the counter's run through the stock flow were reviewed with the specification, the plan and the RTL. Findings 1 and 2 came from the testbench and the flow themselves.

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
     - At 21 uA sensed (3.76 MHz at tt) the counter read 4 or 5 where floor(f T_gate) is 6. The ring counts from the second edge after the gate rises to the second edge after it falls, and the Gray count is taken one reference cycle after the fall, so a ring under 20 MHz loses the edges after the read.
     - medium
     - The counter is kept, since the threshold of 4 lies far below the count at 45 uA (30 at ff_hot). The model's count takes the counting time as T_gate - max(0, 2/f - 100 ns), and the datasheet states it.
     - logic bench (21 uA case), model unit tests.
     - logic.failures 0 with the model's count law; 4 misses against floor(f T_gate) before it (logic bench at tt).
   * - 2
     - The first Gray flop samples the ring count on the same clk_ref edge that raises ring_clear, so the sample holds only because the clear reaches the ring flops through a flop and the release flop's reset.
     - medium
     - None in the RTL. The flow script times the paths through the reset pins for hold, and the RTL comment says so.
     - flow bench (hold through the reset pins at the fast corner).
     - 0.495 ns of hold slack on that path (flow run, routed design).
   * - 3
     - The Gray count's eight bits cross into clk_ref with no bound on their skew, since the clock groups are asynchronous.
     - low
     - The flow's timing script lifts the clock groups for the Gray bus alone and bounds each bit's path from its ring flop to the first gray flop by one ring period, clock latencies left out, at the slow corner; the flow bench prints its worst slack, held by a row of the project's own (gray_bus_delay).
     - flow bench (gray_bus_slack_ns).
     - 2.702 ns of slack against the 3.295 ns bound, so the bits arrive within 0.6 ns of each other (CI at commit 169e496).
   * - 4
     - The freq bench reads its bins along a 10 uA/us ramp, which the sense loop lags, so f50 reads 32.9 MHz at tt against 38.2 MHz from a steady 50 uA run.
     - low
     - The model is judged against the steady run in the model bench. The freq rows hold with the offset.
     - model bench at every corner.
     - Model frequency within 1.2% of the steady run at every corner (make model at commit e15ac8b). The loop bench now measures the settling after a 4 to 50 uA step: 1.36 (ff_cold) to 1.84 us (ff_hot) against the plan's 0.3 us (CI at commit 169e496; pending list, loop_settling).
   * - 5
     - The onset bench with 100 pF of decap stopped on "timestep too small" in 7 of 80 schematic samples at ss_cold, while the ring ran down during the fall to the fine ramp at 10 ns steps.
     - high
     - A 1 ns step bound from the coarse stop to 0.5 us after the fine start.
     - make mc-split (120 runs) and make mc (200 runs).
     - No failed run in 320 (make mc-split and make mc at commit c680005 with the change).
   * - 6
     - The model's count error read 2.13 to 2.19 LSB against the 2 LSB stretch row while it counted the synchronizer's loss as a second count of quantization.
     - low
     - The loss is in the model's count law (finding 1), so the quantization is the window edge's one count.
     - model bench (count_error, stretch).
     - 1.13 to 1.19 LSB with the jitter estimate (make model at commit e15ac8b).

Review of the drawn core
------------------------

The landing at commit 9cff774 was reviewed against the specification, the plan and its CI record, with the drawn core's GDS and extraction. Each finding below names the failing case that showed it. The fourth revision repairs them and draws hfs_bias, hfs_squarer and hfs_ctrl, so that every row of the whole monitor runs on all five blocks' extraction (the extracted monitor). "CI" here is the full run of .ci/run on a clean clone at commit 73ebe09.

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
     - The model was a table per corner with no supply or temperature in it. At ff_hot its fitted shape (2.67) no longer tracked supply over trip voltage (5.73), so it could not be evaluated at ff with 1.08 V and -40 C.
     - high
     - Each static parameter of the model (bleeder currents, the stages' pull-up per copy, trip voltage, stage capacitance, static clamp and the copy error at each current) and the ring's dynamics s and t_0 is a plane in supply and temperature, fitted over three points of the corner's process that exclude the corner's own supply and temperature. The law puts the trip voltage, the bleeders and the mirrors in the equation, t_k = C V_trip / (s m_k (I - I_bleed,k)). make model-crossings runs the same bench at the crossings.
     - model bench at every corner in CI (model_onset, model_freq); make model-crossings; model unit tests (a plane through linear data returns the off-grid value, a grid point at the corner fails).
     - Model onset within 1.80% of the transistors (ff_hot, CI). make model-crossings was not run on the model's final form, so its agreement at the crossings is not recorded (pending list, model_crossings). Five recorded attempts in doc/attempts/model_freq.md.
   * - 2
     - model_freq was judged at 50 uA alone, between staircase points of the fit, and the clamp was never compared: 167.1 MHz in the model against 178 MHz on the freq bench at tt.
     - medium
     - The figure is the worst of whole-circuit runs at 25, 50 and 100 uA and at the clamp (300 uA sensed), each current read once the sense loop has settled, and the clamp 0.9 to 1.2 us after its step, before the clamp loop has settled at the slow corners. The logic bench's clamp case is the freq bench's 178 MHz at tt on the extracted core (CI at commit 169e496).
     - model bench at every corner in CI; logic bench.
     - Worst 46.9% (clamp at ff_cold: 302.5 MHz in the model against 206.0 MHz); at tt every point within 8.6%, at 50 uA every corner within 9.6% (CI). The row is unmet at the clamp and stands on the pending list (model_freq). logic.failures 0 (CI).
   * - 3
     - hfs_counter.sdc timed ring_clk at 303.5 MHz while make crossings read a settled clamp of 357.8 MHz and the hard-short burst reaches about 440 MHz.
     - high
     - The SDC takes the period and the shortest high and low times of each process from named runs: the fast Liberty at the ff burst of the hard-short bench (2.26 ns, 0.98 ns high, 1.28 ns low), the slow Liberty at the settled clamp of ss with 1.32 V and -40 C (make crossings' freq bench: 323.9 MHz, 1.063 ns high, 1.447 ns low, the highest ss figure). The flow builds the tree at the fast figure and times setup at both Liberty corners. The counter met both, so it is unchanged.
     - flow bench in CI: setup at the slow and the fast corner (flow_setup, ring_clock_fast_setup), hold, pulse widths and the Gray bus.
     - Setup slack 1.042 ns at the slow corner and 3.088 ns, 1.358 ns at the fast corner and 2.26 ns, hold slack 0.127 ns, pulse-width slack 0.820 ns, Gray bus slack 2.016 ns, no violation (CI). clamp_transient left the pending list.
   * - 4
     - make layout drew the GDS and ran the project's own rules, while DRC, LVS and the extracted re-simulation ran only inside make test.
     - medium
     - make gds draws every block and runs layout/rules.py; make layout runs ``signoff run`` on every configuration of kind analog after it.
     - make layout.
     - SIGNOFF PASS for hfs_sense, hfs_ring, hfs_bias, hfs_squarer and hfs_ctrl (make layout at the working tree of commit 3fcc692, and CI).
   * - 5
     - xmfs1 and xmfs2 sat 39.8 um apart at the ends of the sink row with no dummies. A 1% change in xmfs2 moved the copy at 20 uA from +0.28% to -7.05% (sense offset bench, tt, schematic).
     - medium
     - The follower sinks are halves (16.5 um by 11 um, each with its own footer half) in A B B A order at the middle of the sink row, with the tail and its diode at the ends.
     - layout/rules.py (group "follower sinks"), LVS of hfs_sense.
     - Gate centroids of the two sinks 0.000 um apart against a tolerance of 3.320 um; LVS match (make layout).
   * - 6
     - Moving MS to the end of the header row, 18.6 um off the header's centroid, passed DRC, LVS, extraction and header_drawn.
     - medium
     - layout/rules.py computes the gate-area centroid of each side of every matched group named in layout/BLOCK_groups.toml and fails where two sides lie more than a quarter of the group's gate pitch apart. The drawing scripts place every matched device under its schematic name, a property of the GDS instance.
     - unit test that applies tests/cases/sense_off_centroid.patch to a copy, draws it and runs the check; the check on every block in make gds.
     - The patched sense stage fails with its sides 18.6 um apart; every group of the five blocks reads 0.000 um (make gds).
   * - 7
     - vdd_dom left hfs_sense on a 0.26 um Metal2 line, which the kit's process specification (Maximum Current Densities) rates at 0.6 mA, while the hard short puts 0.73 mA through it at ff_cold.
     - medium
     - The vdd_dom line is 0.6 um of Metal2 and the header's vdd tie 1.4 um of Metal1, both rated for 1 mA. layout/rules.py checks that each high-current net named in the groups files joins its port to its devices through metal and vias rated for its current, the last hop to each device through one strap: vdd and vdd_dom at 1 mA in hfs_sense, at 2 mA in hfs_ctrl.
     - layout/rules.py in make gds; unit tests (a neck in series fails, too few vias fail, a port on a narrow line fails).
     - Every named net passes (make gds).
   * - 8
     - The datasheet had no onset against trim code, its frequency plot set the steady model beside a ramp that lags the sense loop, and its conditions of use did not say how steady the supply must be. A 50 mV step of vdd and vdda with 1 nF on vdd_dom and 4 uA raised the flag in one window at ss_hot (extracted core at 9cff774).
     - medium
     - The datasheet plots the onset against trim code at every corner (make onset-trim), the steady transistor points of the model bench beside the model, and names the view and the run in each caption. make supply-slew raises vdd and vdda by 50 mV at 2 to 500 mV/us at ss_hot with 1 nF and 4 uA on the domain.
     - make onset-trim, make supply-slew, make datasheet.
     - Onset from 13.62 (code 0) to 24.96 uA (code 15) at tt, a mean step of 3.79 (ss_cold) to 3.86% (ff_hot) of the untrimmed onset (make onset-trim at commit 73ebe09). No window flagged up to 20 mV/us, one at 50 and 500 mV/us, at one phase of the window (make supply-slew at commit 73ebe09). A 50 mV rise at 20 mV/us puts 20 uA through the header for 2.5 us and can flag a window, depending on the window's phase; a supply that keeps rising must stay under about 10 mV/us, where 1 nF draws 10 uA, inside the onset's margin over a 4 uA domain at ss_hot.
   * - 9
     - The clamp loop's stability was last shown on the ring before the graded bleeders (52.7 degrees), outside CI.
     - medium
     - A command bench breaks the loop at the shunt's gate in the extracted ring's netlist, which it gives a port of its own, and takes the loop gain by series voltage injection there, the gate being a far higher impedance than the clamp node's 1.5 pF. It runs at trim codes 0 and 15 and 20, 40 and 80 uA of copy, 13 s a corner, so it is a row of the project's own.
     - clamp_loop bench at every corner in CI (clamp_loop_margin, at least 45 degrees); unit tests on the margin and the netlist edit.
     - Phase margin 55.73 (ff_cold) to 65.05 degrees (ss_hot), worst at code 0 and 80 uA of copy at every corner (CI).
   * - 10
     - The copy array's drain sides alternate by column, the README gave the stage nodes as 19.1 to 19.4 fF and called the starve group with the replica common-centroid, the model bench printed a quantization of 2 LSB, and copy_error had no out_of_reach records.
     - low
     - The README gives 18.90 to 19.29 fF (signoff extract of hfs_ring) and places the replica 3.82 um off the starve group's centre, the model bench prints 1 LSB, and copy_error carries five out_of_reach records. The drain sides are not redrawn.
     - README; model bench; signoff/hardfaultsense.toml.
     - The drain sides stand on the pending list (copy_array_drains).
   * - 11
     - Documents gave 20 mV/us slew, no rule for en at power-up, vdda as all supply current, an unsettled clamp column as steady.
     - low
     - 10 mV/us; en after supplies settle; power-down row and clamp caption reworded.
     - README, datasheet.
     - No run.

The three blocks drawn in this revision each have a configuration of kind analog with their locked row, and a planted layout fault: the bypass gate strap left on en_n (tests/faults/bypass_gate_on_en_n.patch), which LVS of hfs_ctrl reports. Two more faults were met while drawing them, the whole monitor's simulation time and the reference's slower settling once extracted (design notes).

.. list-table::
   :header-rows: 1

   * - Block
     - Locked row
     - Worst over the five corners
   * - hfs_bias
     - bias_startup_drawn, at most 2 us
     - 1.086 us at ss_cold (CI)
   * - hfs_squarer
     - freq_50u_squarer_drawn, at least 10 MHz
     - 27.17 MHz at ff_hot (CI)
   * - hfs_ctrl
     - bypass_drop_drawn, at most 30 mV
     - 25.89 mV at ss_hot (CI)

CI time
-------

The full ``signoff run`` of .ci/run on a clean clone at commit 73ebe09, with an empty HOME, took 64 minutes of wall time on 8 cores and ended SIGNOFF OPEN for hardfaultsense, with the copy error and the model's frequency its open rows, and SIGNOFF PASS for hfs_sense, hfs_ring, hfs_bias, hfs_squarer and hfs_ctrl. Each run is one ngspice thread, or one command whose simulations run one after another, so a run's CPU time is taken as the time from its deck or command line to the end of its log in the run folders (doc/ci_time.py), with eight runs at once. Over all runs of the six configurations that is 298.1 CPU minutes, against the budget of 150 in the plan's CI line; ``time`` over the whole of .ci/run, with the build and the unit tests, read 299.3 minutes of user and 2.0 of system time. On a 2-core machine the runs would take about 150 minutes, over CI's limit of 120. The budget stands on the pending list (ci_time), and doc/attempts/ci_time.md records what was tried. CI at commit 169e496, with hfs_bias, hfs_squarer and hfs_ctrl from their schematics and the model at one point a corner, summed 141.2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run (s)
   * - onset
     - 200
     - 81.3
     - 38
   * - hardshort
     - 5
     - 45.4
     - 760
   * - trim_bits_swapped (fault)
     - 5
     - 41.3
     - 582
   * - model
     - 5
     - 38.9
     - 505
   * - monitor
     - 5
     - 30.0
     - 454
   * - freq
     - 5
     - 21.7
     - 331
   * - ring
     - 5
     - 8.2
     - 109
   * - domain
     - 1
     - 6.9
     - 412
   * - ring_drawn (hfs_ring)
     - 5
     - 5.0
     - 76
   * - current
     - 5
     - 5.0
     - 69
   * - squarer_drawn (hfs_squarer)
     - 5
     - 4.8
     - 74
   * - startup_kick_on_run (fault)
     - 5
     - 2.9
     - 39
   * - loop
     - 5
     - 2.3
     - 33
   * - flow
     - 1
     - 1.6
     - 96
   * - header
     - 1
     - 1.2
     - 73
   * - clamp_loop
     - 5
     - 1.0
     - 14
   * - bias_drawn (hfs_bias)
     - 5
     - 0.2
     - 3
   * - startup
     - 5
     - 0.2
     - 3
   * - header_drawn (hfs_sense)
     - 1
     - 0.1
     - 6
   * - bypass_drawn (hfs_ctrl)
     - 5
     - 0.1
     - 1
   * - bypass
     - 5
     - 0.0
     - 1
   * - flag_compare_strict (fault)
     - 1
     - 0.0
     - 0
   * - logic
     - 1
     - 0.0
     - 0
   * - total
     - 286
     - 298.1
     - (sum)

Against commit 169e496 the onset bench grew from 47.0 to 81.3 CPU minutes, the hard-short bench from 28.4 to 45.4, the monitor from 17.9 to 30.0 and the freq bench from 14.5 to 21.7, from the extraction of all five blocks. The model bench grew from 7.2 to 38.9 and the fault that reruns it from 7.5 to 41.3, from its grid of three supplies and temperatures and its steady references at four currents, whose windows open once the sense loop has settled, or, for the clamp, once its burst is over.

hardfaultsense onset, sensed current at the first full ring cycle

.include analog/hfs_analog.spice
* rshunt gives every node 1 pS to ground: one ff_cold sample stopped on "timestep too
* small" without it, and the onset moves by under 0.001 uA with it (design notes,
* onset bench step limit)
.option method=gear reltol=1e-3 rshunt=1e12
.param rate=0.2 approach_rate=2 code=8
.csparam supply_level={vdd}
.csparam fine_rate={rate}
.csparam approach_rate={approach_rate}

* supplies, up from zero in 0.1 us, so the run starts from the trivial operating point
* (design notes, onset bench operating point)
vvdd vdd 0 pwl(0 0 0.1u {vdd})
vvdda vdda 0 pwl(0 0 0.1u {vdd})

* enable after 1.2 us, once the ring release has precharged from the supply, and the
* trim code's bits through 1 kOhm
venable enable_source 0 pwl(0 0 1.2u 0 1.3u {vdd})
renable enable_source en 1k
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3_source 0 {vdd * floor(code / 8)}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* domain: 8 uA by 3 us, then approach_rate uA/us
* Once the ring has first run, the control section rewrites the ramp to fall to the
* fine start in 1 us and rise from there at rate uA/us to 48 uA.
* 100 pF of decap keeps the header time constant near 0.1 us, so the header current
* lags the fine ramp by about 0.02 uA and the ring stops soon after the fall.
isense vdd_dom 0 pwl(0 0 3u 8u {3u + 40u / approach_rate} 48u)
cdomain vdd_dom 0 100p

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
cclock ring_clk 0 5f

* step limit
* ngspice fixes the limit for a whole transient, so this element bounds the step to
* limit_gate times 1 ns, and leaves the 10 ns of the tran line while the gate is low.
* The ring starts by relaxation once its strongest bleeder gives way, which 10 ns steps
* follow, and once it runs the squarer needs 1 ns (design notes, onset bench step limit).
.model step_limit step_limit unit=1n
vlimit limit_gate 0 dc 0
nlimit limit_gate 0 step_limit

.save v(ring_clk) v(xdut.tap)

.control
pre_osdi $ROOT/build/osdi/step_limit.osdi
let high = 0.9 * supply_level
let low = 0.1 * supply_level
let half = 0.5 * supply_level
let margin = 4.2
let settle = 1
let coarse_end = 3u + 40u / approach_rate
let run_end = coarse_end + 1u + 40u / fine_rate

* coarse pass
* approach_rate from 8 uA at 3 us, watched from 4 us, after the ring's release.
* Below the onset the ring rests with tap at a logic level, low at first and high
* once stage 5's weaker bleeder gives way, so ring_clk may rise once; its first fall
* after a rise is the ring running.
stop when time > 4u
tran 0.2n $&run_end 0 10n
delete all
stop when v(ring_clk) > $&high
stop when time > $&coarse_end
resume
delete all
stop when v(ring_clk) < $&low
stop when time > $&coarse_end
resume
delete all
let run_time = time[length(time) - 1]
if run_time > coarse_end - 1n
  echo "error: the ring did not run up to 48 uA in the coarse pass"
else
  let coarse_ua = 8 + approach_rate * (run_time - 3u) * 1e6
  let fine_from = coarse_ua - margin
  if fine_from < 9
    let fine_from = 9
  end
  echo "coarse pass: ring running at $&coarse_ua uA, fine ramp from $&fine_from uA"

  * fine ramp in the same run
  * The domain falls margin below the coarse reading, where the ring stops again, and
  * then rises at rate. ring_clk must make no edge in the microsecond before the ramp
  * has risen by settle, or the run fails.
  let fine_start = run_time + 1u
  let fine_end = fine_start + (48 - fine_from) / fine_rate * 1u
  let arm_time = fine_start + settle / fine_rate * 1u
  let fine_amp = fine_from * 1u
  * The new ramp leaves the coarse one 20 ns after the stop, so that no corner of the
  * ramp falls on the time at which the transient resumes.
  let hold_time = run_time + 20n
  let hold_amp = (8 + approach_rate * (hold_time - 3u) * 1e6) * 1u
  alter isense pwl = [ 0 0 3u 8u $&hold_time $&hold_amp $&fine_start $&fine_amp $&fine_end 48u ]

  * 1 ns steps while the ring stops
  * With 10 ns steps, 7 of 80 schematic samples at ss_cold stopped on "timestep too
  * small" while the ring ran down during the fall (design notes, onset bench step limit).
  alter vlimit dc = 1
  let settled = fine_start + 0.5u
  stop when time > $&settled
  resume
  delete all
  alter vlimit dc = 0
  stop when time > $&arm_time
  resume
  delete all
  let last = length(time) - 1
  let before = last - 1
  let level = v(ring_clk) gt half
  let earlier = level[0,$&before]
  let later = level[1,$&last]
  let stamp = time[1,$&last]
  let quiet_from = arm_time - 1u
  let edges = mean((later ne earlier) * (stamp gt quiet_from)) * last
  let rest_high = level[$&last]
  if edges > 0.5
    echo "error: ring_clk made $&edges edges in the microsecond before the fine ramp rose by $&settle uA"
  else
    * first full cycle from rest: fall, rise, fall from a high rest, or rise, fall,
    * rise from a low one, with a 1 ns step limit from the first edge on
    if rest_high > 0.5
      stop when v(ring_clk) < $&low
    else
      stop when v(ring_clk) > $&high
    end
    stop when time > $&fine_end
    resume
    delete all
    let start_time = time[length(time) - 1]
    let start_ua = fine_from + fine_rate * (start_time - fine_start) * 1e6
    echo "fine pass: first edge of ring_clk at $&start_ua uA"
    alter vlimit dc = 1
    let now = start_time
    if now < fine_end
      if rest_high > 0.5
        stop when v(ring_clk) > $&high
      else
        stop when v(ring_clk) < $&low
      end
      stop when time > $&fine_end
      resume
      delete all
    end
    let now = time[length(time) - 1]
    if now < fine_end
      if rest_high > 0.5
        stop when v(ring_clk) < $&low
      else
        stop when v(ring_clk) > $&high
      end
      stop when time > $&fine_end
      resume
      delete all
    end
    let finish = time[length(time) - 1]
    if finish < fine_end - 1u
      let onset_ua = fine_from + fine_rate * (finish - fine_start) * 1e6
      echo "onset_ua = $&onset_ua"
    else
      echo "error: no full ring cycle up to 48 uA"
    end
  end
end
.endc
.end

hardfaultsense whole monitor, flag latency and quiet windows

.include analog/hfs_analog.spice
.include benches/hfs_counter.inc
.option method=gear reltol=1e-3
.csparam supply_level={vdd}
* The step comes at the worst phase of the 1.9 us window that make latency-phase found,
* 10.5125 us, where a partial window ends just short of the threshold (design review,
* flag latency against phase)
.param step_time=10.5125u
.csparam step_at={step_time}

* supplies ramp in 1 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdda vdda 0 pwl(0 0 1u {vdd})

* test controller: clock, reset and enable through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk_ref 1k
vreset reset_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
rreset reset_source rst_n 1k
venable enable_source 0 pwl(0 0 1.5u 0 1.501u {vdd} 15u {vdd} 15.001u 0 16.5u 0 16.501u {vdd})
renable enable_source en 1k
vtrim_high trim_high 0 pwl(0 0 1u {vdd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k

* domain: 4 uA, then a step to 50 uA just before a gate closes
* the step stays on while en falls and rises again, so the last window
* starts with the fault already present behind the full decap
isense vdd_dom 0 pwl(0 0 1u 4u {step_time} 4u {step_time + 10n} 50u)
cdomain vdd_dom 0 1n

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
xcounter clk_ref rst_n en ring_clk count0 count1 count2 count3 count4 count5 count6 count7
+ flag valid vdda 0 hfs_counter_cosim

* 1 ns from 0.1 us before the step, 10 ns through the start-up and the quiet windows
.param limit_from={step_time - 0.1u}
.include benches/step_limit.inc

.save v(flag) v(valid) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7)
.tran 0.2n 22.5u 0 10n

.control
pre_osdi $ROOT/build/osdi/step_limit.osdi
run
let middle = supply_level / 2
let code = (v(count0) gt middle) + 2 * (v(count1) gt middle) + 4 * (v(count2) gt middle)
+ + 8 * (v(count3) gt middle) + 16 * (v(count4) gt middle) + 32 * (v(count5) gt middle)
+ + 64 * (v(count6) gt middle) + 128 * (v(count7) gt middle)
let step = step_at

* published windows before the step
meas tran first_valid when v(valid)=$&middle rise=1
let false_flags = 0
let windows = 0
let sample = first_valid + 0.1u
while sample < step
  meas tran flag_level find v(flag) at=$&sample
  if flag_level > middle
    let false_flags = false_flags + 1
  end
  let windows = windows + 1
  let sample = sample + 1.9u
end
echo "quiet_windows = $&windows"
echo "false_flags = $&false_flags"

* latency from the step
meas tran flag_rise when v(flag)=$&middle rise=1 from=$&step
let flag_latency_us = (flag_rise - step) * 1e6
echo "flag_latency_us = $&flag_latency_us"
meas tran count find code at=14u
echo "count = $&count"

* enable with the fault present
meas tran valid_again when v(valid)=$&middle rise=1 from=16.5u
let sample = valid_again + 0.1u
meas tran flag_again find v(flag) at=$&sample
let flag_at_enable = flag_again gt middle
let enable_to_flag_us = (valid_again - 16.5u) * 1e6
echo "flag_at_enable = $&flag_at_enable"
echo "enable_to_valid_us = $&enable_to_flag_us"
.endc
.end

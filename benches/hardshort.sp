hardfaultsense hard short of the domain against 100 uA sensed

.include analog/hfs_analog.spice
.include benches/hfs_counter.inc
.option method=gear reltol=1e-3
.csparam supply_level={vdd}

* supplies ramp in 1 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdda vdda 0 pwl(0 0 1u {vdd})

* test controller: clock, reset and enable through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk_ref 1k
vreset reset_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
rreset reset_source rst_n 1k
venable enable_source 0 pwl(0 0 1.5u 0 1.501u {vdd})
renable enable_source en 1k
vtrim_high trim_high 0 pwl(0 0 1u {vdd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k

* domain: 4 uA, 100 uA for the first published window, then shorted to vss through 100 ohm
* The first published window gates from 5.05 to 6.65 us, and the short closes in the
* gap after it, so the next window counts the clamped ring. 100 pF of decap keeps
* the header time constant near 0.1 us.
isense vdd_dom 0 pwl(0 0 1u 4u 4u 4u 4.5u 100u)
cdomain vdd_dom 0 100p
sshort vdd_dom short_top short_control 0 short_switch
.model short_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vshort_control short_control 0 pwl(0 0 6.7u 0 6.71u 1)
rshort short_top 0 100

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
xcounter clk_ref rst_n en ring_clk count0 count1 count2 count3 count4 count5 count6 count7
+ flag valid vdda 0 hfs_counter_cosim

* 1 ns from 4.4 us, before the step to 100 uA
.param limit_from=4.4u
.include benches/step_limit.inc

.save v(flag) v(valid) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7) v(ring_clk) v(vdda)
.tran 0.2n 9u 0 10n

.control
pre_osdi $ROOT/build/osdi/step_limit.osdi
run
wrdata hardshort.txt v(ring_clk) v(vdda)
let middle = supply_level / 2
let code = (v(count0) gt middle) + 2 * (v(count1) gt middle) + 4 * (v(count2) gt middle)
+ + 8 * (v(count3) gt middle) + 16 * (v(count4) gt middle) + 32 * (v(count5) gt middle)
+ + 64 * (v(count6) gt middle) + 128 * (v(count7) gt middle)

* first published window at 100 uA, then the window under the short
meas tran first_valid when v(valid)=$&middle rise=1
let reference_time = first_valid + 0.1u
let short_time = reference_time + 1.9u
meas tran short_flag_level find v(flag) at=$&short_time
let flag_short = short_flag_level gt middle
echo "flag_short = $&flag_short"

foreach case reference short
  let at_time = {$case}_time
  meas tran count find code at=$&at_time
  echo "count_{$case} = $&count"
  let count_{$case} = count
end
let count_margin = count_short - count_reference
echo "count_margin = $&count_margin"
.endc
.end

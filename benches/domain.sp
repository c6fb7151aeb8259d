hardfaultsense bench domain of standard cells, without and with a stuck-on nmos

.include analog/hfs_analog.spice
.include benches/hfs_counter.inc
.include benches/bench_domain.inc
.option method=gear reltol=1e-3
.csparam supply_level={vdd}

* supplies ramp in 1 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdda vdda 0 pwl(0 0 1u {vdd})

* test controller: clock, reset and enable through 1 kOhm
* en falls after the clean windows and rises again with the fault present
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk_ref 1k
vreset reset_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
rreset reset_source rst_n 1k
venable enable_source 0 pwl(0 0 1.5u 0 1.501u {vdd} 9.5u {vdd} 9.501u 0 10.5u 0 10.501u {vdd})
renable enable_source en 1k
vtrim_high trim_high 0 pwl(0 0 1u {vdd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k

* domain and its fault
* The bench switch connects the fault while en is low, so the monitor is
* enabled onto a domain that is already faulty.
xdomain vdd_dom 0 bench_domain
sfault vdd_dom fault_top fault_control 0 fault_switch
.model fault_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vfault_control fault_control 0 pwl(0 0 9.7u 0 9.8u 1)
xfault fault_top 0 bench_fault

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
xcounter clk_ref rst_n en ring_clk count0 count1 count2 count3 count4 count5 count6 count7
+ flag valid vdda 0 hfs_counter_cosim

* step limit
* 1 ns through the power-up and en, 10 ns while the clean domain rests, and 1 ns again
* from 9.6 us, before the fault closes. 10 ns steps stopped the power-up of the
* domain's cells on "timestep too small".
.model step_limit step_limit unit=1n
vlimit limit_gate 0 pwl(0 1 2u 1 2.001u 0 9.6u 0 9.601u 1)
nlimit limit_gate 0 step_limit

.save v(flag) v(valid) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7)
.tran 0.2n 16.8u 0 10n

.control
pre_osdi $ROOT/build/osdi/step_limit.osdi
run
let middle = supply_level / 2

* a let in the control language takes > as output redirection, hence gt
let code = (v(count0) gt middle) + 2 * (v(count1) gt middle) + 4 * (v(count2) gt middle)
+ + 8 * (v(count3) gt middle) + 16 * (v(count4) gt middle) + 32 * (v(count5) gt middle)
+ + 64 * (v(count6) gt middle) + 128 * (v(count7) gt middle)

* clean domain: every published window up to en falling
meas tran first_valid when v(valid)=$&middle rise=1
meas tran clean_flag_high max v(flag) from=$&first_valid to=9.5u
let flag_clean = clean_flag_high gt middle
echo "flag_clean = $&flag_clean"

* faulty domain: the first published window after en rises again
meas tran valid_again when v(valid)=$&middle rise=1 from=10.5u
let sample = valid_again + 0.1u
meas tran fault_flag_level find v(flag) at=$&sample
let flag_fault = fault_flag_level gt middle
echo "flag_fault = $&flag_fault"

let clean_time = 9.3u
let fault_time = sample
foreach case clean fault
  let at_time = {$case}_time
  meas tran count find code at=$&at_time
  echo "count_{$case} = $&count"
end
.endc
.end

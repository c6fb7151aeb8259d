hardfaultsense supply ramp during a measurement, windows flagged on a quiet domain

.include analog/hfs_analog.spice
.include benches/hfs_counter.inc
.option method=gear reltol=1e-3
.csparam supply_level={vdd}
* slew in mV/us of a 50 mV rise of vdd and vdda, once the windows run
.param slew=10 rise_at=8u
.param rise_time={50m / (slew * 1k)}
.csparam rise_end={rise_at + rise_time}
.csparam slew_mv_per_us={slew}

* supplies ramp in 1 us, then rise by 50 mV at the slew
vvdd vdd 0 pwl(0 0 1u {vdd} {rise_at} {vdd} {rise_at + rise_time} {vdd + 50m})
vvdda vdda 0 pwl(0 0 1u {vdd} {rise_at} {vdd} {rise_at + rise_time} {vdd + 50m})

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

* quiet domain, 4 uA behind the largest decap of the conditions of use
isense vdd_dom 0 pwl(0 0 1u 4u)
cdomain vdd_dom 0 1n

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
xcounter clk_ref rst_n en ring_clk count0 count1 count2 count3 count4 count5 count6 count7
+ flag valid vdda 0 hfs_counter_cosim

* 1 ns from the rise on, in case the ring runs
.param limit_from={rise_at}
.include benches/step_limit.inc

.save v(flag) v(valid) i(vvdd)
.tran 0.2n {rise_at + rise_time + 4u} 0 10n

.control
pre_osdi $ROOT/build/osdi/step_limit.osdi
run
let middle = supply_level / 2
meas tran first_valid when v(valid)=$&middle rise=1
let flagged = 0
let windows = 0
let sample = first_valid + 0.1u
let last = time[length(time) - 1]
while sample < last
  meas tran flag_level find v(flag) at=$&sample
  if flag_level > middle
    let flagged = flagged + 1
  end
  let windows = windows + 1
  let sample = sample + 1.9u
end
* vvdd sources the header current, so its branch current is negative
meas tran header_peak min i(vvdd) from=8u to=$&rise_end
let header_peak_ua = -header_peak * 1e6
echo "slew_mv_per_us = $&slew_mv_per_us"
echo "header_peak_ua = $&header_peak_ua"
echo "windows = $&windows"
echo "flagged_windows = $&flagged"
.endc
.end

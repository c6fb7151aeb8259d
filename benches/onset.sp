hardfaultsense onset, sensed current at the first full ring cycle

.include analog/hfs_analog.spice
.option method=gear reltol=1e-4
.param rate=0.2 finish_time={3u + 40u / rate}
.csparam supply_level={vdd}
.csparam ramp_rate={rate}
.csparam ramp_end={finish_time}

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* enable and trim code 8
venable enable_source 0 pwl(0 0 0.2u 0 0.3u {vdd})
renable enable_source en 1k
vtrim_high trim_high 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k

* domain: 8 uA by 3 us, then a ramp of rate uA/us to 48 uA
* 0.2 uA/us keeps the overshoot of the first cycle below 0.5 uA
isense vdd_dom 0 pwl(0 0 3u 8u {finish_time} 48u)
cdomain vdd_dom 0 1n

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
cclock ring_clk 0 5f

.save v(ring_clk)

.control
let high = 0.9 * supply_level
let low = 0.1 * supply_level
let stop_time = ramp_end

* stop at rise, fall and rise of ring_clk
* The step limit is 1 ns, as in the other ring benches. With 10 ns one ff_hot
* sample read 2.3 uA late, and limits of 2 to 4 ns were off by up to 1.9 uA.
stop when v(ring_clk) > $&high
tran 0.2n $&stop_time 0 1n
delete all
stop when v(ring_clk) < $&low
resume
delete all
stop when v(ring_clk) > $&high
resume
delete all

let last = length(time) - 1
let finish = time[last]
if finish < stop_time - 1u
  let onset_ua = 8 + ramp_rate * (finish - 3u) * 1e6
  echo "onset_ua = $&onset_ua"
else
  echo "error: no full ring cycle up to 48 uA"
end
.endc
.end

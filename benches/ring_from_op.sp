hardfaultsense ring started from an operating point at 45 uA

.include analog/hfs_analog.spice
.option method=gear reltol=1e-4
.csparam supply_level={vdd}

* everything on from the operating point, with no ramp
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
venable en 0 {vdd}
vtrim_high trim_high 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k
isense vdd_dom 0 45u
cdomain vdd_dom 0 1n

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
cclock ring_clk 0 5f

.save v(ring_clk)

.control
let middle = supply_level / 2
foreach limit 10n 1n
  tran 0.2n 3u 0 $limit
  linearize v(ring_clk)
  let high = v(ring_clk) gt middle
  let points = length(high)
  let later = high[1, points - 1]
  let earlier = high[0, points - 2]
  let rises = mean((later - earlier) gt 0) * (points - 1)
  echo "cycles_step_{$limit} = $&rises"
end
.endc
.end

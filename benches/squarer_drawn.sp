hardfaultsense drawn squarer, ring clock frequency at 50 uA sensed

.include analog/hfs_ctrl.spice
.include analog/hfs_bias.spice
.include analog/hfs_sense.spice
.include analog/hfs_ring.spice
.option method=gear reltol=1e-3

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

* domain: 10 uA, below the onset, until the ring is released by 3.2 us, then 50 uA from 3.6 us
* 100 pF of decap keeps the header time constant near 0.1 us
isense vdd_dom 0 pwl(0 0 1u 10u 3.2u 10u 3.6u 50u 6.2u 50u)
cdomain vdd_dom 0 100p

xctrl en vdd vdda 0 vdd_dom pd pdb hfs_ctrl
xbias vdda 0 pd pdb iref iota iclp hfs_bias
xsense vdd vdda 0 vdd_dom icopy iota pd pdb hfs_sense
xring vdda 0 icopy iref iclp pd pdb trim0 trim1 trim2 trim3 tap hfs_ring
xsquarer vdda 0 tap pd ring_clk hfs_squarer

* wire loads between blocks, as in the top netlist
cw_pd pd 0 20f
cw_pdb pdb 0 20f
cw_iref iref 0 10f
cw_iota iota 0 10f
cw_iclp iclp 0 10f
cw_icopy icopy 0 10f
cw_tap tap 0 3f
cw_ring_clk ring_clk 0 10f

* counter clock pin
cclock ring_clk 0 5f

* 1 ns from 2.1 us, before the ring is released
.param limit_from=2.1u
.include benches/step_limit.inc

.save v(ring_clk) v(vdda)
.tran 0.2n 6.2u 0 10n

.control
pre_osdi $ROOT/build/osdi/step_limit.osdi
run

* full-swing cycles over the last microsecond, 1.6 us after the ramp, as rises
* through 90% and falls through 10% of the supply, which must agree
let level = v(vdda)[length(time) - 1]
let last = length(time) - 1
let before = last - 1
let inside = (time[1,$&last] ge 5.2e-6) * (time[1,$&last] le 6.2e-6)
let high = v(ring_clk) gt 0.9 * level
let low = v(ring_clk) lt 0.1 * level
let rises = floor(mean((high[1,$&last] gt high[0,$&before]) * inside) * last + 0.5)
let falls = floor(mean((low[1,$&last] gt low[0,$&before]) * inside) * last + 0.5)
echo "full-swing rises $&rises, falls $&falls"
let f50_mhz = 0
if rises > 2 & abs(rises - falls) < 2
  let threshold = 0.9 * level
  meas tran first_rise when v(ring_clk)=$&threshold rise=1 from=5.2u
  meas tran last_rise when v(ring_clk)=$&threshold rise=$&rises from=5.2u
  let f50_mhz = (rises - 1) / (last_rise - first_rise) / 1e6
end
echo "f50_mhz = $&f50_mhz"
.endc
.end

hardfaultsense model reference, whole circuit at steady sensed currents and at the clamp

.include @header
.include @netlist
.include @top
.option method=gear reltol=1e-3
.csparam supply_level={vdd}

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

* domain: 25 uA by 1.2 us, before the ring's release 2.0 to 2.7 us after en, then
* steps to 50 and 100 uA and to the clamp, each held until the sense loop settles
* 100 pF of decap keeps the header time constant near 0.1 us.
isense vdd_dom 0 pwl(@sensed)
cdomain vdd_dom 0 100p

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
cclock ring_clk 0 5f

* step limit
* 10 ns steps while the ring is held, 1 ns from its first edge or 4 us on
.model step_limit step_limit unit=1n
vlimit limit_gate 0 dc 0
nlimit limit_gate 0 step_limit

.save v(ring_clk) v(vdda)

.control
pre_osdi @step_limit
let high = 0.9 * supply_level
stop when v(ring_clk) > $&high
stop when time > 4u
tran 0.2n @stop 0 10n
delete all
alter vlimit dc = 1
resume
wrdata @{output}.txt v(ring_clk) v(vdda)
.endc
.end

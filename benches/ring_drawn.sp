hardfaultsense drawn ring alone, frequency at a 5 uA copy

.include analog/hfs_bias.spice
.include analog/hfs_ctrl.spice
.include analog/hfs_squarer.spice
.option method=gear reltol=1e-3

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* enable and trim code 8, through the controller's output impedance
venable enable_source 0 pwl(0 0 0.05u 0 0.15u {vdd})
renable enable_source en 1k
vtrim_high trim_high 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k

* copy: none until the ring is released, 2.0 to 2.7 us after en, then 5 uA, which is 50 uA sensed
icopy_source vdda icopy pwl(0 0 3.9u 0 4.1u 5u)

* the domain sits on vdd, so the bypass carries nothing
xctrl en vdd vdda 0 vdd pd pdb hfs_ctrl
xbias vdda 0 pd pdb iref iota iclp hfs_bias
xring vdda 0 icopy iref iclp pd pdb trim0 trim1 trim2 trim3 tap hfs_ring
xsquarer vdda 0 tap pd ring_clk hfs_squarer

* the sense stage's tail diode keeps iota at its level
xmtd iota iota 0 0 sg13_lv_nmos w=33u l=11u ng=1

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

.save v(ring_clk) v(vdda)
.tran 0.2n 6.75u 0 1n

.control
* a pause at 5.9 us leaves room for 20 cycles down to 16.7 MHz, and only a slower ring
* runs on to the end, which leaves room for them down to 10 MHz
stop when time > 5.9u
run
let half = mean(v(vdda)) / 2
let last = length(time) - 1
let before = last - 1
let high = v(ring_clk) gt half
let earlier = high[0,$&before]
let later = high[1,$&last]
let stamp = time[1,$&last]
let edges = mean((later gt earlier) * (stamp gt 4.7e-6)) * last
echo "rising edges by the pause: $&edges"
if edges < 21
  delete all
  resume
end

* 20 full cycles from 4.7 us, once the ring has settled
meas tran cycle_start when v(ring_clk)=$&half rise=1 from=4.7u
meas tran cycle_end when v(ring_clk)=$&half rise=21 from=4.7u
let f50_mhz = 20 / (cycle_end - cycle_start) / 1e6
echo "f50_mhz = $&f50_mhz"
.endc
.end

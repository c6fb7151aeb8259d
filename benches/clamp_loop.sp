hardfaultsense copy clamp loop gain, broken at the shunt's gate

.include @header
.include @netlist
.option method=gear reltol=1e-4

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* enable and the trim code, through the controller's output impedance
venable enable_source 0 {vdd}
renable enable_source en 1k
vtrim0 trim0_source 0 {vdd * @trim0}
vtrim1 trim1_source 0 {vdd * @trim1}
vtrim2 trim2_source 0 {vdd * @trim2}
vtrim3 trim3_source 0 {vdd * @trim3}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* copy above the clamp's knee
icopy_source vdda icopy dc @copy

* the domain sits on vdd, so the bypass carries nothing
xctrl en vdd vdda 0 vdd pd pdb hfs_ctrl
xbias vdda 0 pd pdb iref iota iclp hfs_bias
xring vdda 0 icopy iref iclp pd pdb trim0 trim1 trim2 trim3 tap clamp_loop hfs_ring_open
xsquarer vdda 0 tap pd ring_clk hfs_squarer
xmtd iota iota 0 0 sg13_lv_nmos w=33u l=11u ng=1
cw_pd pd 0 20f
cw_pdb pdb 0 20f
cw_iref iref 0 10f
cw_iota iota 0 10f
cw_iclp iclp 0 10f
cw_icopy icopy 0 10f
cw_tap tap 0 3f
cw_ring_clk ring_clk 0 10f
cclock ring_clk 0 5f

* ring held static with stage 4 drawing from the starve line
* The starve line, the replica, the clamp node and the shunt make the loop, and the
* stages only load the starve line, so a held ring gives its operating point.
vhold3 xring.out3 0 0
vhold4 xring.out4 0 {0.4 * vdd}

* series injection between the clamp node and the shunt's gate
* The gate is a far higher impedance than the clamp node's 1.5 pF, so the voltage
* ratio alone gives the loop gain.
vinject clamp_loop xring.clamp dc 0 ac 1

.control
set wr_singlescale
op
let shunt_gate = v(clamp_loop)
echo "shunt_gate_v = $&shunt_gate"
ac dec 20 10 1g
let loop = -v(xring.clamp) / v(clamp_loop)
let gain_db = db(loop)
let phase_deg = cph(loop) * 180 / pi
wrdata @{output}.txt gain_db phase_deg
.endc
.end

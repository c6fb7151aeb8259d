hardfaultsense model, frequency of the ring alone at a staircase of copy currents

.include @header
.include @netlist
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

* copy: below the onset until well after the ring's release, then a ramp and the staircase
icopy_source vdda icopy pwl(@copy)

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

* step limit
* 10 ns steps while the ring rests, 1 ns from the ramp on, which the squarer needs once
* the ring runs
.model step_limit step_limit unit=1n
vlimit limit_gate 0 pwl(@limit)
nlimit limit_gate 0 step_limit

.save v(ring_clk) v(vdda)

.control
pre_osdi @step_limit
tran 0.2n @stop 0 10n
wrdata @{output}.txt v(ring_clk) v(vdda)
.endc
.end

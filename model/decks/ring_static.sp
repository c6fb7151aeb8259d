hardfaultsense model, bleeder, trip, clamp and stage capacitance of the ring held static

.include @header
.include @netlist
.option method=gear reltol=1e-4

* supplies, stepped for the supply term of the onset budget
vvdd vdd 0 pwl(@supply)
vvdda vdda 0 pwl(@supply)

* enable and trim code 8, through the controller's output impedance
venable enable_source 0 pwl(@enable)
renable enable_source en 1k
vtrim_high trim_high 0 pwl(@supply)
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k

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
cclock ring_clk 0 5f

* stage nodes, every one held by a source
* A stage whose input is held low and whose node is held at v passes its pull-up
* current less its bleeder current into the source, so the copy at which that
* current crosses zero is the bleeder current as the copy sees it.
vhold1 xring.out1 0 pwl(@hold1)
vhold2 xring.out2 0 pwl(@hold2)
vhold3 xring.out3 0 pwl(@hold3)
vhold4 xring.out4 0 pwl(@hold4)
vhold5 tap 0 pwl(@hold5)

* step limit for the capacitance ramps
.model step_limit step_limit unit=1n
vlimit limit_gate 0 pwl(@limit)
nlimit limit_gate 0 step_limit

.save i(vhold1) i(vhold2) i(vhold3) i(vhold4) i(vhold5) v(xring.out4)

.control
pre_osdi @step_limit
tran 1n @stop 0 20n
wrdata @{output}.txt i(vhold1) i(vhold2) i(vhold3) i(vhold4) i(vhold5) v(xring.out4)
.endc
.end

hardfaultsense drawn control block, bypass drop with en low and a 2 mA domain

.option method=gear reltol=1e-4

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* en held low through the test controller's source impedance
venable enable_source 0 0
renable enable_source en 1k

xctrl en vdd vdda 0 vdd_dom pd pdb hfs_ctrl

* twenty small switch gates on each power-down line
cpd pd 0 600f
cpdb pdb 0 600f

* domain at its operating current
idomain vdd_dom 0 2m
cdecap vdd_dom 0 1n

.save v(vdd) v(vdd_dom)
.tran 1n 1u 0 2n

.control
run
let drop = v(vdd) - v(vdd_dom)
meas tran drop_average avg drop from=0.7u to=1u
let drop_mv = drop_average * 1000
echo "drop_mv = $&drop_mv"
.endc
.end

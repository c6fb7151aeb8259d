bypass drop and off current

.param enable_high=0 domain_current=2m hold_resistance=1e12

* supplies
vdomain vdd 0 {vdd}
vanalog vdda 0 {vdd}

* enable through the test controller's source impedance
venable enable_source 0 pwl(0 0 0.2u 0 0.202u {vdd*enable_high})
renable enable_source en 1k

xctrl en vdd vdda 0 vdd_dom pd pdb hfs_ctrl

* twenty small switch gates on each power-down line
cpd pd 0 600f
cpdb pdb 0 600f

* domain at its operating current
idomain vdd_dom 0 {domain_current}
cdecap vdd_dom 0 1n

* holds vdd_dom at a header drop of 120 mV in the second phase
* 1 Tohm leaves it out of the first phase
vhold hold 0 {vdd-0.12}
rhold vdd_dom hold {hold_resistance}

.option method=gear reltol=1e-4

.control
save v(vdd) v(vdd_dom) v(pd) v(pdb) i(vanalog) i(vdomain) i(vhold)

* en low, bypass carrying the domain
tran 1n 1u 0 2n
linearize
let first = floor(0.7u / (time[1] - time[0]))
let last = length(time) - 1
let drop_mv = mean(v(vdd)[first, last] - v(vdd_dom)[first, last]) * 1e3
let pd_enlow_v = mean(v(pd)[first, last])
let pdb_enlow_v = mean(v(pdb)[first, last])
let vdda_enlow_na = -mean(i(vanalog)[first, last]) * 1e9
echo "drop_mv = $&drop_mv"
echo "pd_enlow_v = $&pd_enlow_v"
echo "pdb_enlow_v = $&pdb_enlow_v"
echo "vdda_enlow_na = $&vdda_enlow_na"

* en high, bypass off against a 120 mV header drop
alterparam enable_high = 1
alterparam domain_current = 0
alterparam hold_resistance = 1
reset
tran 1n 2u 0 2n
linearize
let first = floor(1.5u / (time[1] - time[0]))
let last = length(time) - 1
let leak_na = mean(i(vhold)[first, last]) * 1e9
let vdd_driver_enhigh_na = -mean(i(vdomain)[first, last]) * 1e9 - leak_na
let pd_enhigh_v = mean(v(pd)[first, last])
let pdb_enhigh_v = mean(v(pdb)[first, last])
let vdda_enhigh_na = -mean(i(vanalog)[first, last]) * 1e9
echo "leak_na = $&leak_na"
echo "vdd_driver_enhigh_na = $&vdd_driver_enhigh_na"
echo "pd_enhigh_v = $&pd_enhigh_v"
echo "pdb_enhigh_v = $&pdb_enhigh_v"
echo "vdda_enhigh_na = $&vdda_enhigh_na"
.endc

.end

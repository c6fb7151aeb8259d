hardfaultsense drawn sense stage, header drop and sense headroom at 100 uA

.include analog/hfs_bias.spice
.include analog/hfs_ctrl.spice
.option method=gear reltol=1e-4

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* enable
venable enable_source 0 pwl(0 0 0.2u 0 0.3u {vdd})
renable enable_source en 1k

* domain: from rest to 100 uA, held for ten header time constants
* 100 pF of decap keeps the header time constant near 0.1 us
isense vdd_dom 0 pwl(0 0 1u 8u 2u 100u 3.5u 100u)
cdomain vdd_dom 0 100p

xctrl en vdd vdda 0 vdd_dom pd pdb hfs_ctrl
xbias vdda 0 pd pdb iref iota iclp hfs_bias
xsense vdd vdda 0 vdd_dom icopy iota pd pdb hfs_sense

.include benches/copy_load.inc

.save v(vdd) v(vdd_dom) v(xsense.sd) v(icopy)
.tran 0.2n 3.5u 0 1n

.control
run
let drop = v(vdd) - v(vdd_dom)
let headroom = v(xsense.sd) - v(icopy)
meas tran drop_average avg drop from=3u to=3.5u
meas tran headroom_average avg headroom from=3u to=3.5u
let drop_mv = drop_average * 1000
let sense_headroom_mv = headroom_average * 1000
echo "drop_mv = $&drop_mv"
echo "sense_headroom_mv = $&sense_headroom_mv"
.endc
.end

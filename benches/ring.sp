hardfaultsense ring threshold at 8 and 45 uA

.include analog/hfs_analog.spice
.option method=gear reltol=1e-3

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* enable and trim code 8, through the controller's output impedance
venable enable_source 0 pwl(0 0 0.2u 0 0.3u {vdd})
renable enable_source en 1k
vtrim_high trim_high 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k

* domain: from rest below the onset, 8 uA, then 45 uA, then 100 uA
* 100 pF of decap keeps the header time constant near 0.1 us
isense vdd_dom 0 pwl(0 0 1u 8u 5.5u 8u 6u 45u 8.5u 45u 9u 100u 9.6u 100u)
cdomain vdd_dom 0 100p

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog

* counter clock pin
cclock ring_clk 0 5f

* 1 ns from 2.2 us, before the ring is released
.param limit_from=2.2u
.include benches/step_limit.inc

.save v(ring_clk) v(vdda) v(xdut.xring.cascode) v(xdut.xring.starve) v(xdut.icopy)
.tran 0.2n 9.6u 0 10n

.control
pre_osdi $ROOT/build/osdi/step_limit.osdi
run
wrdata ring.txt v(ring_clk) v(vdda)

* copy-chain nodes at 100 uA
* Device margins need the schematic's device names, so they are in the headroom bench.
meas tran mirror_vds avg v(xdut.xring.cascode) from=9.3u to=9.6u
let starve_vsg = v(vdda) - v(xdut.xring.starve)
meas tran starve_vsg_average avg starve_vsg from=9.3u to=9.6u
meas tran copy_stack_vgs avg v(xdut.icopy) from=9.3u to=9.6u
let mirror_vds_mv = mirror_vds * 1000
let starve_vsg_mv = starve_vsg_average * 1000
let copy_stack_vgs_mv = copy_stack_vgs * 1000
echo "mirror_vds_mv = $&mirror_vds_mv"
echo "starve_vsg_mv = $&starve_vsg_mv"
echo "copy_stack_vgs_mv = $&copy_stack_vgs_mv"
.endc
.end

hardfaultsense ring threshold at 8 and 45 uA

.include analog/hfs_analog.spice
.option method=gear reltol=1e-4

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
isense vdd_dom 0 pwl(0 0 1u 8u 5.5u 8u 6u 45u 8.5u 45u 9u 100u 10u 100u)
cdomain vdd_dom 0 100p

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog

* counter clock pin
cclock ring_clk 0 5f

.save v(ring_clk) v(vdda) v(xdut.xring.mid) v(xdut.xring.starve) v(xdut.icopy)
+ @n.xdut.xring.xmnm.nsg13_lv_nmos[vds] @n.xdut.xring.xmnm.nsg13_lv_nmos[vdss]
+ @n.xdut.xring.xmps1.nsg13_lv_pmos[vds] @n.xdut.xring.xmps1.nsg13_lv_pmos[vdss]
+ @n.xdut.xring.xmps2.nsg13_lv_pmos[vds] @n.xdut.xring.xmps2.nsg13_lv_pmos[vdss]
+ @n.xdut.xring.xmps3.nsg13_lv_pmos[vds] @n.xdut.xring.xmps3.nsg13_lv_pmos[vdss]
+ @n.xdut.xring.xmps4.nsg13_lv_pmos[vds] @n.xdut.xring.xmps4.nsg13_lv_pmos[vdss]
+ @n.xdut.xring.xmps5.nsg13_lv_pmos[vds] @n.xdut.xring.xmps5.nsg13_lv_pmos[vdss]
+ v(xdut.xring.out1) v(xdut.xring.out2) v(xdut.xring.out3) v(xdut.xring.out4) v(xdut.tap)
.tran 0.2n 10u 0 1n

.control
run
wrdata ring.txt v(ring_clk) v(vdda)

* copy-chain headroom at 100 uA
meas tran mirror_vds avg v(xdut.xring.mid) from=9.5u to=10u
let starve_vsg = v(vdda) - v(xdut.xring.starve)
meas tran starve_vsg_average avg starve_vsg from=9.5u to=10u
meas tran copy_diode_vgs avg v(xdut.icopy) from=9.5u to=10u
let mirror_vds_mv = mirror_vds * 1000
let starve_vsg_mv = starve_vsg_average * 1000
let copy_diode_vgs_mv = copy_diode_vgs * 1000
echo "mirror_vds_mv = $&mirror_vds_mv"
echo "starve_vsg_mv = $&starve_vsg_mv"
echo "copy_diode_vgs_mv = $&copy_diode_vgs_mv"

* saturation margins at 100 uA
* the mirror's averaged over the ring cycles, each starve device's at the last
* rising trip point of its stage node
let mirror_margin = @n.xdut.xring.xmnm.nsg13_lv_nmos[vds] - @n.xdut.xring.xmnm.nsg13_lv_nmos[vdss]
meas tran mirror_average avg mirror_margin from=9.5u to=10u
let mirror_margin_mv = mirror_average * 1000
echo "mirror_margin_mv = $&mirror_margin_mv"
let half = mean(v(vdda)) / 2
set stage_nodes = ( xdut.xring.out1 xdut.xring.out2 xdut.xring.out3 xdut.xring.out4 xdut.tap )
let starve_margin_mv = 1000
foreach stage 1 2 3 4 5
  let margin = abs(@n.xdut.xring.xmps{$stage}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xring.xmps{$stage}.nsg13_lv_pmos[vdss])
  meas tran trip when v($stage_nodes[$stage])=$&half rise=last from=9.5u to=10u
  meas tran margin_at_trip find margin at=$&trip
  let margin_mv = margin_at_trip * 1000
  echo "starve_{$stage}_margin_mv = $&margin_mv"
  if margin_mv < starve_margin_mv
    let starve_margin_mv = margin_mv
  end
end
echo "starve_margin_mv = $&starve_margin_mv"
.endc
.end

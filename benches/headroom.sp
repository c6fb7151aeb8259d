hardfaultsense saturation margins of the ota and the copy chain

.include analog/hfs_analog.spice
.option method=gear reltol=1e-4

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

* domain: steps of 4, 10, 20, 50 and 100 uA
* 100 pF of decap keeps the header time constant near 0.1 us, and the long first
* step lets the loop settle where its bandwidth is lowest
isense vdd_dom 0 pwl(0 0 1u 4u 6u 4u 6.1u 10u 8u 10u 8.1u 20u 10u 20u 10.1u 50u 12u 50u 12.1u 100u 14u 100u)
cdomain vdd_dom 0 100p

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
cclock ring_clk 0 5f

.save v(vdda) v(xdut.xring.out1) v(xdut.xring.out2) v(xdut.xring.out3) v(xdut.xring.out4) v(xdut.tap)
+ @n.xdut.xsense.xmi1.nsg13_lv_nmos[vds] @n.xdut.xsense.xmi1.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmi2.nsg13_lv_nmos[vds] @n.xdut.xsense.xmi2.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xml1.nsg13_lv_pmos[vds] @n.xdut.xsense.xml1.nsg13_lv_pmos[vdss]
+ @n.xdut.xsense.xml2.nsg13_lv_pmos[vds] @n.xdut.xsense.xml2.nsg13_lv_pmos[vdss]
+ @n.xdut.xsense.xmt.nsg13_lv_nmos[vds] @n.xdut.xsense.xmt.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmf1.nsg13_lv_nmos[vds] @n.xdut.xsense.xmf1.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmf2.nsg13_lv_nmos[vds] @n.xdut.xsense.xmf2.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmfs1a.nsg13_lv_nmos[vds] @n.xdut.xsense.xmfs1a.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmfs2a.nsg13_lv_nmos[vds] @n.xdut.xsense.xmfs2a.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmc.nsg13_lv_pmos[vds] @n.xdut.xsense.xmc.nsg13_lv_pmos[vdss]
+ @n.xdut.xsense.xms.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh0.nsg13_lv_pmos[ids]
+ @n.xdut.xsense.xmh1.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh2.nsg13_lv_pmos[ids]
+ @n.xdut.xsense.xmh3.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh4.nsg13_lv_pmos[ids]
+ @n.xdut.xsense.xmh5.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh6.nsg13_lv_pmos[ids]
+ @n.xdut.xsense.xmh7.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh8.nsg13_lv_pmos[ids]
+ @n.xdut.xsense.xmh9.nsg13_lv_pmos[ids]
+ @n.xdut.xring.xmnc.nsg13_lv_nmos[vds] @n.xdut.xring.xmnc.nsg13_lv_nmos[vdss]
+ @n.xdut.xring.xmncc.nsg13_lv_nmos[vds] @n.xdut.xring.xmncc.nsg13_lv_nmos[vdss]
+ @n.xdut.xring.xmnm.nsg13_lv_nmos[vds] @n.xdut.xring.xmnm.nsg13_lv_nmos[vdss]
+ @n.xdut.xring.xmnmc.nsg13_lv_nmos[vds] @n.xdut.xring.xmnmc.nsg13_lv_nmos[vdss]
+ @n.xdut.xring.xmpca.nsg13_lv_pmos[vds] @n.xdut.xring.xmpca.nsg13_lv_pmos[vdss]
+ @n.xdut.xring.xmps1a.nsg13_lv_pmos[vds] @n.xdut.xring.xmps1a.nsg13_lv_pmos[vdss]
+ @n.xdut.xring.xmps2a.nsg13_lv_pmos[vds] @n.xdut.xring.xmps2a.nsg13_lv_pmos[vdss]
+ @n.xdut.xring.xmps3a.nsg13_lv_pmos[vds] @n.xdut.xring.xmps3a.nsg13_lv_pmos[vdss]
+ @n.xdut.xring.xmps4a.nsg13_lv_pmos[vds] @n.xdut.xring.xmps4a.nsg13_lv_pmos[vdss]
+ @n.xdut.xring.xmps5a.nsg13_lv_pmos[vds] @n.xdut.xring.xmps5a.nsg13_lv_pmos[vdss]

.control
tran 0.2n 14u 0 1n

* ota margins and sense ratio at the end of each step
foreach device xmi1 xmi2 xmt xmf1 xmf2 xmfs1a xmfs2a
  let margin_{$device} = @n.xdut.xsense.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xsense.{$device}.nsg13_lv_nmos[vdss]
end
foreach device xml1 xml2 xmc
  let margin_{$device} = abs(@n.xdut.xsense.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsense.{$device}.nsg13_lv_pmos[vdss])
end
* sense ratio from the channel currents
* The loop bench's copy error counts every vdd current but the sensed one as copy,
* the gate tunnelling of the header and of MS to vss among them. This ratio leaves
* them out.
let header_current = @n.xdut.xsense.xmh0.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh1.nsg13_lv_pmos[ids]
+ + @n.xdut.xsense.xmh2.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh3.nsg13_lv_pmos[ids]
+ + @n.xdut.xsense.xmh4.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh5.nsg13_lv_pmos[ids]
+ + @n.xdut.xsense.xmh6.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh7.nsg13_lv_pmos[ids]
+ + @n.xdut.xsense.xmh8.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh9.nsg13_lv_pmos[ids]
let sense_ratio = 10 * @n.xdut.xsense.xms.nsg13_lv_pmos[ids] / header_current

let step_end = 5.9u
foreach label 4 10 20 50 100
  let window_end = step_end + 0.1u
  meas tran ratio_average avg sense_ratio from=$&step_end to=$&window_end
  let ratio_error_pct = (ratio_average - 1) * 100
  echo "sense_ratio_error_{$label}u_pct = $&ratio_error_pct"
  let worst_margin_mv = 1000
  foreach device xmi1 xmi2 xml1 xml2 xmt xmf1 xmf2 xmfs1a xmfs2a xmc
    meas tran margin_average avg margin_$device from=$&step_end to=$&window_end
    let margin_mv = margin_average * 1000
    echo "ota_{$device}_{$label}u_mv = $&margin_mv"
    if margin_mv < worst_margin_mv
      let worst_margin_mv = margin_mv
    end
  end
  echo "ota_margin_{$label}u_mv = $&worst_margin_mv"
  if step_end < 6u
    let step_end = 7.9u
  else
    let step_end = step_end + 2u
  end
end

* copy chain at 100 uA, averaged over the ring cycles
* the starve devices' margins are taken at the last rising trip point of their stage node;
* each starve device is two like halves, and the first half stands for both
let copy_margin_mv = 1000
foreach device xmnc xmncc xmnm xmnmc
  let margin = @n.xdut.xring.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xring.{$device}.nsg13_lv_nmos[vdss]
  meas tran margin_average avg margin from=13.5u to=14u
  let margin_mv = margin_average * 1000
  echo "copy_{$device}_mv = $&margin_mv"
  if margin_mv < copy_margin_mv
    let copy_margin_mv = margin_mv
  end
end
let margin = abs(@n.xdut.xring.xmpca.nsg13_lv_pmos[vds]) - abs(@n.xdut.xring.xmpca.nsg13_lv_pmos[vdss])
meas tran margin_average avg margin from=13.5u to=14u
let margin_mv = margin_average * 1000
echo "copy_xmpc_mv = $&margin_mv"
let half = mean(v(vdda)) / 2
set stage_nodes = ( xdut.xring.out1 xdut.xring.out2 xdut.xring.out3 xdut.xring.out4 xdut.tap )
foreach stage 1 2 3 4 5
  let margin = abs(@n.xdut.xring.xmps{$stage}a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xring.xmps{$stage}a.nsg13_lv_pmos[vdss])
  meas tran trip when v($stage_nodes[$stage])=$&half rise=last from=13.5u to=14u
  meas tran margin_at_trip find margin at=$&trip
  let margin_mv = margin_at_trip * 1000
  echo "copy_xmps{$stage}_mv = $&margin_mv"
  if margin_mv < copy_margin_mv
    let copy_margin_mv = margin_mv
  end
end
echo "copy_margin_mv = $&copy_margin_mv"
.endc
.end

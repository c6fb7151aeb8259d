hardfaultsense sense stage operating point and offset along the loop bench steps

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

* domain: the steps of the loop bench
isense vdd_dom 0 pwl(0 0 1u 4u 6u 4u 6.1u 10u 8u 10u 8.1u 20u 10u 20u 10.1u 50u 12u 50u 12.1u 100u 14u 100u)
cdomain vdd_dom 0 100p

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
cclock ring_clk 0 5f

.save v(vdd) v(vdda) v(vdd_dom) v(xdut.xsense.sd) v(xdut.xsense.load) v(xdut.xsense.gc)
+ v(xdut.xsense.shift_dom) v(xdut.xsense.shift_sd) v(xdut.xsense.tail) v(xdut.icopy)
+ @n.xdut.xsense.xmf1.nsg13_lv_nmos[ids] @n.xdut.xsense.xmf1.nsg13_lv_nmos[vgs] @n.xdut.xsense.xmf1.nsg13_lv_nmos[ige]
+ @n.xdut.xsense.xmf2.nsg13_lv_nmos[ids] @n.xdut.xsense.xmf2.nsg13_lv_nmos[vgs] @n.xdut.xsense.xmf2.nsg13_lv_nmos[ige]
+ @n.xdut.xsense.xmi1.nsg13_lv_nmos[ids] @n.xdut.xsense.xmi1.nsg13_lv_nmos[vds] @n.xdut.xsense.xmi1.nsg13_lv_nmos[gm] @n.xdut.xsense.xmi1.nsg13_lv_nmos[gds]
+ @n.xdut.xsense.xmi2.nsg13_lv_nmos[ids] @n.xdut.xsense.xmi2.nsg13_lv_nmos[vds] @n.xdut.xsense.xmi2.nsg13_lv_nmos[gm] @n.xdut.xsense.xmi2.nsg13_lv_nmos[gds]
+ @n.xdut.xsense.xml1.nsg13_lv_pmos[ids] @n.xdut.xsense.xml1.nsg13_lv_pmos[vgs] @n.xdut.xsense.xml1.nsg13_lv_pmos[gds]
+ @n.xdut.xsense.xml2.nsg13_lv_pmos[ids] @n.xdut.xsense.xml2.nsg13_lv_pmos[vds] @n.xdut.xsense.xml2.nsg13_lv_pmos[gds]
+ @n.xdut.xsense.xmc.nsg13_lv_pmos[ids] @n.xdut.xsense.xmc.nsg13_lv_pmos[vgs] @n.xdut.xsense.xmc.nsg13_lv_pmos[ige]
+ @n.xdut.xsense.xms.nsg13_lv_pmos[ids] @n.xdut.xsense.xms.nsg13_lv_pmos[ide] @n.xdut.xsense.xms.nsg13_lv_pmos[ige]
+ @n.xdut.xsense.xmh0.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh1.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh2.nsg13_lv_pmos[ids]
+ @n.xdut.xsense.xmh3.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh4.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh5.nsg13_lv_pmos[ids]
+ @n.xdut.xsense.xmh6.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh7.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh8.nsg13_lv_pmos[ids]
+ @n.xdut.xsense.xmh9.nsg13_lv_pmos[ids] @n.xdut.xsense.xmh0.nsg13_lv_pmos[ide]
+ @n.xdut.xctrl.xmby.nsg13_lv_pmos[ide]
+ @n.xdut.xsense.xmi1.nsg13_lv_nmos[vds] @n.xdut.xsense.xmi1.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmi2.nsg13_lv_nmos[vds] @n.xdut.xsense.xmi2.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmt.nsg13_lv_nmos[vds] @n.xdut.xsense.xmt.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmf1.nsg13_lv_nmos[vds] @n.xdut.xsense.xmf1.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmf2.nsg13_lv_nmos[vds] @n.xdut.xsense.xmf2.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmfs1a.nsg13_lv_nmos[vds] @n.xdut.xsense.xmfs1a.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xmfs2a.nsg13_lv_nmos[vds] @n.xdut.xsense.xmfs2a.nsg13_lv_nmos[vdss]
+ @n.xdut.xsense.xml1.nsg13_lv_pmos[vds] @n.xdut.xsense.xml1.nsg13_lv_pmos[vdss]
+ @n.xdut.xsense.xml2.nsg13_lv_pmos[vds] @n.xdut.xsense.xml2.nsg13_lv_pmos[vdss]
+ @n.xdut.xsense.xmc.nsg13_lv_pmos[vds] @n.xdut.xsense.xmc.nsg13_lv_pmos[vdss]

.control
tran 0.2n 14u 0 1n

* quantities averaged at the end of each step
let sense = @n.xdut.xsense.xms.nsg13_lv_pmos[ids]
let header = @n.xdut.xsense.xmh0.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh1.nsg13_lv_pmos[ids]
+ + @n.xdut.xsense.xmh2.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh3.nsg13_lv_pmos[ids]
+ + @n.xdut.xsense.xmh4.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh5.nsg13_lv_pmos[ids]
+ + @n.xdut.xsense.xmh6.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh7.nsg13_lv_pmos[ids]
+ + @n.xdut.xsense.xmh8.nsg13_lv_pmos[ids] + @n.xdut.xsense.xmh9.nsg13_lv_pmos[ids]
let q_offset_mv = (v(vdd_dom) - v(xdut.xsense.sd)) * 1000
let q_shift_offset_mv = (v(xdut.xsense.shift_dom) - v(xdut.xsense.shift_sd)) * 1000
let q_header_mv = (v(vdd) - v(vdd_dom)) * 1000
let q_load_v = v(xdut.xsense.load)
let q_gc_v = v(xdut.xsense.gc)
let q_gc_minus_load_mv = (v(xdut.xsense.gc) - v(xdut.xsense.load)) * 1000
let q_tail_v = v(xdut.xsense.tail)
let q_icopy_v = v(xdut.icopy)
let q_f1_ua = @n.xdut.xsense.xmf1.nsg13_lv_nmos[ids] * 1e6
let q_f2_ua = @n.xdut.xsense.xmf2.nsg13_lv_nmos[ids] * 1e6
let q_f1_vgs_mv = @n.xdut.xsense.xmf1.nsg13_lv_nmos[vgs] * 1000
let q_f2_vgs_mv = @n.xdut.xsense.xmf2.nsg13_lv_nmos[vgs] * 1000
let q_gate_dom_na = @n.xdut.xsense.xmf1.nsg13_lv_nmos[ige] * 1e9
let q_gate_sd_na = @n.xdut.xsense.xmf2.nsg13_lv_nmos[ige] * 1e9
let q_gate_mc_na = @n.xdut.xsense.xmc.nsg13_lv_pmos[ige] * 1e9
let q_gate_ms_na = @n.xdut.xsense.xms.nsg13_lv_pmos[ige] * 1e9
let q_bypass_na = @n.xdut.xctrl.xmby.nsg13_lv_pmos[ide] * 1e9
let q_pair_vds_mismatch_mv = (@n.xdut.xsense.xmi1.nsg13_lv_nmos[vds] - @n.xdut.xsense.xmi2.nsg13_lv_nmos[vds]) * 1000
let q_i1_ua = @n.xdut.xsense.xmi1.nsg13_lv_nmos[ids] * 1e6
let q_i2_ua = @n.xdut.xsense.xmi2.nsg13_lv_nmos[ids] * 1e6
let q_i2_gm_us = @n.xdut.xsense.xmi2.nsg13_lv_nmos[gm] * 1e6
let q_i2_gds_ns = @n.xdut.xsense.xmi2.nsg13_lv_nmos[gds] * 1e9
let q_l2_gds_ns = @n.xdut.xsense.xml2.nsg13_lv_pmos[gds] * 1e9
let q_ota_gain = @n.xdut.xsense.xmi2.nsg13_lv_nmos[gm] / (@n.xdut.xsense.xmi2.nsg13_lv_nmos[gds] + @n.xdut.xsense.xml2.nsg13_lv_pmos[gds])
let q_load_vsg_mv = abs(@n.xdut.xsense.xml1.nsg13_lv_pmos[vgs]) * 1000
let q_mc_vsg_mv = abs(@n.xdut.xsense.xmc.nsg13_lv_pmos[vgs]) * 1000
let q_copy_ua = abs(@n.xdut.xsense.xmc.nsg13_lv_pmos[ids]) * 1e6
let q_margin_i1_mv = (@n.xdut.xsense.xmi1.nsg13_lv_nmos[vds] - @n.xdut.xsense.xmi1.nsg13_lv_nmos[vdss]) * 1000
let q_margin_i2_mv = (@n.xdut.xsense.xmi2.nsg13_lv_nmos[vds] - @n.xdut.xsense.xmi2.nsg13_lv_nmos[vdss]) * 1000
let q_margin_t_mv = (@n.xdut.xsense.xmt.nsg13_lv_nmos[vds] - @n.xdut.xsense.xmt.nsg13_lv_nmos[vdss]) * 1000
let q_margin_f1_mv = (@n.xdut.xsense.xmf1.nsg13_lv_nmos[vds] - @n.xdut.xsense.xmf1.nsg13_lv_nmos[vdss]) * 1000
let q_margin_f2_mv = (@n.xdut.xsense.xmf2.nsg13_lv_nmos[vds] - @n.xdut.xsense.xmf2.nsg13_lv_nmos[vdss]) * 1000
let q_margin_fs1_mv = (@n.xdut.xsense.xmfs1a.nsg13_lv_nmos[vds] - @n.xdut.xsense.xmfs1a.nsg13_lv_nmos[vdss]) * 1000
let q_margin_fs2_mv = (@n.xdut.xsense.xmfs2a.nsg13_lv_nmos[vds] - @n.xdut.xsense.xmfs2a.nsg13_lv_nmos[vdss]) * 1000
let q_margin_l1_mv = (abs(@n.xdut.xsense.xml1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsense.xml1.nsg13_lv_pmos[vdss])) * 1000
let q_margin_l2_mv = (abs(@n.xdut.xsense.xml2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsense.xml2.nsg13_lv_pmos[vdss])) * 1000
let q_margin_c_mv = (abs(@n.xdut.xsense.xmc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsense.xmc.nsg13_lv_pmos[vdss])) * 1000
let q_ratio_error_pct = (10 * sense / header - 1) * 100
set quantities = ( offset_mv shift_offset_mv header_mv load_v gc_v gc_minus_load_mv tail_v icopy_v f1_ua f2_ua f1_vgs_mv f2_vgs_mv gate_dom_na gate_sd_na gate_mc_na gate_ms_na bypass_na pair_vds_mismatch_mv i1_ua i2_ua i2_gm_us i2_gds_ns l2_gds_ns ota_gain load_vsg_mv mc_vsg_mv copy_ua margin_i1_mv margin_i2_mv margin_t_mv margin_f1_mv margin_f2_mv margin_fs1_mv margin_fs2_mv margin_l1_mv margin_l2_mv margin_c_mv ratio_error_pct )

let step_end = 5.9u
foreach label 4 10 20 50 100
  let window_end = step_end + 0.1u
  foreach quantity $quantities
    meas tran average avg q_{$quantity} from=$&step_end to=$&window_end
    echo "{$quantity}_{$label}u = $&average"
    let last_{$quantity} = average
  end
  let ota_offset_mv = last_gc_minus_load_mv / last_ota_gain
  let offset_error_pct = last_offset_mv / last_header_mv * 100
  echo "ota_offset_{$label}u_mv = $&ota_offset_mv"
  echo "offset_error_{$label}u_pct = $&offset_error_pct"
  if step_end < 6u
    let step_end = 7.9u
  else
    let step_end = step_end + 2u
  end
end
.endc
.end

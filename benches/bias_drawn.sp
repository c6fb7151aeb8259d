hardfaultsense drawn reference alone, start-up after a supply ramp

.include analog/hfs_bias.spice
.include analog/hfs_ctrl.spice
.option method=gear reltol=1e-4

* supplies, en follows the ramp
vanalog vdda 0 pwl(0 0 1u {vdd})
vdigital vdd 0 pwl(0 0 1u {vdd})
venable enable_source 0 pwl(0 0 1u {vdd})
renable enable_source en 1k

vbias vdda bias_supply 0
xctrl en vdd vdda 0 vdd_dom pd pdb hfs_ctrl
xbias bias_supply 0 pd pdb iref iota iclp hfs_bias

* domain stand-in
cdomain vdd_dom 0 100p
rdomain vdd_dom 0 100k

* loads as in the ring and the sense stage
vref iref ref_load 0
vota iota ota_load 0
vclp iclp clp_load 0
xmref ref_load ref_load 0 0 sg13_lv_nmos w=8u l=8u
xmota ota_load ota_load 0 0 sg13_lv_nmos w=8u l=8u
xmclp clp_load clp_load 0 0 sg13_lv_nmos w=0.5u l=20u
cw_iref iref 0 10f
cw_iota iota 0 10f
cw_iclp iclp 0 10f

.save i(vref) i(vota) i(vclp)
.tran 2n 5u 0 10n

.control
run
linearize
let step = time[1] - time[0]
let ramp_end = floor(1u / step)
let on_first = floor(4.5u / step)
let on_last = floor(4.9u / step)

* last sample more than 5% off the final value after the ramp
let settle = 0
foreach probe vref vota vclp
  let current = i($probe)
  let final_on = mean(current[on_first, on_last])
  let window = current[ramp_end, on_last]
  let window_time = time[ramp_end, on_last]
  let outside = abs(window / final_on - 1) gt 0.05
  let late = vecmax(outside * window_time) - 1u
  if late > settle
    let settle = late
  end
end

let settle_us = floor(settle * 1e9 + 0.5) / 1000
let iref_ua = mean(i(vref)[on_first, on_last]) * 1e6
let iota_ua = mean(i(vota)[on_first, on_last]) * 1e6
let iclp_ua = mean(i(vclp)[on_first, on_last]) * 1e6
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "iota_ua = $&iota_ua"
echo "iclp_ua = $&iclp_ua"
.endc
.end

hardfaultsense sense loop gain, phase margin and copy error

.include analog/hfs_bias.spice
.include analog/hfs_ctrl.spice
.option method=gear reltol=1e-3

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* enable
* the dc value enables the monitor for the ac operating points
venable enable_source 0 dc {vdd} pwl(0 0 0.2u 0 0.3u {vdd})
renable enable_source en 1k

* domain: steps of 4, 10, 20, 50 and 100 uA for the transient, then back to 4 uA and a
* step to 50 uA at 18 us for the settling
* 100 pF of decap keeps the header time constant near 0.1 us, and the long first
* step lets the loop settle where its bandwidth is lowest
isense vdd_dom 0 pwl(0 0 1u 4u 6u 4u 6.1u 10u 8u 10u 8.1u 20u 10u 20u 10.1u 50u 12u 50u 12.1u 100u
+ 14u 100u 14.1u 4u 18u 4u 18.1u 50u 21u 50u)
iexcite vdd_dom 0 dc 0 ac 1
cdomain vdd_dom 0 100p

xctrl en vdd vdda 0 vdd_dom pd pdb hfs_ctrl
xbias vdda 0 pd pdb iref iota iclp hfs_bias
xsense vdd vdda 0 vdd_dom copy_out iota pd pdb hfs_sense
vcopy copy_out icopy 0

.include benches/copy_load.inc

.save v(vdd) v(vdd_dom) v(xsense.sd) i(vvdd) i(vcopy)

.control
* copy error at the end of each step
tran 0.2n 21u 0 1n
* OTA margins and the channel-current ratio need the schematic's device names, so
* they are in the headroom bench.
let copy_error_pct = 0
let step_end = 5.9u
foreach label 4 10 20 50 100
  let sensed = $label * 1e-6
  let window_end = step_end + 0.1u
  meas tran supply_current avg i(vvdd) from=$&step_end to=$&window_end
  let copy = -supply_current - sensed
  let error_pct = (10 * copy / sensed - 1) * 100
  echo "copy_error_{$label}u_pct = $&error_pct"
  if abs(error_pct) > abs(copy_error_pct)
    let copy_error_pct = error_pct
  end
  if step_end < 6u
    let step_end = 7.9u
  else
    let step_end = step_end + 2u
  end
end
let copy_error_pct = abs(copy_error_pct)
echo "copy_error_pct = $&copy_error_pct"

* settling after the 4 to 50 uA step at 18 us
* The copy is taken against the header's own current, so the decap's time constant
* drops out, and the loop has settled once the copy error stays within 2 points of
* its final value.
let copy = i(vcopy)
let header = -i(vvdd) - copy
let ratio_error = 10 * copy / header - 1
meas tran final_error avg ratio_error from=20.5u to=21u
let outside = abs(ratio_error - final_error) gt 0.02
let late_outside = time * outside * (time ge 18u) * (time le 20.5u)
let settle_us = (vecmax(late_outside) - 18u) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"

* loop gain from the ac response, at 4, 50 and 100 uA
set worst_margin = 180
foreach label 4 50 100
  alter iexcite dc = {$label}u
  ac dec 20 10 1g
  let loop_gain = v(xsense.sd) / (v(vdd_dom) - v(xsense.sd))
  let gain_db = db(loop_gain)
  let phase = cph(loop_gain) * 180 / pi
  let dc_gain_db = gain_db[0]
  echo "dc_loop_gain_{$label}u_db = $&dc_gain_db"
  let points = length(gain_db)
  let k = 0
  let crossing = -1
  while k < points - 1
    if (gain_db[k] >= 0) & (gain_db[k + 1] < 0) & (crossing < 0)
      let crossing = k
    end
    let k = k + 1
  end
  if crossing >= 0
    let margin = 180 + phase[crossing]
    let unity_mhz = real(frequency[crossing]) / 1e6
    echo "phase_margin_{$label}u_deg = $&margin"
    echo "unity_gain_{$label}u_mhz = $&unity_mhz"
    if margin < $worst_margin
      set worst_margin = "$&margin"
    end
  else
    echo "note: the loop gain stays below 0 dB at {$label} uA"
  end
end
echo "phase_margin_deg = $worst_margin"
.endc
.end

hardfaultsense analog supply current in test and in power-down

.include analog/hfs_analog.spice
.option method=gear reltol=1e-4

* supplies, one vdda source for each monitor, ramped in 1 us
* At ss_cold the operating point of the two powered-down monitors failed to
* converge, so the run starts from zero supply instead.
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdda_test vdda_test 0 pwl(0 0 1u {vdd})
vvdda_trim0 vdda_trim0 0 pwl(0 0 1u {vdd})
vvdda_trim15 vdda_trim15 0 pwl(0 0 1u {vdd})

* enable: high for the monitor in test, low for the two in power-down
venable enable_source 0 pwl(0 0 1.5u 0 1.6u {vdd})
renable enable_source en 1k
rdisable 0 en_low 1k
vtrim_high trim_high 0 pwl(0 0 1u {vdd})
rlow0 0 trim_low0 1k
rlow1 0 trim_low1 1k
rlow2 0 trim_low2 1k
rlow3 0 trim_low3 1k
rtest3 trim_high trim_test3 1k
rhigh0 trim_high trim_high0 1k
rhigh1 trim_high trim_high1 1k
rhigh2 trim_high trim_high2 1k
rhigh3 trim_high trim_high3 1k

* in test at trim code 8 with 50 uA sensed
isense dom_test 0 pwl(0 0 1.5u 0 2.5u 8u 4u 50u)
cdomain_test dom_test 0 1n
xtest vdd vdda_test 0 dom_test en trim_low0 trim_low1 trim_low2 trim_test3 clock_test hfs_analog
cclock_test clock_test 0 5f

* power-down at trim codes 0 and 15
cdomain_trim0 dom_trim0 0 1n
xtrim0 vdd vdda_trim0 0 dom_trim0 en_low trim_low0 trim_low1 trim_low2 trim_low3 clock_trim0 hfs_analog
cclock_trim0 clock_trim0 0 5f
cdomain_trim15 dom_trim15 0 1n
xtrim15 vdd vdda_trim15 0 dom_trim15 en_low trim_high0 trim_high1 trim_high2 trim_high3 clock_trim15 hfs_analog
cclock_trim15 clock_trim15 0 5f

.save i(vvdda_test) i(vvdda_trim0) i(vvdda_trim15)
.tran 0.2n 8u 0 1n

.control
run
meas tran test_current avg i(vvdda_test) from=7u to=8u
meas tran trim0_current avg i(vvdda_trim0) from=7u to=8u
meas tran trim15_current avg i(vvdda_trim15) from=7u to=8u
let own_ua = -test_current * 1e6
let powerdown_trim0_na = -trim0_current * 1e9
let powerdown_trim15_na = -trim15_current * 1e9
let powerdown_na = powerdown_trim0_na
if powerdown_trim15_na > powerdown_na
  let powerdown_na = powerdown_trim15_na
end
echo "own_ua = $&own_ua"
echo "powerdown_trim0_na = $&powerdown_trim0_na"
echo "powerdown_trim15_na = $&powerdown_trim15_na"
echo "powerdown_na = $&powerdown_na"
.endc
.end

hardfaultsense analog supply current in test and in power-down

.include analog/hfs_analog.spice
.option method=gear reltol=1e-3
.param enable_level=1 trim_level=0 trim3_level=1 sensed=50u

* supplies ramp in 1 us
* At ss_cold the operating point of a powered-down monitor can fail to converge,
* so every run starts from zero supply instead.
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdda vdda 0 pwl(0 0 1u {vdd})

* enable and trim through the test controller's 1 kOhm
* the first run is in test at code 8, the next two in power-down at codes 0 and 15
venable enable_source 0 pwl(0 0 1.5u 0 1.6u {vdd * enable_level})
renable enable_source en 1k
vtrim_low trim_low 0 pwl(0 0 1u {vdd * trim_level})
vtrim_high trim_high 0 pwl(0 0 1u {vdd * trim3_level})
rtrim0 trim_low trim0 1k
rtrim1 trim_low trim1 1k
rtrim2 trim_low trim2 1k
rtrim3 trim_high trim3 1k

* domain at 50 uA in test, idle in power-down
* 100 pF of decap keeps the header time constant near 0.1 us, so the copy has
* settled when the average starts
isense vdd_dom 0 pwl(0 0 1.5u 0 2.5u 8u 4u {sensed})
cdomain vdd_dom 0 100p

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
cclock ring_clk 0 5f

* 1 ns from 3.4 us, before the ring is released, and 10 ns through the power-down runs
.param limit_from=3.4u
.include benches/step_limit.inc

.save i(vvdda)

.control
pre_osdi $ROOT/build/osdi/step_limit.osdi
tran 0.2n 6.5u 0 10n
meas tran test_current avg i(vvdda) from=5.5u to=6.5u
let own_ua = -test_current * 1e6
echo "own_ua = $&own_ua"

* power-down at codes 0 and 15
* Power-down holds every node at a rail, so a short run reaches the leakage.
alterparam enable_level = 0
alterparam limit_from = 1
alterparam sensed = 0
set powerdown_na = 0
foreach code 0 15
  if $code = 0
    alterparam trim_level = 0
    alterparam trim3_level = 0
  else
    alterparam trim_level = 1
    alterparam trim3_level = 1
  end
  reset
  tran 1n 5u 0 10n
  meas tran powerdown_current avg i(vvdda) from=4u to=5u
  let level_na = -powerdown_current * 1e9
  echo "powerdown_trim{$code}_na = $&level_na"
  if level_na > $powerdown_na
    set powerdown_na = "$&level_na"
  end
end
echo "powerdown_na = $powerdown_na"
.endc
.end

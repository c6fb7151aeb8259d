hardfaultsense ring frequency from 45 to 100 uA and at the copy clamp

.include analog/hfs_analog.spice
.option method=gear reltol=1e-3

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

* domain: from rest to 40 uA, 45 uA at 4.5 us, 10 uA/us to 100 uA, then 250 uA at the clamp
* The ring is released up to 3.2 us into the run, and the sense loop lags a fast
* ramp by about 1 us at the slow corners, so the ramp creeps from 40 to 45 uA
* before the first bin.
* 100 pF of decap keeps the header time constant near 0.1 us
isense vdd_dom 0 pwl(0 0 1u 8u 1.5u 40u 4.5u 45u 10u 100u 10.2u 250u 10.75u 250u)
cdomain vdd_dom 0 100p

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
cclock ring_clk 0 5f

* 1 ns from 2.1 us, before the ring is released
.param limit_from=2.1u
.include benches/step_limit.inc

.save v(ring_clk) v(vdda)
.tran 0.2n 10.75u 0 10n

.control
pre_osdi $ROOT/build/osdi/step_limit.osdi
run
wrdata freq.txt v(ring_clk) v(vdda)
.endc
.end

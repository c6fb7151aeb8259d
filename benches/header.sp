hardfaultsense header drop and sense headroom at 100 uA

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

* domain: from rest to 100 uA, held for ten header time constants
* 100 pF of decap keeps the header time constant near 0.1 us
isense vdd_dom 0 pwl(0 0 1u 8u 2u 100u 3.5u 100u)
cdomain vdd_dom 0 100p

xdut vdd vdda 0 vdd_dom en trim0 trim1 trim2 trim3 ring_clk hfs_analog
cclock ring_clk 0 5f

.save v(vdd) v(vdd_dom) v(xdut.xsense.sd) v(xdut.icopy)
.tran 0.2n 3.5u 0 1n

.control
run
let drop = v(vdd) - v(vdd_dom)
let headroom = v(xdut.xsense.sd) - v(xdut.icopy)
meas tran drop_average avg drop from=3u to=3.5u
meas tran headroom_average avg headroom from=3u to=3.5u
let drop_mv = drop_average * 1000
let sense_headroom_mv = headroom_average * 1000
echo "drop_mv = $&drop_mv"
echo "sense_headroom_mv = $&sense_headroom_mv"
.endc
.end

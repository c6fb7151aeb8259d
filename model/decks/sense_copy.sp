hardfaultsense model, copy ratio of the sense stage into the ring's copy input

.include @header
.include @netlist
.option method=gear reltol=1e-4

* supplies, stepped for the supply term of the onset budget
vvdd vdd 0 pwl(@supply)
vvdda vdda 0 pwl(@supply)

* enable and trim code 8, through the controller's output impedance
venable enable_source 0 pwl(@enable)
renable enable_source en 1k
vtrim_high trim_high 0 pwl(@supply)
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k

* domain: plateaus of sensed current
* 100 pF of decap keeps the header time constant near 0.1 us
isense vdd_dom 0 pwl(@sensed)
cdomain vdd_dom 0 100p

xctrl en vdd vdda 0 vdd_dom pd pdb hfs_ctrl
xbias vdda 0 pd pdb iref iota iclp hfs_bias
xsense vdd vdda 0 vdd_dom icopy_sense iota pd pdb hfs_sense
vcopy icopy_sense icopy 0
xring vdda 0 icopy iref iclp pd pdb trim0 trim1 trim2 trim3 tap hfs_ring
xsquarer vdda 0 tap pd ring_clk hfs_squarer

* the ring loads icopy with its own copy input, held at rest by its stage 4 node
vhold4 xring.out4 0 0

* wire loads between blocks, as in the top netlist
cw_pd pd 0 20f
cw_pdb pdb 0 20f
cw_iref iref 0 10f
cw_iota iota 0 10f
cw_iclp iclp 0 10f
cw_icopy icopy 0 10f
cw_tap tap 0 3f
cw_ring_clk ring_clk 0 10f
cclock ring_clk 0 5f

.save i(vcopy)
.tran 1n @stop 0 20n

.control
run
wrdata @{output}.txt i(vcopy)
.endc
.end

hardfaultsense model, current noise of ring stage 4 on its rise, and of a resistor and a mirror

.include @header
.include @netlist
* KLU gives wrong .noise results in this ngspice
.option sparse

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* enable and trim code 8, through the controller's output impedance
venable enable_source 0 {vdd}
renable enable_source en 1k
vtrim_high trim_high 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_high trim3 1k

icopy_source vdda icopy dc @copy ac 1

* the domain sits on vdd, so the bypass carries nothing
xctrl en vdd vdda 0 vdd pd pdb hfs_ctrl
xbias vdda 0 pd pdb iref iota iclp hfs_bias
xring vdda 0 icopy iref iclp pd pdb trim0 trim1 trim2 trim3 tap hfs_ring
xsquarer vdda 0 tap pd ring_clk hfs_squarer
xmtd iota iota 0 0 sg13_lv_nmos w=33u l=11u ng=1
cw_pd pd 0 20f
cw_pdb pdb 0 20f
cw_iref iref 0 10f
cw_iota iota 0 10f
cw_iclp iclp 0 10f
cw_icopy icopy 0 10f
cw_tap tap 0 3f
cw_ring_clk ring_clk 0 10f
cclock ring_clk 0 5f

* stage 4 on its rise: input held low, node held at stage 5's trip voltage
vhold3 xring.out3 0 0
vhold4 xring.out4 0 @trip
hstage stage_noise 0 vhold4 1

* a resistor and a mirror of the kit, to show that both make noise here
iresistor resistor 0 dc 0 ac 1
xresistor resistor 0 0 rppd w=0.5u l=38u
iresistor_dc resistor_dc 0 dc -1u
xresistor_dc resistor_dc 0 0 rppd w=0.5u l=38u
imirror mirror_gate 0 dc -2u ac 1
xmirror_diode mirror_gate mirror_gate 0 0 sg13_lv_nmos w=2.5u l=12u ng=1
xmirror_out mirror_drain mirror_gate 0 0 sg13_lv_nmos w=2.5u l=12u ng=1
vmirror mirror_drain 0 {vdd / 2}
hmirror mirror_noise 0 vmirror 1

.control
op
let stage_current = i(vhold4)
let resistance = v(resistor_dc) / 1u
let mirror_current = -i(vmirror)
echo "stage_current = $&stage_current"
echo "resistance = $&resistance"
echo "mirror_current = $&mirror_current"
noise v(stage_noise) icopy_source dec 10 1k 10g
setplot noise1
wrdata @{output}.txt onoise_spectrum
noise v(resistor) iresistor dec 10 1k 10g
setplot noise3
wrdata @{output}_resistor.txt onoise_spectrum
noise v(mirror_noise) imirror dec 10 1k 10g
setplot noise5
wrdata @{output}_mirror.txt onoise_spectrum
.endc
.end

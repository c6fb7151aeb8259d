.subckt hfs_ring vdda vss icopy iref iclp pd pdb trim0 trim1 trim2 trim3 tap

* copy diode and nmos mirror, moderate inversion at 10 uA
xmnc icopy icopy vss vss sg13_lv_nmos w=24u l=2.4u ng=2
xmnm mid icopy vss vss sg13_lv_nmos w=24u l=2.4u ng=2

* copy clamp
* xmnld carries iclp at about 0.6 V overdrive, so xmnl is in triode below the
* clamp and saturates near 9 times iclp once xmnm is pushed out of saturation
xmnld iclp iclp vss vss sg13_lv_nmos w=0.5u l=20u ng=1
xmnl starve iclp mid vss sg13_lv_nmos w=4.5u l=20u ng=1

* pmos diode of the starve line
xmpc starve starve vdda vdda sg13_lv_pmos w=17u l=2.1u ng=2

* bleeder diode, trim code 8 gives one bleeder unit
* a 3.8 um fixed part and binary legs of 0.15 um keep every step under 4%
xmbd iref bleed vss vss sg13_lv_nmos w=3.8u l=12u ng=1
xmbt0 leg0 bleed vss vss sg13_lv_nmos w=0.15u l=12u ng=1
xmbt1 leg1 bleed vss vss sg13_lv_nmos w=0.3u l=12u ng=1
xmbt2 leg2 bleed vss vss sg13_lv_nmos w=0.6u l=12u ng=1
xmbt3 leg3 bleed vss vss sg13_lv_nmos w=1.2u l=12u ng=1
xmst0 iref trim0 leg0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmst1 iref trim1 leg1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmst2 iref trim2 leg2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmst3 iref trim3 leg3 vss sg13_lv_nmos w=1u l=0.13u ng=1

* drain-to-gate switch, open in power-down so vdda sees no diode
xmbs iref pdb bleed vss sg13_lv_nmos w=1u l=0.13u ng=1

* power-down clamps
* the bleeder line goes to vss, not vdda: 370 um2 of bleeder gate at full bias
* tunnels about 150 nA, so the stage nodes get their own small pull-downs
xmpcpd starve pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xmbpd bleed pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmnpd1 out1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnpd2 out2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnpd3 out3 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnpd4 out4 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnpd5 tap pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ring release
* The sense loop starts with gc at vdda and overshoots to a copy of about 4 uA at
* ff_hot with 3 uA sensed. hold is charged to vdda in power-down and discharged by
* a tenth of iclp into 0.6 pF, which keeps the starve line off for 1.9 to 3.0 us
* after en, inside the counter's hold-off. The weak precharge takes under 1 us, so a
* glitch of tens of ns on en does not re-arm the hold and silence the ring.
xmhpre hold pdb vdda vdda sg13_lv_pmos w=0.15u l=2u ng=1
xmhsink hold iclp vss vss sg13_lv_nmos w=0.15u l=60u ng=1
xchold hold vss cap_cmim w=20u l=20u
xmrp release hold vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1
xmrn release hold vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmrel starve release vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* stage 1
xmps1 rail1 starve vdda vdda sg13_lv_pmos w=17u l=2.1u ng=2
xmpw1 out1 tap rail1 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw1 out1 tap vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmb1 out1 bleed vss vss sg13_lv_nmos w=5u l=12u ng=1
xct1 out1 vss cap_cmim w=2u l=2u

* stage 2
xmps2 rail2 starve vdda vdda sg13_lv_pmos w=17u l=2.1u ng=2
xmpw2 out2 out1 rail2 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw2 out2 out1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmb2 out2 bleed vss vss sg13_lv_nmos w=5u l=12u ng=1
xct2 out2 vss cap_cmim w=2u l=2u

* stage 3
xmps3 rail3 starve vdda vdda sg13_lv_pmos w=17u l=2.1u ng=2
xmpw3 out3 out2 rail3 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw3 out3 out2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmb3 out3 bleed vss vss sg13_lv_nmos w=5u l=12u ng=1
xct3 out3 vss cap_cmim w=2u l=2u

* stage 4
xmps4 rail4 starve vdda vdda sg13_lv_pmos w=17u l=2.1u ng=2
xmpw4 out4 out3 rail4 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw4 out4 out3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmb4 out4 bleed vss vss sg13_lv_nmos w=5u l=12u ng=1
xct4 out4 vss cap_cmim w=2u l=2u

* stage 5, drives the squarer
xmps5 rail5 starve vdda vdda sg13_lv_pmos w=17u l=2.1u ng=2
xmpw5 tap out4 rail5 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw5 tap out4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmb5 tap bleed vss vss sg13_lv_nmos w=5u l=12u ng=1
xct5 tap vss cap_cmim w=2u l=2u

* estimated wire loads
cw_icopy icopy vss 3f
cw_mid mid vss 2f
cw_iclp iclp vss 3f
cw_starve starve vss 9f
cw_iref iref vss 7f
cw_bleed bleed vss 12f
cw_out1 out1 vss 5f
cw_out2 out2 vss 5f
cw_out3 out3 vss 5f
cw_out4 out4 vss 5f
cw_tap tap vss 5f
cw_hold hold vss 2f
cw_release release vss 2f

.ends hfs_ring

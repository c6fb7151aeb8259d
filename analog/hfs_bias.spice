.subckt hfs_bias vdda vss pd pdb iref iota iclp

* pmos mirror, 1 uA a unit
* 36 um2 units for matching, W/L 2 for 0.3 V of headroom at ss_cold and half the off current of W/L 4
xmpa nc pg vdda vdda sg13_lv_pmos w=8.5u l=4.25u ng=2
xmpb pgd pg vdda vdda sg13_lv_pmos w=8.5u l=4.25u ng=2

* diode switch, open in power-down
* pg is clamped to vdda there, and the nmos stack under it would leak about 0.1 uA at ff_hot
xmdiode pgd pd pg vdda sg13_lv_pmos w=1u l=0.5u ng=1

* cascodes, 1:4 like the pair
* the pair's current rises about 45% from 0.2 to 0.7 V of drain voltage, and at ff_hot ng is
* only 0.09 V. The 1:4 ratio puts nd one Ut ln 4 above ng, so both sides see the same Vds.
xmca nc nc ng vss sg13_lv_nmos w=10u l=1u ng=2
xmcb1 pgd nc nd vss sg13_lv_nmos w=10u l=1u ng=2
xmcb2 pgd nc nd vss sg13_lv_nmos w=10u l=1u ng=2
xmcb3 pgd nc nd vss sg13_lv_nmos w=10u l=1u ng=2
xmcb4 pgd nc nd vss sg13_lv_nmos w=10u l=1u ng=2

* nmos pair 1:4, weak inversion
* 48 um2 units for matching
xmna ng ng vss vss sg13_lv_nmos w=24u l=2u ng=4
xmnb1 nd ng nr vss sg13_lv_nmos w=24u l=2u ng=4
xmnb2 nd ng nr vss sg13_lv_nmos w=24u l=2u ng=4
xmnb3 nd ng nr vss sg13_lv_nmos w=24u l=2u ng=4
xmnb4 nd ng nr vss sg13_lv_nmos w=24u l=2u ng=4

* degeneration, 41 kOhm at 27 C
* rsil alone, since its +3100 ppm/K already matches the pair's PTAT drop within 2% over
* temperature. Any rppd in series lowers the TC and tilts the current up when hot.
xrsil nr vss vss rsil w=0.5u l=98.5u b=30

* outputs, two units each
* iref is 2 uA like the others, and the untrimmed onset is ten times it
xmref1 iref pg vdda vdda sg13_lv_pmos w=8.5u l=4.25u ng=2
xmref2 iref pg vdda vdda sg13_lv_pmos w=8.5u l=4.25u ng=2
xmota1 iota pg vdda vdda sg13_lv_pmos w=8.5u l=4.25u ng=2
xmota2 iota pg vdda vdda sg13_lv_pmos w=8.5u l=4.25u ng=2
xmclp1 iclp pg vdda vdda sg13_lv_pmos w=8.5u l=4.25u ng=2
xmclp2 iclp pg vdda vdda sg13_lv_pmos w=8.5u l=4.25u ng=2

* start-up
* while run is low the kick pulls pgd down and the injector feeds nc. run latches high once
* the mirror carries current, and then no start-up device conducts.
xminjectpd inject pd vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1
xminject nc run inject vdda sg13_lv_pmos w=0.15u l=4u ng=1
xmkick pgd runb vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xmsense run pg vdda vdda sg13_lv_pmos w=3u l=4.25u ng=1
xmhold run runb hold vss sg13_lv_nmos w=0.15u l=40u ng=1
xmholdlow hold runb vss vss sg13_lv_nmos w=0.15u l=40u ng=1

* run hold-down
* pg lags vdda during the supply ramp, so xmsense conducts before the loop does. Without
* this capacitor the latch sets early and the loop stays off at ss_cold.
xcrun run vss cap_cmim w=5u l=5u

* runb is the nor of run and pd
xmnorp1 norp pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1
xmnorp2 runb run norp vdda sg13_lv_pmos w=0.3u l=0.5u ng=1
xmnorn1 runb run vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmnorn2 runb pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* power-down clamps
xmpgpd pg pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xmngpd ng pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmncpd nc pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmrunpd run pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* estimated wire loads
cw_pg pg vss 10f
cw_pgd pgd vss 3f
cw_ng ng vss 8f
cw_nc nc vss 4f
cw_nd nd vss 4f
cw_nr nr vss 4f
cw_run run vss 2f
cw_runb runb vss 2f
cw_norp norp vss 1f
cw_hold hold vss 1f
cw_inject inject vss 1f
.ends hfs_bias

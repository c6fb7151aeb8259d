.subckt hfs_bias vdda vss pd pdb iref iota iclp

* pmos mirror, 1 uA a unit
* 36 um2 units for matching, W/L 2 for 0.3 V of headroom at ss_cold and half the off current of W/L 4
* xmpa and xmpb are drawn as single-finger halves, so that they share the outputs' centroid
xmpa1 nc pg vdda vdda sg13_lv_pmos w=4.25u l=4.25u ng=1
xmpa2 nc pg vdda vdda sg13_lv_pmos w=4.25u l=4.25u ng=1
xmpb1 pgd pg vdda vdda sg13_lv_pmos w=4.25u l=4.25u ng=1
xmpb2 pgd pg vdda vdda sg13_lv_pmos w=4.25u l=4.25u ng=1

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
* 64 straight segments, each 647 Ohm with its two contacted ends
xrsil1 nr nr1 vss rsil w=0.5u l=46.74u
xrsil2 nr1 nr2 vss rsil w=0.5u l=46.74u
xrsil3 nr2 nr3 vss rsil w=0.5u l=46.74u
xrsil4 nr3 nr4 vss rsil w=0.5u l=46.74u
xrsil5 nr4 nr5 vss rsil w=0.5u l=46.74u
xrsil6 nr5 nr6 vss rsil w=0.5u l=46.74u
xrsil7 nr6 nr7 vss rsil w=0.5u l=46.74u
xrsil8 nr7 nr8 vss rsil w=0.5u l=46.74u
xrsil9 nr8 nr9 vss rsil w=0.5u l=46.74u
xrsil10 nr9 nr10 vss rsil w=0.5u l=46.74u
xrsil11 nr10 nr11 vss rsil w=0.5u l=46.74u
xrsil12 nr11 nr12 vss rsil w=0.5u l=46.74u
xrsil13 nr12 nr13 vss rsil w=0.5u l=46.74u
xrsil14 nr13 nr14 vss rsil w=0.5u l=46.74u
xrsil15 nr14 nr15 vss rsil w=0.5u l=46.74u
xrsil16 nr15 nr16 vss rsil w=0.5u l=46.74u
xrsil17 nr16 nr17 vss rsil w=0.5u l=46.74u
xrsil18 nr17 nr18 vss rsil w=0.5u l=46.74u
xrsil19 nr18 nr19 vss rsil w=0.5u l=46.74u
xrsil20 nr19 nr20 vss rsil w=0.5u l=46.74u
xrsil21 nr20 nr21 vss rsil w=0.5u l=46.74u
xrsil22 nr21 nr22 vss rsil w=0.5u l=46.74u
xrsil23 nr22 nr23 vss rsil w=0.5u l=46.74u
xrsil24 nr23 nr24 vss rsil w=0.5u l=46.74u
xrsil25 nr24 nr25 vss rsil w=0.5u l=46.74u
xrsil26 nr25 nr26 vss rsil w=0.5u l=46.74u
xrsil27 nr26 nr27 vss rsil w=0.5u l=46.74u
xrsil28 nr27 nr28 vss rsil w=0.5u l=46.74u
xrsil29 nr28 nr29 vss rsil w=0.5u l=46.74u
xrsil30 nr29 nr30 vss rsil w=0.5u l=46.74u
xrsil31 nr30 nr31 vss rsil w=0.5u l=46.74u
xrsil32 nr31 nr32 vss rsil w=0.5u l=46.74u
xrsil33 nr32 nr33 vss rsil w=0.5u l=46.74u
xrsil34 nr33 nr34 vss rsil w=0.5u l=46.74u
xrsil35 nr34 nr35 vss rsil w=0.5u l=46.74u
xrsil36 nr35 nr36 vss rsil w=0.5u l=46.74u
xrsil37 nr36 nr37 vss rsil w=0.5u l=46.74u
xrsil38 nr37 nr38 vss rsil w=0.5u l=46.74u
xrsil39 nr38 nr39 vss rsil w=0.5u l=46.74u
xrsil40 nr39 nr40 vss rsil w=0.5u l=46.74u
xrsil41 nr40 nr41 vss rsil w=0.5u l=46.74u
xrsil42 nr41 nr42 vss rsil w=0.5u l=46.74u
xrsil43 nr42 nr43 vss rsil w=0.5u l=46.74u
xrsil44 nr43 nr44 vss rsil w=0.5u l=46.74u
xrsil45 nr44 nr45 vss rsil w=0.5u l=46.74u
xrsil46 nr45 nr46 vss rsil w=0.5u l=46.74u
xrsil47 nr46 nr47 vss rsil w=0.5u l=46.74u
xrsil48 nr47 nr48 vss rsil w=0.5u l=46.74u
xrsil49 nr48 nr49 vss rsil w=0.5u l=46.74u
xrsil50 nr49 nr50 vss rsil w=0.5u l=46.74u
xrsil51 nr50 nr51 vss rsil w=0.5u l=46.74u
xrsil52 nr51 nr52 vss rsil w=0.5u l=46.74u
xrsil53 nr52 nr53 vss rsil w=0.5u l=46.74u
xrsil54 nr53 nr54 vss rsil w=0.5u l=46.74u
xrsil55 nr54 nr55 vss rsil w=0.5u l=46.74u
xrsil56 nr55 nr56 vss rsil w=0.5u l=46.74u
xrsil57 nr56 nr57 vss rsil w=0.5u l=46.74u
xrsil58 nr57 nr58 vss rsil w=0.5u l=46.74u
xrsil59 nr58 nr59 vss rsil w=0.5u l=46.74u
xrsil60 nr59 nr60 vss rsil w=0.5u l=46.74u
xrsil61 nr60 nr61 vss rsil w=0.5u l=46.74u
xrsil62 nr61 nr62 vss rsil w=0.5u l=46.74u
xrsil63 nr62 nr63 vss rsil w=0.5u l=46.74u
xrsil64 nr63 vss vss rsil w=0.5u l=46.74u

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

* dummies at the ends of the matched rows
xmpdum1 vdda vdda vdda vdda sg13_lv_pmos w=4.25u l=4.25u ng=1
xmpdum2 vdda vdda vdda vdda sg13_lv_pmos w=4.25u l=4.25u ng=1
xmpdum3 vdda vdda vdda vdda sg13_lv_pmos w=4.25u l=4.25u ng=1
xmpdum4 vdda vdda vdda vdda sg13_lv_pmos w=4.25u l=4.25u ng=1
xmcdum1 vss vss vss vss sg13_lv_nmos w=5u l=1u ng=1
xmcdum2 vss vss vss vss sg13_lv_nmos w=5u l=1u ng=1
xmndum1 vss vss vss vss sg13_lv_nmos w=6u l=2u ng=1
xmndum2 vss vss vss vss sg13_lv_nmos w=6u l=2u ng=1
xrsildum1 vss vss vss rsil w=0.5u l=46.74u
xrsildum2 vss vss vss rsil w=0.5u l=46.74u
.ends hfs_bias

.subckt hfs_squarer vdda vss tap pd ring_clk

* local power-down complement
xmpdp pd_n pd vdda vdda sg13_lv_pmos w=0.15u l=0.25u
xmpdn pd_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* replica resistor and nmos diode
* 2400 squares of rppd set 1.1 to 2.2 uA over the corners with no loop, so there is no
* zero-current state to start from. The layout draws them as thirty 80-square segments in
* series, whose extra end contacts lower the current by 0.6% at tt.
xmrsw top pd vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xrrep1 top rep1 vss rppd w=0.5u l=40u
xrrep2 rep1 rep2 vss rppd w=0.5u l=40u
xrrep3 rep2 rep3 vss rppd w=0.5u l=40u
xrrep4 rep3 rep4 vss rppd w=0.5u l=40u
xrrep5 rep4 rep5 vss rppd w=0.5u l=40u
xrrep6 rep5 rep6 vss rppd w=0.5u l=40u
xrrep7 rep6 rep7 vss rppd w=0.5u l=40u
xrrep8 rep7 rep8 vss rppd w=0.5u l=40u
xrrep9 rep8 rep9 vss rppd w=0.5u l=40u
xrrep10 rep9 rep10 vss rppd w=0.5u l=40u
xrrep11 rep10 rep11 vss rppd w=0.5u l=40u
xrrep12 rep11 rep12 vss rppd w=0.5u l=40u
xrrep13 rep12 rep13 vss rppd w=0.5u l=40u
xrrep14 rep13 rep14 vss rppd w=0.5u l=40u
xrrep15 rep14 rep15 vss rppd w=0.5u l=40u
xrrep16 rep15 rep16 vss rppd w=0.5u l=40u
xrrep17 rep16 rep17 vss rppd w=0.5u l=40u
xrrep18 rep17 rep18 vss rppd w=0.5u l=40u
xrrep19 rep18 rep19 vss rppd w=0.5u l=40u
xrrep20 rep19 rep20 vss rppd w=0.5u l=40u
xrrep21 rep20 rep21 vss rppd w=0.5u l=40u
xrrep22 rep21 rep22 vss rppd w=0.5u l=40u
xrrep23 rep22 rep23 vss rppd w=0.5u l=40u
xrrep24 rep23 rep24 vss rppd w=0.5u l=40u
xrrep25 rep24 rep25 vss rppd w=0.5u l=40u
xrrep26 rep25 rep26 vss rppd w=0.5u l=40u
xrrep27 rep26 rep27 vss rppd w=0.5u l=40u
xrrep28 rep27 rep28 vss rppd w=0.5u l=40u
xrrep29 rep28 rep29 vss rppd w=0.5u l=40u
xrrep30 rep29 nbias vss rppd w=0.5u l=40u
xmnd1 nbias nbias vss vss sg13_lv_nmos w=1u l=1u
xmnd2 nbias nbias vss vss sg13_lv_nmos w=1u l=1u
xmnoff nbias pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* pmos diode at half the replica current
* the series switch stops the mirror leg leaking from the pulled-up diode in power-down
xmnp pbias_leg nbias vss vss sg13_lv_nmos w=1u l=1u
xmnpsw pbias pd_n pbias_leg vss sg13_lv_nmos w=0.5u l=0.13u
xmpd1 pbias pbias vdda vdda sg13_lv_pmos w=2u l=1u
xmpoff pbias pd_n vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* current-limited first inverter
* The nmos side has twice the pmos side's limit, so the trip point sits near
* 0.5 V at every corner, well under the swing of tap at the onset. With equal
* limits it rose to 0.78 V at ff_hot, above the first swings of the ring there.
xmpl1 psrc pbias vdda vdda sg13_lv_pmos w=2u l=1u
xmpl2 psrc pbias vdda vdda sg13_lv_pmos w=2u l=1u
xmpi first tap psrc vdda sg13_lv_pmos w=0.3u l=0.13u
xmni first tap nsrc vss sg13_lv_nmos w=0.15u l=0.13u
xmnl1 nsrc nbias vss vss sg13_lv_nmos w=1u l=1u
xmnl2 nsrc nbias vss vss sg13_lv_nmos w=1u l=1u
xmnl3 nsrc nbias vss vss sg13_lv_nmos w=1u l=1u
xmnl4 nsrc nbias vss vss sg13_lv_nmos w=1u l=1u
xmphold first pd_n vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* restoring inverter
* the pmos here and in the buffer use l=0.18u, which leaks a third as much as minimum
* length at ff_hot while power-down holds them off
xmp2 second first vdda vdda sg13_lv_pmos w=0.3u l=0.18u
xmn2 second first vss vss sg13_lv_nmos w=0.15u l=0.13u

* output buffer
xmp3 third second vdda vdda sg13_lv_pmos w=0.5u l=0.18u
xmn3 third second vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp4 ring_clk third vdda vdda sg13_lv_pmos w=0.8u l=0.18u
xmn4 ring_clk third vss vss sg13_lv_nmos w=0.5u l=0.13u

* layout dummies
* one at each end of the nmos replica row and the pmos limiter row, every terminal on its rail,
* and one rppd segment at each end of the serpentine, both ends on vss
xmndum1 vss vss vss vss sg13_lv_nmos w=1u l=1u
xmndum2 vss vss vss vss sg13_lv_nmos w=1u l=1u
xmpdum1 vdda vdda vdda vdda sg13_lv_pmos w=2u l=1u
xmpdum2 vdda vdda vdda vdda sg13_lv_pmos w=2u l=1u
xrdum1 vss vss vss rppd w=0.5u l=40u
xrdum2 vss vss vss rppd w=0.5u l=40u

.ends hfs_squarer

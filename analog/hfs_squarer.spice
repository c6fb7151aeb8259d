.subckt hfs_squarer vdda vss tap pd ring_clk

* local power-down complement
xmpdp pd_n pd vdda vdda sg13_lv_pmos w=0.15u l=0.25u
xmpdn pd_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* replica resistor and nmos diode
* 2400 squares of rppd set 1.1 to 2.2 uA over the corners with no loop, so there is no
* zero-current state to start from
xmrsw top pd vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xrrep top nbias vss rppd w=0.5u l=1200u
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

* estimated wire loads
cw_pd_n pd_n vss 2f
cw_top top vss 2f
cw_nbias nbias vss 4f
cw_pbias pbias vss 4f
cw_pbias_leg pbias_leg vss 1f
cw_psrc psrc vss 2f
cw_nsrc nsrc vss 2f
cw_first first vss 1f
cw_second second vss 2f
cw_third third vss 2f
cw_ring_clk ring_clk vss 3f

.ends hfs_squarer

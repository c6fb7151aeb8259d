.subckt hfs_ctrl en vdd vdda vss vdd_dom pd pdb

* enable input
xmpi en_n en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmni en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpm en_buf en_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmnm en_buf en_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* power-down drivers
* sized for about 0.6 pF of switch gates on each line
xmpd pd en_buf vdda vdda sg13_lv_pmos w=2u l=0.13u
xmnd pd en_buf vss vss sg13_lv_nmos w=1u l=0.13u
xmpb pdb en_n vdda vdda sg13_lv_pmos w=2u l=0.13u
xmnb pdb en_n vss vss sg13_lv_nmos w=1u l=0.13u

* bypass gate driver
* runs on vdd from en itself, so the gate sits exactly at vdd in test whatever vdda does
xmpg1 gate_n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmng1 gate_n en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpg2 gate gate_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xmng2 gate gate_n vss vss sg13_lv_nmos w=1.5u l=0.13u

* bypass switch
* 13 ohm at ss_hot, 26 mV at 2 mA. l=0.3u gives the lowest off current for that
* resistance at ff_hot, since shorter devices leak more and longer ones need more width
xmby vdd_dom gate vdd vdd sg13_lv_pmos w=500u l=0.3u ng=50

.ends hfs_ctrl

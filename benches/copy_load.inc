* the ring's copy input at trim code 8 as the load of icopy
* The cascode diode sits over the lower diode with its one switched leg, and the
* gate of the cascoded copy mirror hangs on icopy. The bleeder and clamp diodes
* keep the other bias outputs at their levels.
xmncc icopy icopy base 0 sg13_lv_nmos w=40u l=1u ng=8
xmnc base base 0 0 sg13_lv_nmos w=40.5u l=4.8u ng=27
xmnmc vdda icopy cascode 0 sg13_lv_nmos w=40u l=1u ng=8
xmnm cascode base 0 0 sg13_lv_nmos w=40.5u l=4.8u ng=27
xmbd iref iref 0 0 sg13_lv_nmos w=5u l=12u ng=1
xmnld iclp iclp 0 0 sg13_lv_nmos w=4u l=4u ng=1

* wire loads between blocks, as in the top netlist
cw_pd pd 0 20f
cw_pdb pdb 0 20f
cw_iota iota 0 10f
cw_icopy icopy 0 10f

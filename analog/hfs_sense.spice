.subckt hfs_sense vdd vdda vss vdd_dom icopy iota pd pdb

* header, ten units in parallel
* 1.3 kohm at ss_hot for the whole header, 13 kohm a unit
xmh0 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmh1 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmh2 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmh3 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmh4 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmh5 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmh6 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmh7 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmh8 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmh9 vdd_dom vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1

* sense unit
xms sd vss vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1

* ota tail and follower sinks, all from the iota diode
* w/l 3 keeps the tail 50 mV inside saturation at ss_hot and 100 uA
* the follower sinks are halves, drawn as one common-centroid group
xmtd iota iota foot_diode vss sg13_lv_nmos w=33u l=11u ng=1
xmt tail iota foot_tail vss sg13_lv_nmos w=33u l=11u ng=1
xmfs1a shift_dom iota foot_doma vss sg13_lv_nmos w=16.5u l=11u ng=1
xmfs1b shift_dom iota foot_domb vss sg13_lv_nmos w=16.5u l=11u ng=1
xmfs2a shift_sd iota foot_sda vss sg13_lv_nmos w=16.5u l=11u ng=1
xmfs2b shift_sd iota foot_sdb vss sg13_lv_nmos w=16.5u l=11u ng=1

* footers, open in power-down
* The bypass holds the follower gates at vdd there, and a sink at zero Vgs leaks
* about 50 nA at ff_hot. The diode gets one too, so all four see the same drop.
xmfd foot_diode pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmft foot_tail pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmfdoma foot_doma pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmfdomb foot_domb pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmfsda foot_sda pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmfsdb foot_sdb pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* input level shifters
* without them the pair sits at the top rail and the pmos load and the cascode leave it
* in triode, since the long nmos threshold is below the pmos one
* w/l 0.6 splits the headroom between the pair's output device and the tail at
* ss_hot and 100 uA
xmf1 vdda vdd_dom shift_dom vss sg13_lv_nmos w=11u l=18u ng=1
xmf2 vdda sd shift_sd vss sg13_lv_nmos w=11u l=18u ng=1

* ota input pair, 235 um2 a side
xmi1 load shift_dom tail vss sg13_lv_nmos w=5.6u l=42u ng=1
xmi2 gc shift_sd tail vss sg13_lv_nmos w=5.6u l=42u ng=1

* ota load, weak inversion
* At the onset the copy is twice the load current at every corner, since both come
* from the reference, and W/L 12 against the cascode's 48 balances the ota there.
* 12 um fingers, as single fingers wider than about 20 um leave the kit model's
* width scaling.
xml1 load load vdda vdda sg13_lv_pmos w=72u l=6u ng=6
xml2 gc load vdda vdda sg13_lv_pmos w=72u l=6u ng=6

* cascode
* w/l 48 keeps gc high enough for the pair's output device at 100 uA, and low
* enough for the load at 4 uA and ff_hot. l=1.5u tracks the load over temperature
* better than minimum length.
xmc icopy gc sd vdd sg13_lv_pmos w=72u l=1.5u ng=6

* loop compensation
* sets the dominant pole at gc, well below the mirror and level-shifter poles
xcc gc vdd cap_cmim w=26u l=26u

* power-down
xmpd gc pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
* the load node gets the same clamp, so the two leak equally at ff_hot and an
* operating point in power-down at ss_cold does not fail on a floating load node
xmpl load pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xmtpd iota pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* header row dummies, every terminal on vdd
xmhdum0 vdd vdd vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1
xmhdum1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=2.4u ng=1

.ends hfs_sense

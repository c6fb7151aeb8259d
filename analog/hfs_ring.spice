.subckt hfs_ring vdda vss icopy iref iclp pd pdb trim0 trim1 trim2 trim3 tap

* copy diode stack and trim legs
* Trim sets the lower diode's width in units of 1.5 um, 19 fixed and 0 to 15
* switched, so the onset is linear in code at 1/27 of the untrimmed onset a step,
* with a 1:1 copy at code 8. The switches sit on the drain side, where their drop
* leaves the legs in saturation.
xmncc icopy icopy base vss sg13_lv_nmos w=40u l=1u ng=8
xmnc base base foot_copy vss sg13_lv_nmos w=28.5u l=4.8u ng=19
xmnt0 leg0 base foot_copy vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmnt1 leg1 base foot_copy vss sg13_lv_nmos w=3u l=4.8u ng=2
xmnt2 leg2 base foot_copy vss sg13_lv_nmos w=6u l=4.8u ng=4
xmnt3 leg3 base foot_copy vss sg13_lv_nmos w=12u l=4.8u ng=8
xmst0 base trim0 leg0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmst1 base trim1 leg1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmst2 base trim2 leg2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmst3 base trim3 leg3 vss sg13_lv_nmos w=2u l=0.13u ng=1

* cascoded copy mirror into the starve diode
* In weak inversion the mirror's current rises about 25% from 0.25 to 0.65 V of
* drain voltage, so the cascode holds its drain at the lower diode's voltage.
xmnm cascode base foot_mirror vss sg13_lv_nmos w=40.5u l=4.8u ng=27
xmnmc starve icopy cascode vss sg13_lv_nmos w=40u l=1u ng=8

* copy footers, open in power-down
xmfc foot_copy pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmfm foot_mirror pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* pmos diode of the starve line
xmpca starve starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmpcb starve starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1

* copy clamp
* A replica of the starve diode at 2/17 of its width works against iclp. Above
* 8.5 iclp of ring current its excess charges clamp, and the shunt takes the rest
* of the copy from icopy. The mirror keeps its drain voltage below the knee.
xmnld iclp iclp vss vss sg13_lv_nmos w=4u l=4u ng=1
xmnq clamp iclp vss vss sg13_lv_nmos w=4u l=4u ng=1
xmpq clamp starve vdda vdda sg13_lv_pmos w=2u l=2.1u ng=1
xmsh icopy clamp vss vss sg13_lv_nmos w=4u l=1u ng=1
* 1.5 pF puts the clamp loop's crossing below the poles of base and starve, and
* 19 kOhm of rppd in series adds a zero near the crossing, which keeps the phase
* margin above 50 degrees at code 0 and ff_cold, where the ring's gain is highest
xrz clamp clamp_zero vss rppd w=0.5u l=38u
xcq clamp_zero vss cap_cmim w=32u l=32u
xmqpd clamp pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bleeder diode, 1:1 with the bleeder of stage 4, the strongest
* The bleeders are graded, stage 5 at 0.7, stage 2 at 0.8, stages 1 and 3 at 0.9 of
* the diode. As the copy rises, tap rises alone at 0.7 of the onset and holds out1
* low, out2 rises at 0.8 and holds out3 low, and out4 holds tap high until the copy
* passes stage 4's bleeder, the onset. The ring then runs by relaxation with tap at
* full swing from the first cycle. With five equal bleeders it rose in common mode
* to a balanced state whose small oscillation grew slowly and spread the onset; at
* 0.6 the copy's settling after the release lifted tap once at ss_hot with 8 uA
* sensed (design notes, onset of the drawn ring). Every device is written as the
* halves that the layout draws.
xmbda iref bleed vss vss sg13_lv_nmos w=2.5u l=12u ng=1
xmbdb iref bleed vss vss sg13_lv_nmos w=2.5u l=12u ng=1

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
* about a tenth of iclp into 0.6 pF, which keeps the starve line off for 2.0 to 2.7 us
* after en, inside the counter's hold-off. The weak precharge takes under 1 us, so a
* glitch of tens of ns on en does not re-arm the hold and silence the ring.
xmhpre hold pdb vdda vdda sg13_lv_pmos w=0.15u l=2u ng=1
* 1 um by 14 um keeps the release within 2.0 to 2.7 us of en over the corners,
* where a narrow 0.4 um sink spread it from 1.5 to 3.6 us
xmhsink hold iclp vss vss sg13_lv_nmos w=1u l=14u ng=1
xchold hold vss cap_cmim w=20u l=20u
xmrp release hold vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1
xmrn release hold vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmrel starve release vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* stage 1
xmps1a rail1 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmps1b rail1 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmpw1 out1 tap rail1 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw1 out1 tap vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.9 of the diode: steps of 10% between the grades stay far above the stages'
* mismatch of about 2%, so the order holds in every sample
xmb1a out1 bleed vss vss sg13_lv_nmos w=2.25u l=12u ng=1
xmb1b out1 bleed vss vss sg13_lv_nmos w=2.25u l=12u ng=1
xct1 out1 vss cap_cmim w=2u l=2u

* stage 2
xmps2a rail2 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmps2b rail2 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmpw2 out2 out1 rail2 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw2 out2 out1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.8 of the diode
xmb2a out2 bleed vss vss sg13_lv_nmos w=2u l=12u ng=1
xmb2b out2 bleed vss vss sg13_lv_nmos w=2u l=12u ng=1
xct2 out2 vss cap_cmim w=2u l=2u

* stage 3
xmps3a rail3 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmps3b rail3 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmpw3 out3 out2 rail3 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw3 out3 out2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.9 of the diode
xmb3a out3 bleed vss vss sg13_lv_nmos w=2.25u l=12u ng=1
xmb3b out3 bleed vss vss sg13_lv_nmos w=2.25u l=12u ng=1
xct3 out3 vss cap_cmim w=2u l=2u

* stage 4
xmps4a rail4 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmps4b rail4 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmpw4 out4 out3 rail4 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw4 out4 out3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 5 um of bleeder, 1:1 with the diode
xmb4a out4 bleed vss vss sg13_lv_nmos w=2.5u l=12u ng=1
xmb4b out4 bleed vss vss sg13_lv_nmos w=2.5u l=12u ng=1
xct4 out4 vss cap_cmim w=2u l=2u

* stage 5, drives the squarer
xmps5a rail5 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmps5b rail5 starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmpw5 tap out4 rail5 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xmnw5 tap out4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.7 of the diode, the weakest
xmb5a tap bleed vss vss sg13_lv_nmos w=1.75u l=12u ng=1
xmb5b tap bleed vss vss sg13_lv_nmos w=1.75u l=12u ng=1
xct5 tap vss cap_cmim w=2u l=2u

* layout dummies
* copy mirror: a dummy column at each side and a finger at each end of every column,
* two at each end of the centre column, every terminal on vss
xmcdum0 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum1 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum2 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum3 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum4 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum5 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum6 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum7 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum8 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum9 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum10 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum11 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum12 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum13 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum14 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum15 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum16 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum17 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum18 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum19 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum20 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum21 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum22 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum23 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum24 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum25 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum26 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum27 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum28 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum29 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum30 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum31 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum32 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum33 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum34 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum35 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum36 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
xmcdum37 vss vss vss vss sg13_lv_nmos w=1.5u l=4.8u ng=1
* bleeders: one half-width finger at each end of both columns
xmbdum0 vss vss vss vss sg13_lv_nmos w=2.5u l=12u ng=1
xmbdum1 vss vss vss vss sg13_lv_nmos w=2.5u l=12u ng=1
xmbdum2 vss vss vss vss sg13_lv_nmos w=2.5u l=12u ng=1
xmbdum3 vss vss vss vss sg13_lv_nmos w=2.5u l=12u ng=1
* starve devices: one at each end of both columns and the replica's mirror image,
* gates on the starve line
xmsdum0 vdda starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmsdum1 vdda starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmsdum2 vdda starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmsdum3 vdda starve vdda vdda sg13_lv_pmos w=8.5u l=2.1u ng=1
xmqdum vdda starve vdda vdda sg13_lv_pmos w=2u l=2.1u ng=1
* cascodes: one at each end, every terminal on vss
xmkdum0 vss vss vss vss sg13_lv_nmos w=5u l=1u ng=1
xmkdum1 vss vss vss vss sg13_lv_nmos w=5u l=1u ng=1

.ends hfs_ring

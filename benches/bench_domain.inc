* gated domain and its stuck-on fault for the domain bench
.subckt bench_domain vdd_dom vss

* tie cells
xtie_low low vdd_dom vss sg13g2_tielo
xtie_high high vdd_dom vss sg13g2_tiehi

* combinational chain
xinv_a node_a low vdd_dom vss sg13g2_inv_1
xinv_b node_b node_a vdd_dom vss sg13g2_inv_2
xnand_c node_c node_a high vdd_dom vss sg13g2_nand2_1
xnor_d node_d node_b node_c vdd_dom vss sg13g2_nor2_1
xbuf_e node_e node_d vdd_dom vss sg13g2_buf_2
xand_f node_f node_e low vdd_dom vss sg13g2_and2_1
xor_g node_g node_f node_b vdd_dom vss sg13g2_or2_1
xxor_h node_h node_e node_g vdd_dom vss sg13g2_xor2_1
xmux_i node_i node_h node_g low vdd_dom vss sg13g2_mux2_1
xaoi_j node_j node_i node_e node_f vdd_dom vss sg13g2_a21oi_1
xoai_k node_k node_j node_g node_i vdd_dom vss sg13g2_o21ai_1
xnand_l node_l node_k node_i node_e vdd_dom vss sg13g2_nand3_1
xbuf_m node_m node_l vdd_dom vss sg13g2_buf_4

* registers held in reset
* The clock is tied low and the reset asserted, so both latches of each flop
* hold a known state in the operating point and the transient.
xflop_n state_n state_n_bar low node_l low vdd_dom vss sg13g2_dfrbp_1
xflop_o state_o state_o_bar low state_n low vdd_dom vss sg13g2_dfrbp_1
xlatch_p state_p state_o high vdd_dom vss sg13g2_dlhq_1
xinv_q node_q state_p vdd_dom vss sg13g2_inv_4

* fill decap
xdecap vdd_dom vss sg13g2_decap_8

* domain decap
* A plain capacitor stands for the domain's decoupling, which is outside the IP.
cdecap vdd_dom vss 1n

.ends

.subckt bench_fault vdd_dom vss

* stuck-on path
* 51 uA at tt, 28 uA at ss_hot and 92 uA at ff_cold
xfault vdd_dom vdd_dom vss vss sg13_lv_nmos w=1.6u l=5u

.ends

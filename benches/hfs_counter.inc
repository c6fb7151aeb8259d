* window counter in icarus through d_cosim
.subckt hfs_counter_cosim clk_ref rst_n en ring_clk count0 count1 count2 count3 count4 count5
+ count6 count7 flag valid vdd vss

* pin loads
* The clock pins take a clock buffer and its route, the others one gate input.
cin_clk_ref clk_ref vss 10f
cin_ring_clk ring_clk vss 10f
cin_rst_n rst_n vss 3f
cin_en en vss 3f

* input bridges
* Both thresholds sit at mid-supply. With a gap between them the bridge passes
* x for the length of an edge, and the logic takes 0 to x and x to 1 as two
* rising clock edges.
ainputs [%vd(clk_ref vss) %vd(rst_n vss) %vd(en vss) %vd(ring_clk vss)]
+ [clk_ref_digital rst_n_digital en_digital ring_clk_digital] counter_input
.model counter_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* threshold of 4
athreshold_high threshold_high counter_high
athreshold_low threshold_low counter_low
.model counter_high d_pullup
.model counter_low d_pulldown

* logic
* The image's input and output ports are taken in declaration order, each bus
* most significant bit first.
acounter [clk_ref_digital rst_n_digital en_digital ring_clk_digital
+ threshold_low threshold_low threshold_low threshold_low
+ threshold_low threshold_high threshold_low threshold_low]
+ [count7_digital count6_digital count5_digital count4_digital
+ count3_digital count2_digital count1_digital count0_digital
+ flag_digital valid_digital] counter_image
* The output delay equals the benches' 1 ns step limit. A shorter one makes d_cosim
* cut SPICE steps back to the logic's output time, and Icarus, which can't step
* back, then reports a time reversal.
.model counter_image d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/hfs_counter.vvp"] delay=1n

* output bridges
aoutputs [count0_digital count1_digital count2_digital count3_digital
+ count4_digital count5_digital count6_digital count7_digital flag_digital valid_digital]
+ [%vd(count0 vss) %vd(count1 vss) %vd(count2 vss) %vd(count3 vss) %vd(count4 vss)
+ %vd(count5 vss) %vd(count6 vss) %vd(count7 vss) %vd(flag vss) %vd(valid vss)] counter_output
.model counter_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.2n t_fall=0.2n

.ends

current_design hfs_counter

# clocks
# ring_clk is timed at the fastest that the ring makes on each process, as period,
# shortest high and shortest low time in ns. fast: the hard-short burst at ff before
# the clamp settles (hardshort bench), whose high and low times add up to 2.26 ns.
# slow: the settled clamp at ss with 1.32 V and -40 C, 323.9 MHz, the fastest ss
# case of make crossings. The tree is built at the fast figure, and each Liberty
# corner is timed at its own.
array set ring_phases {
    fast {2.26 0.98 1.28}
    slow {3.088 1.063 1.447}
}
set ring_corner fast
if {[info exists ::env(RING_CORNER)]} {
    set ring_corner $::env(RING_CORNER)
}
lassign $ring_phases($ring_corner) ring_period ring_high ring_low
create_clock -name clk_ref -period 100 [get_ports clk_ref]
create_clock -name ring_clk -period $ring_period -waveform [list 0 $ring_high] [get_ports ring_clk]

# A second clock on the ring port carries the shortest low time, so that the
# pulse-width checks of the ring flops see both short phases. It is created once
# the tree is built, because two clocks on one port stop the tree builder.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_clock -name ring_clk_low -period $ring_period -waveform [list 0 [expr {$ring_period - $ring_low}]] \
        -add [get_ports ring_clk]
    set_clock_groups -name ring_pulse_width -physically_exclusive \
        -group [get_clocks ring_clk] -group [get_clocks ring_clk_low]
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains meet only in two-flop synchronizers (gate_sync and ring_release_sync
# on ring_clk, gray_sync_first and gray_sync on clk_ref), so nothing is timed
# between them. ring_clear's release crosses into ring_release_sync, and only
# ring_active, the synchronized release, is timed for recovery and removal.
# The groups are named so that reading the SDC again after the tree replaces
# them. Unnamed groups pile up there and stop cutting the crossings.
set_clock_groups -name domains -asynchronous \
    -group [get_clocks clk_ref] -group [get_clocks ring_clk*]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max 20 -clock clk_ref [get_ports {threshold[*] en rst_n}]
set_input_delay -min 0 -clock clk_ref [get_ports {threshold[*] en rst_n}]
set_output_delay -max 20 -clock clk_ref [get_ports {count[*] flag valid}]
set_output_delay -min 0 -clock clk_ref [get_ports {count[*] flag valid}]

# en is asynchronous and reaches only enable_sync[0]. Its setup check keeps the
# wire within a reference cycle, and its hold check would mean nothing.
set_false_path -hold -from [get_ports en]

# rst_n is released asynchronously and has no synchronizer, so its removal check
# is cut. The release is harmless because enabled stays low for two cycles after
# it. Every register but phase and enable_sync reloads its reset value, and any
# mix of phase's reset value (18) and next value (0) is a valid phase. Recovery
# keeps the reset tree within a reference cycle.
set_false_path -hold -from [get_ports rst_n]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

read_db $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC_FILE)
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Hold is also timed through the asynchronous clear arcs. ring_clear rises on
# the edge at which gray_sync_first samples the ring count, and only the
# clear's delay through the ring flops keeps that sample clean. Setup leaves
# these arcs out, since the clear has a whole reference cycle there, and
# through them it would time a fall of ring_active on a ring_clk edge, which
# the release synchronizer never makes.
set check $::env(TIMING_CHECK)
if {$check eq "hold"} {
    set sta_preset_clear_arcs_enabled 1
}

read_spef $::env(ROUTED_SPEF)

set prefix $::env(REPORT_PREFIX)
report_parasitic_annotation -report_unannotated > ${prefix}_parasitics.rpt
set path_delay [dict get {setup max hold min} $check]
report_checks -path_delay $path_delay -group_path_count 10 -digits 3 \
    -format full_clock_expanded -fields {slew cap fanout} > ${prefix}_paths.rpt
report_check_types -min_pulse_width -verbose -digits 3 -max_count 1000 > ${prefix}_pulse.rpt

# gray count crossing
# The clock groups cut the Gray bus from the reports above. A read of the count is
# off by one at most only while its eight bits reach the first gray flops within
# one ring period of each other, so at the slow corner each bit's path is timed
# against that bound, with the groups lifted and the clock latencies left out.
if {$check eq "setup"} {
    unset_clock_groups -asynchronous -name domains
    set_false_path -from [get_clocks clk_ref] -to [get_clocks ring_clk*]
    set ring_period [get_property [get_clocks ring_clk] period]
    set gray_inputs [get_pins gray_sync_first*/D]
    set_max_delay $ring_period -ignore_clock_latency -from [get_clocks ring_clk*] -to $gray_inputs
    report_checks -path_delay max -to $gray_inputs -group_path_count 16 -endpoint_path_count 1 \
        -digits 3 > ${prefix}_gray.rpt
}

# cells and core area
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] ne "CORE_SPACER"} {
        incr cells
    }
}
set core [$block getCoreArea]
set units [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / $units / $units}]

set design [open ${prefix}_design.rpt w]
puts $design "cells $cells"
puts $design [format "core_area_um2 %.1f" $area]
close $design

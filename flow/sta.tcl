# Sign-off timing of the routed sequencer at one corner, loaded alone, with a 5% derate
# FLOW_RESULTS, FLOW_LIBERTY, FLOW_CORNER, FLOW_SDC, FLOW_SLACKS and FLOW_UNCHECKED come from flow/run.py.
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst slack of every capturing clock, one path for each endpoint
set slacks [open $::env(FLOW_SLACKS) w]
foreach {check delay} {setup max hold min} {
    set worst [dict create]
    foreach path [find_timing_paths -path_delay $delay -group_path_count 1000000 -endpoint_path_count 1] {
        set clock [get_full_name [get_property $path endpoint_clock]]
        set slack [get_property $path slack]
        if {![dict exists $worst $clock] || $slack < [dict get $worst $clock]} {
            dict set worst $clock $slack
        }
    }
    foreach clock {clk osc reset_n} {
        if {[dict exists $worst $clock]} {
            puts $slacks [format "slack %s %s %s %.4f" $::env(FLOW_CORNER) $clock $check [dict get $worst $clock]]
        } else {
            puts $slacks "slack $::env(FLOW_CORNER) $clock $check none"
        }
    }
}
close $slacks

# Register and latch pins that no clock reaches, and endpoints that no check constrains. Each
# group that check_timing_cmd returns is its message followed by the pins.
set unchecked [open $::env(FLOW_UNCHECKED) w]
foreach {kind flags} {unclocked_pins {0 0 0 1 0 0 0} unconstrained_endpoints {0 0 0 0 1 0 0}} {
    set count 0
    foreach group [sta::check_timing_cmd {*}$flags] {
        incr count [expr {[llength $group] - 1}]
    }
    puts $unchecked "unchecked $::env(FLOW_CORNER) $kind $count"
}
close $unchecked

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -path_delay max -fall_from [get_clocks clk] -rise_to [get_clocks clk] -format full_clock_expanded
report_checks -to [get_pins -hierarchical *osc_sync*0*/D] -unconstrained
report_check_types -max_slew -max_capacitance -max_fanout -violators

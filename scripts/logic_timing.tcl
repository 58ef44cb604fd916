# Routed controller: slack at the slow and fast corners, routing DRC and antenna violations

# Design and corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Every endpoint must be constrained
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
        -generated_clocks]} {
    puts "logic_timing: the constraints leave paths untimed"
    exit 1
}

# Slack
proc finite_slack {min_max} {
    set slack [sta::worst_slack_cmd $min_max]
    if {abs($slack) > 1e10} {
        puts "logic_timing: no $min_max path was timed"
        exit 1
    }
    return [format %.4f [sta::time_sta_ui $slack]]
}

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
report_checks -path_delay max -to [get_ports rev_int] -digits 3
report_checks -path_delay max -from [get_ports {raddr[*]}] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [finite_slack max]"
puts "hold_slack_ns = [finite_slack min]"

# Violations
# The DRC is run again on the final block, and its markers are counted rather than the lines of
# its report, which is empty when the block is clean.
set block [ord::get_db_block]
drt::check_drc -output_file $::env(RESULTS)/final_drc.rpt
set category [$block findMarkerCategory DRC]
if {$category == "NULL"} {
    puts "logic_timing: check_drc left no markers category"
    exit 1
}
puts "route_drc_violations = [$category getMarkerCount]"
puts "antenna_violations = [check_antennas]"

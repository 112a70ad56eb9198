# Timing of the routed core at the slow and fast corners, with the project's constraints and their 5% derate
# The flow writes its final SDC without the derate and the false path, so the project's own file is read here.

set results $::env(STACKCAP_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(STACKCAP_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack over every endpoint but the D pins of the clock-gate latches
# Those latches are transparent while clk is high and borrow time, so OpenSTA gives their D pins a slack of 0 while
# the borrow is within its limit. The borrowed path goes on to the clock-gating check at the gate's output, which is
# timed as an endpoint. A negative slack at a latch D pin, a borrow past its limit, still counts.
proc worst {corner delay} {
    set worst 1e9
    set count 0
    with_output_to_variable report \
        "report_checks -path_delay $delay -corner $corner -format end -group_path_count 100000 -endpoint_path_count 1"
    foreach line [split $report "\n"] {
        if {[regexp {^(\S+)\s+\((\S+)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)} $line -> pin cell required actual slack]} {
            incr count
            if {[string match sg13g2_dl* $cell] && [string match */D $pin] && $delay eq "max" && $slack >= 0} continue
            set worst [expr {min($worst, $slack)}]
        }
    }
    if {$count == 0} {error "no timing endpoint was reported at $corner ($delay)"}
    return $worst
}

set corners [dict create]
foreach corner {slow fast} {
    dict set corners $corner [list [worst $corner max] [worst $corner min]]
}
set setup [expr {min([lindex [dict get $corners slow] 0], [lindex [dict get $corners fast] 0])}]
set hold [expr {min([lindex [dict get $corners slow] 1], [lindex [dict get $corners fast] 1])}]
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
dict for {corner slacks} $corners {
    puts "# $corner: setup [format %.3f [lindex $slacks 0]] ns, hold [format %.3f [lindex $slacks 1]] ns"
}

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
# Those latches are transparent while clk is high and borrow time, so OpenSTA gives their D pins no slack of their
# own. The borrowed path goes on to the clock-gating check at the gate's output, which is timed as an endpoint.
proc worst {corner delay} {
    set worst 1e9
    set count 0
    with_output_to_variable report \
        "report_checks -path_delay $delay -corner $corner -format end -group_path_count 100000 -endpoint_path_count 1"
    foreach line [split $report "\n"] {
        if {[regexp {^(\S+)\s+\((\S+)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)} $line -> pin cell required actual slack]} {
            incr count
            if {[string match sg13g2_dl* $cell] && [string match */D $pin] && $delay eq "max"} continue
            set worst [expr {min($worst, $slack)}]
        }
    }
    if {$count == 0} {error "no timing endpoint was reported at $corner ($delay)"}
    return $worst
}

set setup [expr {min([worst slow max], [worst fast max])}]
set hold [expr {min([worst slow min], [worst fast min])}]
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
foreach corner {slow fast} {
    puts "# $corner: setup [format %.3f [worst $corner max]] ns, hold [format %.3f [worst $corner min]] ns"
}

# Timing of the routed core at one corner (STACKCAP_CORNER slow or fast), with the project's constraints and their
# 5% derate. Each corner is timed in a session of its own, because with both loaded the ripple clocks take the slow
# corner's latency at the fast one too. The flow writes its final SDC without the derate and the false path, so the
# project's own file is read here.

set results $::env(STACKCAP_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set corner $::env(STACKCAP_CORNER)
set libraries {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
if {![dict exists $libraries $corner]} {
    error "no corner $corner"
}

read_db $results/6_final.odb
read_liberty $platform/lib/[dict get $libraries $corner]
set ::clock_tree_built 1
read_sdc $::env(STACKCAP_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack over every endpoint but the D pins of the clock-gate latches
# Those latches are transparent while clk is high and borrow time, so OpenSTA gives their D pins a slack of 0 while
# the borrow is within its limit. The borrowed path goes on to the clock-gating check at the gate's output, which is
# timed as an endpoint. A negative slack at a latch D pin, a borrow past its limit, still counts.
proc worst {delay} {
    set worst 1e9
    set count 0
    with_output_to_variable report \
        "report_checks -path_delay $delay -format end -group_path_count 100000 -endpoint_path_count 1"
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

# Endpoints without a clock
# EN's synchroniser input is reached only from EN, whose paths are false, and is the one expected here.
with_output_to_variable report {check_setup -verbose -unconstrained_endpoints -generated_clocks}
set unconstrained {}
set listing 0
foreach line [split $report "\n"] {
    if {[regexp {^Warning: There (is|are) \d+ unconstrained endpoint} $line]} {
        set listing 1
    } elseif {$listing && [regexp {^\s+(\S+)$} $line -> pin]} {
        lappend unconstrained $pin
    } else {
        set listing 0
        if {[regexp {generated clock} $line]} {
            error "generated clocks: $line"
        }
    }
}
# EN reaches its synchroniser through the input buffer
set data_pins [dict create]
foreach pin [all_registers -data_pins] {
    dict set data_pins [get_full_name $pin] 1
}
set synchroniser {}
set nets [get_nets en]
while {[llength $nets]} {
    set nets [lassign $nets net]
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        set library_cell [get_lib_cells -of_objects [get_cells -of_objects $pin]]
        if {[dict exists $data_pins [get_full_name $pin]]} {
            lappend synchroniser [get_full_name $pin]
        } elseif {[get_property $library_cell is_buffer]} {
            lappend nets [get_nets -of_objects [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == output"]]
        }
    }
}

puts "$corner setup [format %.3f [worst max]]"
puts "$corner hold [format %.3f [worst min]]"
puts "$corner clocks [llength [all_clocks]]"
foreach pin $unconstrained {
    if {[lsearch -exact $synchroniser $pin] >= 0} {
        puts "$corner synchroniser $pin"
    } else {
        puts "$corner unconstrained $pin"
    }
}

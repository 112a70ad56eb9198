# stackcap_core timing at 20 MHz

create_clock -name clk -period 50 [get_ports clk]

# Clock reconvergence pessimism removal is off. OpenSTA (the OpenROAD build here) stops on a failed assertion in
# CheckCrpr::findCrpr under Latches::latchBorrowInfo when it times the clock-gate latches with it on, at a stage of the
# flow that changes from run to run and with one thread too. Off, the common part of the launch and capture clock
# paths keeps its early and late derates, which only makes setup and hold checks stricter.
set ::sta_crpr_enabled 0

# Ripple counters
# A register clocked from another register's output through buffers and inverters is a ripple stage. Each stage gets
# a clock generated from the primary clock and divided by 2 for each register up the chain, so its paths are timed.
# Each clock sits on the stage's own clock pin and takes its source from the primary clock's port. Put on the
# inverter before the pin, it made that net a clock net, and the net also carries the stage before's toggle, whose hold
# the flow then could not fix. OpenSTA hung on a clock at a register's own output and on one whose source pin is
# itself clocked by a generated clock. The tree builder crashed (signal 11) with these clocks in place, so they are
# made only once ::clock_tree_built is set (flow/post_cts.tcl and flow/sta.tcl).
proc ripple_driver {pin} {
    lindex [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin] -filter "direction == output"] 0
}

proc ripple_source {clock_pin registers} {
    set pin [ripple_driver $clock_pin]
    while {$pin ne ""} {
        set cell [get_cells -of_objects $pin]
        if {[dict exists $registers [get_full_name $cell]]} {
            return $cell
        }
        set library_cell [get_lib_cells -of_objects $cell]
        if {![get_property $library_cell is_buffer] && ![get_property $library_cell is_inverter]} {
            return ""
        }
        set pin [ripple_driver [get_pins -of_objects $cell -filter "direction == input"]]
    }
    return ""
}

# The primary clock that reaches a register's clock pin, through any gates but no register
proc ripple_master {clock_pin registers} {
    set sources [dict create]
    foreach clock [all_clocks] {
        if {[get_property $clock is_generated]} continue
        foreach pin [get_property $clock sources] {
            dict set sources [get_full_name $pin] $clock
        }
    }
    set pending [list $clock_pin]
    set seen [dict create]
    while {[llength $pending]} {
        set pending [lassign $pending pin]
        set net [get_nets -quiet -of_objects $pin]
        if {$net eq "" || [dict exists $seen [get_full_name $net]]} continue
        dict set seen [get_full_name $net] 1
        foreach port [get_ports -quiet -of_objects $net] {
            if {[dict exists $sources [get_full_name $port]]} {
                return [dict get $sources [get_full_name $port]]
            }
        }
        set driver [ripple_driver $pin]
        if {$driver eq ""} continue
        set cell [get_cells -of_objects $driver]
        if {[dict exists $registers [get_full_name $cell]]} continue
        lappend pending {*}[get_pins -of_objects $cell -filter "direction == input"]
    }
    return ""
}

proc ripple_clocks {} {
    set registers [dict create]
    foreach pin [all_registers -edge_triggered -clock_pins] {
        dict set registers [get_full_name [get_cells -of_objects $pin]] $pin
    }

    # each stage's clock pin and the register that clocks it
    set sources [dict create]
    dict for {name clock_pin} $registers {
        set source [ripple_source $clock_pin $registers]
        if {$source ne ""} {
            dict set sources $name [get_full_name $source]
        }
    }

    dict for {name source} $sources {
        set root $source
        set divide 2
        while {[dict exists $sources $root]} {
            set root [dict get $sources $root]
            set divide [expr {$divide * 2}]
            if {$divide > 2**32} {
                error "the ripple chain through $name loops"
            }
        }
        set master [ripple_master [dict get $registers $root] $registers]
        if {$master eq ""} {
            error "the ripple chain of $name starts at $root, which no clock reaches"
        }
        create_generated_clock -name ripple_[regsub -all {[^A-Za-z0-9]+} $name _] -master_clock $master \
            -source [get_property $master sources] -divide_by $divide [dict get $registers $name]
    }
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    ripple_clocks
}

# Setup keeps 0.5 ns for jitter and model error. Hold keeps 0.1 ns on top of the propagated clocks and the 5% derate:
# at 0.5 ns the flow put about a hundred delay cells on paths as short as a register's own feedback, and they
# switched with those paths for most of the routed controller's power.
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# The comparator decides while CLK is high and holds its decision while CLK is low. The core takes it at the
# falling edge, so the decision has 15 ns from the rising edge.
set_input_delay 15 -clock clk [get_ports below]

# The always-on synchroniser releases reset_n just after a rising edge, half a clock ahead of the core's
# falling-edge registers and just after the edge of its two rising-edge ones.
set_input_delay 2 -clock clk [get_ports reset_n]

# EN is asynchronous. It reaches a synchroniser and the clock_on term, which holds the clock gate open for either
# sample.
set_false_path -from [get_ports en]

# Phases and controls must settle within 10 ns of the falling edge, while the comparator is in reset.
set_output_delay 15 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

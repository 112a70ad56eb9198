# Power of the synthesized controller from the activity of a simulation run

proc setting {name {default ""}} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  if {$default eq ""} {
    puts stderr "power.tcl: $name is not set"
    exit 1
  }
  return $default
}

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [setting CONTROLLER_LIBERTY]
set vcd [setting CONTROLLER_VCD]
set netlist [setting CONTROLLER_NETLIST $root/build/ctrl/stackcap_ctrl.v]
set scope [setting CONTROLLER_SCOPE stackcap_cosim/controller]
set from_ns [setting CONTROLLER_FROM_NS -1]
set to_ns [setting CONTROLLER_TO_NS -1]

foreach file [list $liberty $vcd $netlist] {
  if {![file readable $file]} {
    puts stderr "power.tcl: cannot read $file"
    exit 1
  }
}

read_liberty $liberty
read_verilog $netlist
link_design stackcap_ctrl

# VCD activity
# read_vcd annotates only the ports, because the VCD of an RTL run names
# registers and not cell pins. We therefore read every bit in the scope
# ourselves and put its activity on the pin that drives the net of that name,
# which covers every register, latch and port of the netlist.
proc read_activity {vcd scope from_ns to_ns} {
  set channel [open $vcd r]
  set scope_path {}
  set bits {}
  set tick_ns 1.0
  set in_timescale 0

  # Header
  while {[gets $channel line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {$in_timescale && [llength $words] > 0 && [lindex $words 0] ne "\$end"} {
      set timescale_text [join $words ""]
    }
    switch -- [lindex $words 0] {
      "\$timescale" {
        set rest [lrange $words 1 end]
        if {[lsearch $rest "\$end"] >= 0} {
          set timescale_text [join [lrange $rest 0 end-1] ""]
        } else {
          set in_timescale 1
        }
      }
      "\$end" { set in_timescale 0 }
      "\$scope" { lappend scope_path [lindex $words 2] }
      "\$upscope" { set scope_path [lrange $scope_path 0 end-1] }
      "\$var" {
        set path [join $scope_path /]
        if {[string first "$scope" $path] != 0} continue
        set inner [string range $path [string length $scope] end]
        set inner [string trimleft $inner /]
        set width [lindex $words 2]
        set id [lindex $words 3]
        set name [lindex $words 4]
        if {$inner ne ""} { set name "[string map {/ .} $inner].$name" }
        set range [lindex $words 5]
        set names {}
        if {$width == 1} {
          if {[regexp {^\[(\d+)\]$} $range -> index]} {
            lappend names "$name\[$index\]"
          } else {
            lappend names $name
          }
        } elseif {[regexp {^\[(\d+):(\d+)\]$} $range -> msb lsb]} {
          set step [expr {$msb >= $lsb ? -1 : 1}]
          for {set index $msb} {1} {incr index $step} {
            lappend names "$name\[$index\]"
            if {$index == $lsb} break
          }
        } else {
          continue
        }
        dict lappend bits $id $names
      }
      "\$enddefinitions" break
    }
  }
  if {![info exists timescale_text] || ![regexp {^(\d+)(s|ms|us|ns|ps|fs)$} $timescale_text -> amount unit]} {
    puts stderr "power.tcl: no timescale in $vcd"
    exit 1
  }
  set unit_ns [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6} $unit]
  set tick_ns [expr {$amount * $unit_ns}]
  if {[dict size $bits] == 0} {
    puts stderr "power.tcl: no signal of scope $scope in $vcd"
    exit 1
  }

  # Value changes
  # Each bit keeps its value, the time of its last change, its high time and
  # its count of transitions between 0 and 1 inside the window.
  set begin [expr {$from_ns >= 0 ? $from_ns : -1e300}]
  set end [expr {$to_ns >= 0 ? $to_ns : 1e300}]
  set now 0.0
  set first_time -1.0
  array set value {}
  array set since {}
  array set high {}
  array set toggles {}
  while {[gets $channel line] >= 0} {
    set line [string trim $line]
    if {$line eq ""} continue
    set first [string index $line 0]
    if {$first eq "#"} {
      set now [expr {[string range $line 1 end] * $tick_ns}]
      if {$first_time < 0} { set first_time $now }
      continue
    }
    if {$first eq "b" || $first eq "B"} {
      lassign [split [string range $line 1 end] " "] digits id
    } elseif {[string first $first "01xXzZ"] >= 0} {
      set digits $first
      set id [string range $line 1 end]
    } else {
      continue
    }
    if {![dict exists $bits $id]} continue
    foreach names [dict get $bits $id] {
      set width [llength $names]
      set pad [expr {[string index $digits 0] in {x X z Z} ? [string index $digits 0] : "0"}]
      set digits_full [string range "[string repeat $pad $width]$digits" end-[expr {$width - 1}] end]
      for {set bit 0} {$bit < $width} {incr bit} {
        set key [lindex $names $bit]
        set new [string index $digits_full $bit]
        if {$new ni {0 1}} continue
        if {![info exists value($key)]} {
          set value($key) $new
          set since($key) $now
          set high($key) 0.0
          set toggles($key) 0
          continue
        }
        if {$new eq $value($key)} continue
        set low_edge [expr {max($since($key), $begin)}]
        set high_edge [expr {min($now, $end)}]
        if {$value($key) eq "1" && $high_edge > $low_edge} {
          set high($key) [expr {$high($key) + $high_edge - $low_edge}]
        }
        if {$now >= $begin && $now <= $end} {
          incr toggles($key)
        }
        set value($key) $new
        set since($key) $now
      }
    }
  }
  close $channel

  if {($to_ns >= 0 && $now < $to_ns) || ($from_ns >= 0 && $first_time > $from_ns)} {
    puts stderr "power.tcl: $vcd covers $first_time to $now ns, not the window"
    exit 1
  }
  set begin [expr {$from_ns >= 0 ? $from_ns : $first_time}]
  set end [expr {$to_ns >= 0 ? $to_ns : $now}]
  set span [expr {double($end - $begin)}]
  if {$span <= 0} {
    puts stderr "power.tcl: the window of $vcd is empty"
    exit 1
  }

  set result {}
  foreach key [array names value] {
    set start [expr {$since($key) > $begin ? $since($key) : $begin}]
    if {$value($key) eq "1" && $end > $start} {
      set high($key) [expr {$high($key) + $end - $start}]
    }
    dict set result $key [list [expr {double($toggles($key)) / $span}] [expr {double($high($key)) / $span}]]
  }
  return [list $span $result $tick_ns]
}

lassign [read_activity $vcd $scope $from_ns $to_ns] span activity tick_ns

# Clock
# The input clock gate stops clk in power-down, so the clock is defined with
# the mean period of the window rather than the 50 ns of the running clock.
if {![dict exists $activity clk]} {
  puts stderr "power.tcl: clk is not in scope $scope of $vcd"
  exit 1
}
set clock_density [lindex [dict get $activity clk] 0]
set clock_period [expr {$clock_density > 0 ? 2.0 / $clock_density : 1e9}]
create_clock -name clk -period $clock_period [get_ports clk]
puts [format "clock_mean_period_ns = %.2f" $clock_period]

# read_vcd cannot take a window, so with a window the ports are annotated below
# together with every other net.
if {$from_ns < 0 && $to_ns < 0} {
  read_vcd -scope $scope $vcd
}

# Net and port activity
# A net that never toggles gets a negligible density, since zero is refused.
set annotated 0
foreach net [get_nets *] {
  set name [get_full_name $net]
  if {![dict exists $activity $name]} continue
  lassign [dict get $activity $name] density duty
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
    set_power_activity -pins $pin -density [expr {$density > 0 ? $density : 1e-12}] -duty $duty
    incr annotated
  }
}
foreach port [get_ports -quiet *] {
  set name [get_full_name $port]
  if {[get_property $port direction] ne "input" || $name eq "clk"} continue
  if {![dict exists $activity $name]} continue
  lassign [dict get $activity $name] density duty
  set_power_activity -input_ports $port -density [expr {$density > 0 ? $density : 1e-12}] -duty $duty
}

# Tie cells
foreach cell [get_cells -quiet -filter "ref_name == sg13g2_tiehi"] {
  set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] -density 1e-12 -duty 1
}
foreach cell [get_cells -quiet -filter "ref_name == sg13g2_tielo"] {
  set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] -density 1e-12 -duty 0
}

puts "annotated_pins = $annotated"
puts [format "activity_window_ns = %.1f" $span]

# This OpenSTA adds the default internal-power group of an input pin on top of
# its conditional groups, which counts the clock-pin energy of the kit's flops
# and latches about twice. The figure is therefore on the high side.
report_power

set totals [sta::design_power [sta::cmd_scene]]
lassign $totals internal switching leakage total
puts [format "controller_power_uw = %.4f" [expr {$total * 1e6}]]
puts [format "controller_leakage_uw = %.5f" [expr {$leakage * 1e6}]]

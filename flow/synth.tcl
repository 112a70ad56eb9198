# Synthesis of the controller's gated core to the kit's standard cells (yosys -c flow/synth.tcl)
# The always-on part (header, reset synchroniser, clamps) is drawn by hand in cells/power_gate.sp, so only
# stackcap_core is mapped here and the two domains never share a cell.
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $root/build/ctrl

read_liberty -lib $liberty
read_slang $root/rtl/stackcap_ctrl.sv --top stackcap_core
hierarchy -check -top stackcap_core
synth -top stackcap_core -flatten

dfflibmap -liberty $liberty
# dfflibmap gives every falling-edge flop its own clock inverter. We merge them
# so that each clock net drives one inverter.
opt_merge -share_all
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
tee -o $root/build/ctrl/synth_stat.txt stat -liberty $liberty

write_verilog -noattr $root/build/ctrl/stackcap_core.v

# Figures
proc count {selection} {
  set result [tee -q -s result.string select -count {*}$selection]
  return [lindex $result 0]
}

set cells [count {t:*}]
set flops [count {t:sg13g2_dfrbp*}]
set latches [count {t:sg13g2_dl*}]
set direct [count {w:clk %co1 t:sg13g2_dfrbp* %i}]
set inverted [count {w:clk %co1 t:sg13g2_inv_* %i %co2 t:sg13g2_dfrbp* %i}]
set gate_latches [count {w:clk %co1 t:sg13g2_dl* %i}]

puts "controller_cells = $cells"
puts "controller_flops = $flops"
puts "controller_latches = $latches"
puts "free_running_flops = [expr {$direct + $inverted}]"
puts "free_running_latches = $gate_latches"

# REGISTERS THAT REF REACHES
# Run through the flow's run target after synthesis, so a clock that misses its port stops
# the bench before placement and routing.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 1_synth.odb 1_synth.sdc

set registers [llength [all_registers -edge_triggered]]
set clocked 0
if { [llength [all_clocks]] > 0 } {
  set clocked [llength [all_registers -edge_triggered -clock [all_clocks]]]
}
set out [open $::env(REPORTS_DIR)/1_clocks.rpt w]
puts $out "registers $registers"
puts $out "unclocked_registers [expr {$registers - $clocked}]"
close $out

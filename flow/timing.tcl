# Routed sequencer timed at one corner

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBERTY} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    error "$name names no readable file"
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The derate is set here as well, so that the figures carry it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FLOW_SPEF)

# constraints complete
sta::with_output_to_variable problems { check_setup -verbose }
if { [string trim $problems] ne "" } {
  error "check_setup: $problems"
}

# parasitics on every connected driver
# The clock tree's dummy loads drive nothing, so they carry no parasitics.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set missing {}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set iterm [[ord::get_db_block] findITerm $name]
  if { $iterm eq "NULL" } {
    error "report_parasitic_annotation names an unknown pin: $name"
  }
  if { [$iterm getNet] ne "NULL" } {
    lappend missing $name
  }
}
if { [llength $missing] > 0 } {
  error "no parasitics on [join $missing {, }]"
}

# cells
set cells 0
set fillers 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] isFiller] } {
    incr fillers
  } else {
    incr cells
  }
}
puts "cells $cells"
puts "fillers $fillers"

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

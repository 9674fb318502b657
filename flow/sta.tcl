foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    error "$name is unset or names no file"
  }
}
if {![info exists ::env(STA_RESULT)]} {
  error "STA_RESULT is unset"
}

proc listed_pins {text} {
  set names {}
  foreach line [split $text \n] {
    if {[string trim $line] ne ""} {
      lappend names [string trim $line]
    }
  }
  return $names
}

# DESIGN
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design dcoc_seq

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
if {![check_setup -verbose]} {
  error "check_setup found unclocked or unconstrained logic"
}

# A driver with no net (the tree's dummy load, the unused side of conb_1) has
# nothing to annotate and is skipped.
sta::with_output_to_variable report { report_parasitic_annotation -report_unannotated }
puts $report
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers\.\n(.*)$} \
        $report -> count unannotated partial_count partial]} {
  error "parasitic annotation report not understood"
}
set unannotated [listed_pins $unannotated]
set partial [listed_pins $partial]
if {[llength $unannotated] != $count || [llength $partial] != $partial_count} {
  error "parasitic annotation report lists a different number of pins than it counts"
}

set missing {}
foreach pin_name [concat $unannotated $partial] {
  set pin [get_pins -quiet $pin_name]
  if {$pin eq ""} {
    lappend missing $pin_name
    continue
  }
  set net [$pin net]
  if {$net ne "NULL" && [llength [get_pins -of_objects $net]] > 1} {
    lappend missing $pin_name
  }
}
if {[llength $missing] > 0} {
  error "nets without parasitics from the SPEF at [join $missing {, }]"
}

# REPORTS
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path gave a slack ($slack)"
  }
}
set drv [expr {[sta::max_slew_violation_count]
               + [sta::max_capacitance_violation_count]
               + [sta::max_fanout_violation_count]}]

set result [open $::env(STA_RESULT) w]
puts $result [format "setup_slack_ns = %.4f" $setup]
puts $result [format "hold_slack_ns = %.4f" $hold]
puts $result "drv_violations = $drv"
close $result

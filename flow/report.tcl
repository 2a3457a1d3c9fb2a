# Slack, antenna and unrouted nets of the routed trim_sar at one Liberty corner (flow/run.sh)
foreach name {REPORT_LIB REPORT_ODB REPORT_SPEF REPORT_SDC REPORT_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "report.tcl: $name is not set" }
  if {$name ne "REPORT_OUT" && ![file readable $::env($name)]} { error "report.tcl: no file $::env($name)" }
}
set out $::env(REPORT_OUT)

read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
read_spef $::env(REPORT_SPEF)

# The tree is built: the SDC's port delays take their reference from it (clocks propagate).
# The SDC sets loads, which are timed right only once the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(REPORT_SPEF)
# The derate, whatever the SDC says: 5 % on cell and net delays, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report_worst_slack prints "worst slack max|min X" (setup, recovery and output checks; hold,
# removal and output hold checks); a line that doesn't parse is an error.
proc worst {side} {
  with_output_to_variable text [list report_worst_slack -$side -digits 4]
  if {![regexp "worst slack $side (\\S+)" $text -> value] || ![string is double -strict $value]} {
    error "report.tcl: can't read the $side slack from '$text'"
  }
  return $value
}
set setup [worst max]
set hold [worst min]

# (with_output_to_variable runs its body in its own scope and swallows its errors: the results
# are checked below.)
# Unconstrained endpoints, unclocked registers or nets without parasitics would make those
# figures meaningless: each is an error.
with_output_to_variable checks {
  check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
    -multiple_clock -loops -generated_clocks
}
with_output_to_variable ann { report_parasitic_annotation -report_unannotated }

# Antenna violations (nets) on the final database, and signal nets with two or more pins but no
# wire.
set antenna_nets [with_output_to_variable antenna_log { check_antennas }]
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
}

set f [open $out w]
puts $f "Liberty: $::env(REPORT_LIB)\n"
puts $f "check_setup:\n$checks\nparasitics:\n$ann\nantennas:\n$antenna_log"
puts $f "unrouted nets: [llength $unrouted] $unrouted\n"
close $f
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3 >> $out
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3 >> $out
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $out

if {[string trim $checks] ne ""} { error "report.tcl: check_setup found problems (see $out)" }
if {![regexp {Found 0 unannotated drivers} $ann] || ![regexp {Found 0 partially unannotated} $ann]} {
  error "report.tcl: drivers without parasitics (see $out)"
}
if {![string is integer -strict $antenna_nets]} { error "report.tcl: check_antennas gave '$antenna_nets'" }
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "antenna_nets = $antenna_nets"
puts "unrouted_nets = [llength $unrouted]"

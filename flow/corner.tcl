# Worst slack of the routed control logic at one corner, as flow.py runs it
foreach name {CTRL_CORNER CTRL_LIB_FILES CTRL_ODB CTRL_SPEF CTRL_SDC_FILE CTRL_REPORT CTRL_PATHS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "corner.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(CTRL_CORNER)
set report $::env(CTRL_REPORT)

# Design at this corner alone
foreach lib $::env(CTRL_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(CTRL_ODB)
read_spef $::env(CTRL_SPEF)

# The port delays count from the mean arrival of the built tree, which needs
# the parasitics read first.
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]

# An unclocked register or an unconstrained endpoint would drop out of the
# worst slack, so the step stops on any finding of check_setup.
sta::redirect_string_begin
check_setup -verbose
set findings [string trim [sta::redirect_string_end]]
if {$findings ne ""} {
  puts stderr "corner.tcl: check_setup at $corner:\n$findings"
  exit 1
}

# Worst slack and paths
set out [open $report w]
puts $out "corner $corner"
close $out
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $::env(CTRL_PATHS)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $::env(CTRL_PATHS)

# ------------------------------------------------------------------------------
# sta.tcl             Timing of the routed top at one corner
# ------------------------------------------------------------------------------
# Reads the flow's final database and extracted parasitics with one corner's
# Liberty and the top's own SDC, and prints figures for the bench.

set results $::env(ALDEP_RESULTS)
set corner  $::env(ALDEP_CORNER)

# design and corner
read_db $results/6_final.odb
foreach lib $::env(ALDEP_LIBS) {
  read_liberty $lib
}
read_spef $results/6_final.spef

# The SDC's port budgets count from the tree's mean arrival, measured on
# the parasitics; its loads are set after them, so the parasitics are read
# again.
set ::clock_tree_built 1
read_sdc  $::env(ALDEP_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# The derate is the SDC's too; it is set here so that no SDC can drop it.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# paths for the log, the worst first
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 1
check_setup -verbose

# figures
proc figure {name value} {
  puts [format "figure %s = %s" $name $value]
}

set unconstrained 0
foreach error [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  incr unconstrained [expr [llength $error] - 1]
}

# Slack of a design with no timed path is infinite; that is printed as
# none, which the bench rejects.
proc slack_ps {kind} {
  set slack [sta::worst_slack_cmd $kind]
  if {abs($slack) > 1e20} { return none }
  return [format %.1f [sta::time_sta_ui $slack]]
}

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set type [[$inst getMaster] getType]
  if {$type ne "CORE_SPACER" && $type ne "CORE_WELLTAP" && $type ne "ENDCAP"} {
    incr cells
  }
}

figure corner                  $corner
figure setup_slack_ps          [slack_ps max]
figure hold_slack_ps           [slack_ps min]
figure unconstrained_endpoints $unconstrained
figure cells                   $cells
figure antenna_violations      [check_antennas]
report_design_area

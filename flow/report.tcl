# ============================================================================
# report.tcl   Slack and Run power of the routed logic
# ============================================================================
set results $::env(RESULTS_DIR)
set report  [open $::env(FLOW_REPORT) w]

# ----------------------------------------------------------------------------
# Design, corners and constraints
# ----------------------------------------------------------------------------
define_corners slow fast typical
foreach corner {slow fast typical} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db   $results/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Slack of every endpoint
# ----------------------------------------------------------------------------
# One line for each endpoint, corner and check; the API gives seconds.
foreach corner {slow fast} {
  foreach end [find_timing_paths -corner $corner -path_delay min_max \
                 -group_path_count 1000000 -endpoint_path_count 1] {
    set clock      [$end target_clk]
    set clock_name [expr {$clock eq "NULL" ? "none" : [get_name $clock]}]
    set check      [string map {" " _} [$end check_role]]
    set slack_ns   [expr {[$end slack] * 1e9}]
    puts $report [format "slack %s %s %s %s %.4f %s" $corner [$end min_max] \
                    $clock_name $check $slack_ns [get_full_name [$end pin]]]
  }
}

# Unconstrained endpoints, missing delays, loops and clock warnings
with_output_to_variable warnings { check_setup -verbose }
foreach line [split $warnings "\n"] {
  if {[string trim $line] ne ""} {
    puts $report "setup [string trim $line]"
  }
}

# ----------------------------------------------------------------------------
# Power of one reading at tt
# ----------------------------------------------------------------------------
# The clocks are replaced by a virtual one, so that every pin, the gated
# datapath clock included, takes its activity from the dump and not from
# the SDC periods. read_vcd needs some clock to exist.
delete_clock [all_clocks]
create_clock -name activity -period 25.0

read_vcd -scope reading_activity_tb/dut $::env(FLOW_VCD)
with_output_to_variable annotation { report_activity_annotation }
foreach {source pins} $annotation {
  puts $report "activity $source $pins"
}

close $report
report_power -corner typical -digits 5 -format json > $::env(FLOW_POWER)

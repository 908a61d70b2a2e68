foreach name {CORNER LIBERTY RESULTS SDC REPORT} {
  if {![info exists ::env($name)]} {
    error "slack.tcl needs $name in the environment"
  }
}
set corner $::env(CORNER)

# DESIGN
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# DERATE
# This OpenSTA takes -early and -late in separate commands.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap} -digits 3 > $::env(REPORT)

# CONSTRAINTS
# An untimed endpoint or an unclocked register would leave paths out of the slack.
set setup_report $::env(REPORT).check_setup
check_setup -verbose > $setup_report
set file [open $setup_report]
set findings [string trim [read $file]]
close $file
if {$findings ne ""} {
  error "check_setup at the $corner corner:\n$findings"
}

# FIGURES
# An empty side gives an infinite slack, which is an error and never a pass.
foreach {check side} {setup max hold min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $check path is timed at the $corner corner"
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}

# Routed timing at one library corner
set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)
file delete $report

read_db $results/6_final.odb
foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_spef $results/6_final.spef

# Read the committed SDC against the built tree
# The SPEF is read again because a load set after it is timed wrongly until then.
set ::clock_tree_built 1
source $::env(CAL_CTRL_SDC)
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Write units, constraint problems and the worst path of each group
# tee takes one command at a time.
set partial $report.partial
file delete $partial
foreach command {
    report_units
    {check_setup -verbose}
    {report_checks -path_delay max -group_path_count 1 -digits 4 -format full_clock_expanded}
    {report_checks -path_delay min -group_path_count 1 -digits 4 -format full_clock_expanded}
} {
    tee -file $partial -append -quiet $command
}
file rename -force $partial $report
puts "final_timing: wrote $report"

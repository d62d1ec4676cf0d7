# Routing checks of the final layout
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
foreach name {drc.rpt antenna.rpt unrouted.rpt} {
    file delete [file join $reports $name]
}

read_db $results/6_final.odb

# Check routing rules with the detailed router's checker
drt::check_drc -output_file $reports/drc.rpt

# Check antennas
tee -file $reports/antenna.rpt { check_antennas }

# Count signal nets with two or more pins and no wire
set unrouted 0
set signal_nets 0
set lines {}
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    incr signal_nets
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        lappend lines "unrouted net [$net getName]"
    }
}
lappend lines "Unrouted nets: $unrouted of $signal_nets"
set channel [open $reports/unrouted.rpt w]
puts $channel [join $lines \n]
close $channel
puts "final_route: $unrouted of $signal_nets signal nets unrouted"

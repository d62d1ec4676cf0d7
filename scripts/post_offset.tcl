# Offset and ripple of the offset bench

source [file join [file dirname [info script]] whole.tcl]

set record [whole::load offset.dat]
set start [expr {[dict get $record done] + 1e-3}]
set stop [expr {$start + 10 * $whole::chop_period}]
set times [dict get $record times]
set output [dict get $record vout]

measure::report amp_offset_uv [expr {1e6 * [measure::mean $times $output $start $stop] / $whole::gain}]
measure::report ripple_mvpp [expr {1e3 * [measure::peak_to_peak $times $output $start $stop]}]

# Offset and ripple of the offset bench

source [file join [file dirname [info script]] whole.tcl]

# Open the window 0.5 ms after done, where the hand-over ring has fallen below 0.6 uV at the input
set record [whole::load offset.dat]
set start [expr {[dict get $record done] + 0.5e-3}]
set stop [expr {$start + 10 * $whole::chop_period}]
set times [dict get $record times]
set output [dict get $record vout]
puts "post_offset: window [format %.1f [expr {$start * 1e6}]] to [format %.1f [expr {$stop * 1e6}]] us"

measure::report amp_offset_uv [expr {1e6 * [measure::mean $times $output $start $stop] / $whole::gain}]
measure::report ripple_mvpp [expr {1e3 * [measure::peak_to_peak $times $output $start $stop]}]
measure::report phase_errors [whole::phase_errors $record]

# Offset and ripple of the offset and handover benches

source [file join [file dirname [info script]] whole.tcl]

# Read the OTA inputs too when asked, as the handover bench does
set gates [expr {[lindex $argv 0] eq "--gates"}]

# Open the window 0.5 ms after done, past the 450 us that the hand-over ring needs at ss_1v62_0c to stay within 0.5 uV
set record [whole::load offset.dat]
set start [expr {[dict get $record done] + 0.5e-3}]
set stop [expr {$start + 10 * $whole::chop_period}]
set times [dict get $record times]
set output [dict get $record vout]
puts "post_offset: window [format %.1f [expr {$start * 1e6}]] to [format %.1f [expr {$stop * 1e6}]] us"

measure::report amp_offset_uv [expr {1e6 * [measure::mean $times $output $start $stop] / $whole::gain}]
measure::report ripple_mvpp [expr {1e3 * [measure::peak_to_peak $times $output $start $stop]}]
measure::report phase_errors [whole::phase_errors $record]

# Judge whether the window still sits on the hand-over tail
set averages [measure::period_averages $times $output $start $whole::chop_period 10]
puts "post_offset: chop-period means [join [lmap average $averages {format %.3f [expr {1e6 * $average / $whole::gain}]}]] uV"
measure::report settle_uv [expr {1e6 * [measure::tail_spread $averages 5] / $whole::gain}]

# Average the OTA input difference over the whole chop periods of the window
if {$gates} {
    set table [dict get $record table]
    set difference [lmap positive [measure::column $table v(xdut.gp)] negative [measure::column $table v(xdut.gn)] {
        expr {$positive - $negative}
    }]
    measure::report ota_input_mv [expr {1e3 * [measure::mean $times $difference $start $stop]}]
}

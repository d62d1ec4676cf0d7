# Read back the known input of the inject bench

source [file join [file dirname [info script]] whole.tcl]

set record [whole::load inject.dat]
set times [dict get $record times]
set output [dict get $record vout]
set period $whole::chop_period

# Average ten chop periods at rest and ten more 1 ms after the 20 uV step at 2.1 ms
set rest_start [expr {[dict get $record done] + 1e-3}]
if {$rest_start + 10 * $period > 2.1e-3} {
    error "post_inject: calibration finished too late for the rest window"
}
set rest [measure::mean $times $output $rest_start [expr {$rest_start + 10 * $period}]]
set injected [measure::mean $times $output 3.1e-3 [expr {3.1e-3 + 10 * $period}]]
set readback [expr {($injected - $rest) / $whole::gain}]
measure::report inject_readback_uv [expr {1e6 * $readback}]
measure::report inject_error_uv [expr {1e6 * ($readback - 20e-6)}]

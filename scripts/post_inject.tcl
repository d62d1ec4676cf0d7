# Read back the known input of the inject bench

source [file join [file dirname [info script]] whole.tcl]

# Average ten chop periods from 1 ms after done in each run
proc input_referred {file} {
    set record [whole::load $file]
    set start [expr {[dict get $record done] + 1e-3}]
    set stop [expr {$start + 10 * $whole::chop_period}]
    return [expr {[measure::mean [dict get $record times] [dict get $record vout] $start $stop] / $whole::gain}]
}

set readback [expr {[input_referred injected.dat] - [input_referred rest.dat]}]
measure::report inject_readback_uv [expr {1e6 * $readback}]
measure::report inject_error_uv [expr {1e6 * ($readback - 20e-6)}]

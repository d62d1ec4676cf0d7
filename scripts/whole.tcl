# Shared reading of the whole-amplifier benches

source [file join [file dirname [info script]] measure.tcl]

namespace eval whole {
    variable chop_period 25e-6
    variable clock_period 6.25e-6
    variable gain 101.0
}

# Load a bench record with its output and the done time
proc whole::load {file} {
    global env
    set table [measure::read_table [file join $env(SIGNOFF_DIR) $file]]
    set times [measure::column $table time]
    set supply [lindex [measure::column $table v(en_source)] end]
    set done [lindex [measure::crossings $times [measure::column $table v(done)] [expr {$supply / 2}] rise] 0]
    if {$done eq ""} {
        error "$file: calibration never finished"
    }
    return [dict create table $table times $times vout [measure::column $table vout] done $done]
}

# Count phase generator faults from two clock periods after done to the end of the record
proc whole::phase_errors {record} {
    variable clock_period
    set table [dict get $record table]
    set times [dict get $record times]
    set phases {}
    foreach phase {1 2 3 4} {
        lappend phases [measure::column $table v(xdut.xnpath.phi$phase)]
    }
    set level [expr {[lindex [measure::column $table v(en_source)] end] / 2}]
    set start [expr {[dict get $record done] + 2 * $clock_period}]
    return [measure::phase_errors $times $phases $level $clock_period $start [lindex $times end]]
}

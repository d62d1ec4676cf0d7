# Shared reading of the whole-amplifier benches

source [file join [file dirname [info script]] measure.tcl]

namespace eval whole {
    variable chop_period 25e-6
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

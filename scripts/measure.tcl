# Waveform measurements

package require Tcl 8.6

namespace eval measure {
    namespace export *
}

# Read a table written by ngspice wrdata
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $path has fewer than two data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "measure: $path has no header line starting with time"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    # Check every field as it is read
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $row has a field that is not a number: $field"
            }
            dict lappend columns $name $field
        }
    }

    # Time must rise
    set previous -Inf
    foreach t [dict get $columns time] {
        if {$t < $previous} {
            error "measure: $path has time going backwards at $t"
        }
        set previous $t
    }
    return $columns
}

# Return one column, or fail naming the missing one
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Interpolate a waveform at time t
proc measure::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t is outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Cut a waveform to [t0, t1], with interpolated end points
proc measure::window {times values t0 t1} {
    if {$t1 <= $t0} {
        error "measure: empty window $t0 to $t1"
    }
    set wt [list $t0]
    set wv [list [value_at $times $values $t0]]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            lappend wt $t
            lappend wv $v
        }
    }
    lappend wt $t1
    lappend wv [value_at $times $values $t1]
    return [list $wt $wv]
}

# Integrate by trapezoids
proc measure::integral {times values} {
    set sum 0.0
    set tp [lindex $times 0]
    set vp [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    return $sum
}

# Time average over [t0, t1]
proc measure::mean {times values t0 t1} {
    lassign [window $times $values $t0 $t1] wt wv
    return [expr {[integral $wt $wv] / ($t1 - $t0)}]
}

# Peak to peak over [t0, t1]
proc measure::peak_to_peak {times values t0 t1} {
    lassign [window $times $values $t0 $t1] wt wv
    set sorted [lsort -real $wv]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Amplitude and phase of one tone over whole periods from t0
proc measure::tone {times values frequency t0 periods} {
    set pi [expr {acos(-1)}]
    set t1 [expr {$t0 + $periods / double($frequency)}]
    lassign [window $times $values $t0 $t1] wt wv
    set cosine {}
    set sine {}
    foreach t $wt v $wv {
        set angle [expr {2.0 * $pi * $frequency * $t}]
        lappend cosine [expr {$v * cos($angle)}]
        lappend sine [expr {$v * sin($angle)}]
    }
    set span [expr {$t1 - $t0}]
    set in_phase [expr {2.0 * [integral $wt $cosine] / $span}]
    set quadrature [expr {2.0 * [integral $wt $sine] / $span}]
    set amplitude [expr {hypot($in_phase, $quadrature)}]
    set phase [expr {atan2($in_phase, $quadrature)}]
    return [list $amplitude $phase]
}

# Peak to peak left after removing one tone, over whole periods from t0
proc measure::residual_peak_to_peak {times values frequency t0 periods} {
    lassign [tone $times $values $frequency $t0 $periods] amplitude phase
    set pi [expr {acos(-1)}]
    set t1 [expr {$t0 + $periods / double($frequency)}]
    lassign [window $times $values $t0 $t1] wt wv
    set residual {}
    foreach t $wt v $wv {
        lappend residual [expr {$v - $amplitude * sin(2.0 * $pi * $frequency * $t + $phase)}]
    }
    set sorted [lsort -real $residual]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Gain in dB from input to output at one frequency; an inverted output fails
proc measure::gain_db {times input output frequency t0 periods} {
    lassign [tone $times $input $frequency $t0 $periods] input_amplitude input_phase
    lassign [tone $times $output $frequency $t0 $periods] output_amplitude output_phase
    if {$input_amplitude <= 0.0} {
        error "measure: no input tone at $frequency Hz"
    }
    set pi [expr {acos(-1)}]
    set shift [expr {$output_phase - $input_phase}]
    set shift [expr {atan2(sin($shift), cos($shift))}]
    if {abs($shift) > $pi / 2.0} {
        error "measure: output is inverted against the input (phase [format %.1f [expr {$shift * 180.0 / $pi}]] deg)"
    }
    return [expr {20.0 * log10($output_amplitude / $input_amplitude)}]
}

# Averages over consecutive periods from t0
proc measure::period_averages {times values t0 period count} {
    set averages {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$t0 + $index * $period}]
        lappend averages [mean $times $values $start [expr {$start + $period}]]
    }
    return $averages
}

# Largest minus smallest of the last count values
proc measure::tail_spread {values count} {
    if {$count < 2} {
        error "measure: a spread needs at least two values, not $count"
    }
    if {[llength $values] < $count} {
        error "measure: [llength $values] values, fewer than the $count asked for"
    }
    set tail [lrange $values end-[expr {$count - 1}] end]
    foreach value $tail {
        if {![string is double -strict $value]} {
            error "measure: not a number: $value"
        }
    }
    set sorted [lsort -real $tail]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Overshoot in percent of a step from initial to final
proc measure::overshoot_pct {samples initial final} {
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "measure: no step between $initial and $final"
    }
    set worst 0.0
    foreach value $samples {
        set excess [expr {($value - $final) / $step}]
        if {$excess > $worst} {
            set worst $excess
        }
    }
    return [expr {100.0 * $worst}]
}

# Times at which a waveform crosses a level (rise, fall or both)
proc measure::crossings {times values level {edge both}} {
    if {$edge ni {rise fall both}} {
        error "measure: unknown edge $edge"
    }
    set found {}
    set tp [lindex $times 0]
    set vp [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set rising [expr {$vp < $level && $v >= $level}]
        set falling [expr {$vp > $level && $v <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            lappend found [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set tp $t
        set vp $v
    }
    return $found
}

# Time from start until the waveform stays within tolerance of its last value
proc measure::settle_time {times values start tolerance} {
    set final [lindex $values end]
    set last $start
    foreach t $times v $values {
        if {$t >= $start && abs($v - $final) > $tolerance} {
            set last $t
        }
    }
    # A node still moving in the last tenth of the record has not settled
    set end [lindex $times end]
    if {$last > $start + 0.9 * ($end - $start)} {
        error "measure: never settled within $tolerance"
    }
    return [expr {$last - $start}]
}

# Largest of several settling times
proc measure::worst_settle_time {times waveforms start tolerance} {
    set worst 0.0
    foreach values $waveforms {
        set settle [settle_time $times $values $start $tolerance]
        if {$settle > $worst} {
            set worst $settle
        }
    }
    return $worst
}

# Count the faults of a four-phase generator over [t0, t1]: rising edges out of turn, edges
# spaced other than one clock period apart, and edges missing for the window's length
proc measure::phase_errors {times phases level period t0 t1} {
    if {[llength $phases] != 4} {
        error "measure: four phase waveforms expected, got [llength $phases]"
    }
    if {$t1 - $t0 < 4 * $period} {
        error "measure: window $t0 to $t1 is shorter than four clock periods"
    }

    # Gather the rising edges of every phase in time order
    set edges {}
    set phase 0
    foreach values $phases {
        foreach t [crossings $times $values $level rise] {
            if {$t >= $t0 && $t <= $t1} {
                lappend edges [list $t $phase]
            }
        }
        incr phase
    }
    set edges [lsort -real -index 0 $edges]

    # Count edges missing or extra for the window
    set fewest [expr {int(floor(($t1 - $t0) / $period))}]
    set count [llength $edges]
    set errors [expr {max(0, $fewest - $count) + max(0, $count - $fewest - 1)}]

    # Check the turn and spacing of each edge after the first
    lassign [lindex $edges 0] previous_time previous_phase
    foreach edge [lrange $edges 1 end] {
        lassign $edge t phase
        set spacing [expr {($t - $previous_time) / $period}]
        if {$phase != ($previous_phase + 1) % 4 || $spacing < 0.5 || $spacing > 1.5} {
            incr errors
        }
        set previous_time $t
        set previous_phase $phase
    }
    return $errors
}

# Print a figure as name = value
proc measure::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

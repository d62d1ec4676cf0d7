# Tests of the waveform measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

# Build sampled waveforms
proc sampled {start stop step script} {
    set times {}
    set values {}
    for {set index 0} {$start + $index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$start + $index * $step}]
        lappend times $t
        lappend values [apply [list t $script] $t]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set pi [expr {acos(-1)}]

test table-good {columns come back by name} -body {
    set table [measure::read_table [file join $cases table_good.dat]]
    list [measure::column $table v(b)] [llength [measure::column $table time]]
} -result {{2.0e+00 2.5e+00 3.0e+00} 3}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {measure: cannot read *}

test table-empty {an empty file fails} -body {
    measure::read_table [file join $cases table_empty.dat]
} -returnCodes error -match glob -result {*fewer than two data rows}

test table-garbled {a field that is not a number fails} -body {
    measure::read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*not a number: 1.5e+0x}

test table-ragged {a short row fails} -body {
    measure::read_table [file join $cases table_ragged.dat]
} -returnCodes error -match glob -result {*line 3 has 1 fields*}

test table-header {a table without a header fails} -body {
    measure::read_table [file join $cases table_no_header.dat]
} -returnCodes error -match glob -result {*no header line*}

test table-backwards {time going backwards fails} -body {
    measure::read_table [file join $cases table_backwards.dat]
} -returnCodes error -match glob -result {*time going backwards*}

test table-column {a missing column fails} -body {
    set table [measure::read_table [file join $cases table_good.dat]]
    measure::column $table v(out)
} -returnCodes error -match glob -result {measure: no column v(out)*}

test gain-forty {1 mV in and 100 mV out at 500 Hz give 40 dB} -body {
    lassign [sampled 0 6e-3 2e-6 {expr {1e-3 * sin(2 * acos(-1) * 500 * $t)}}] times input
    lassign [sampled 0 6e-3 2e-6 {expr {0.1 * sin(2 * acos(-1) * 500 * $t - 0.3) + 0.02}}] times output
    set gain [measure::gain_db $times $input $output 500 2e-3 2]
    near $gain 40.0 0.001
} -result 1

test gain-half {half the output reads 6 dB lower} -body {
    lassign [sampled 0 6e-3 2e-6 {expr {1e-3 * sin(2 * acos(-1) * 500 * $t)}}] times input
    lassign [sampled 0 6e-3 2e-6 {expr {0.05 * sin(2 * acos(-1) * 500 * $t)}}] times output
    set gain [measure::gain_db $times $input $output 500 2e-3 2]
    near $gain 33.979 0.001
} -result 1

test gain-uneven {uneven time steps give the same gain} -body {
    set times {}
    set input {}
    set output {}
    set t 0.0
    set index 0
    while {$t < 6.1e-3} {
        lappend times $t
        lappend input [expr {1e-3 * sin(2 * $pi * 500 * $t)}]
        lappend output [expr {0.1 * sin(2 * $pi * 500 * $t)}]
        set t [expr {$t + (($index % 3) + 1) * 1e-6}]
        incr index
    }
    near [measure::gain_db $times $input $output 500 2e-3 2] 40.0 0.001
} -result 1

test gain-inverted {an inverted output fails} -body {
    lassign [sampled 0 6e-3 2e-6 {expr {1e-3 * sin(2 * acos(-1) * 500 * $t)}}] times input
    lassign [sampled 0 6e-3 2e-6 {expr {-0.1 * sin(2 * acos(-1) * 500 * $t)}}] times output
    measure::gain_db $times $input $output 500 2e-3 2
} -returnCodes error -match glob -result {*inverted*}

test gain-no-input {no input tone fails} -body {
    lassign [sampled 0 6e-3 2e-6 {expr {0.0}}] times input
    lassign [sampled 0 6e-3 2e-6 {expr {0.1 * sin(2 * acos(-1) * 500 * $t)}}] times output
    measure::gain_db $times $input $output 500 2e-3 2
} -returnCodes error -match glob -result {*no input tone*}

test gain-short {a window past the waveform fails} -body {
    lassign [sampled 0 3e-3 2e-6 {expr {1e-3 * sin(2 * acos(-1) * 500 * $t)}}] times input
    measure::gain_db $times $input $input 500 2e-3 2
} -returnCodes error -match glob -result {*outside the waveform}

test mean-offset {the mean of 20 uV under a 40 kHz ripple is 20 uV} -body {
    lassign [sampled 0 1e-3 1e-7 {expr {20e-6 + 2e-3 * sin(2 * acos(-1) * 40e3 * $t)}}] times values
    near [measure::mean $times $values 0.5e-3 0.75e-3] 20e-6 1e-9
} -result 1

test mean-sign {a negative offset stays negative} -body {
    lassign [sampled 0 1e-3 1e-7 {expr {-20e-6 + 2e-3 * sin(2 * acos(-1) * 40e3 * $t)}}] times values
    near [measure::mean $times $values 0.5e-3 0.75e-3] -20e-6 1e-9
} -result 1

test ripple-pp {a 2.5 mV sine is 5 mV peak to peak} -body {
    lassign [sampled 0 1e-3 1e-7 {expr {0.6 + 2.5e-3 * sin(2 * acos(-1) * 40e3 * $t)}}] times values
    near [measure::peak_to_peak $times $values 0.5e-3 0.75e-3] 5e-3 1e-6
} -result 1

test ripple-under-signal {a 1 mV ripple under a 100 mV tone is 2 mV peak to peak} -body {
    lassign [sampled 0 4e-3 2e-7 {expr {0.1 * sin(2 * acos(-1) * 500 * $t + 0.3) + 1e-3 * sin(2 * acos(-1) * 40e3 * $t)}}] times values
    near [measure::residual_peak_to_peak $times $values 500 0 2] 2e-3 2e-5
} -result 1

test ripple-under-signal-spike {a lone 5 mV spike counts whatever its sign} -body {
    set result {}
    foreach sign {1 -1} {
        lassign [sampled 0 2e-3 1e-7 [list expr "0.1 * sin(2 * acos(-1) * 500 * \$t) + (abs(\$t - 1.2e-3) < 5e-8 ? $sign * 5e-3 : 0)"]] times values
        lappend result [near [measure::residual_peak_to_peak $times $values 500 0 1] 5e-3 1e-4]
    }
    set result
} -result {1 1}

# Second-order step with damping 0.6 overshoots by exp(-pi 0.6 / 0.8) = 9.48 %
proc step_response {t initial final} {
    set zeta 0.6
    set omega [expr {2 * acos(-1) * 3e3}]
    if {$t < 1e-3} {
        return $initial
    }
    set tau [expr {$t - 1e-3}]
    set damped [expr {$omega * sqrt(1 - $zeta * $zeta)}]
    set envelope [expr {exp(-$zeta * $omega * $tau)}]
    set shape [expr {1 - $envelope * (cos($damped * $tau) + $zeta / sqrt(1 - $zeta * $zeta) * sin($damped * $tau))}]
    return [expr {$initial + ($final - $initial) * $shape}]
}

test overshoot-up {a rising step overshoots 9.48 %} -body {
    lassign [sampled 0 3e-3 1e-7 {step_response $t 0.0 0.2}] times values
    set averages [measure::period_averages $times $values 1e-3 2.5e-6 800]
    near [measure::overshoot_pct $averages 0.0 0.2] 9.48 0.05
} -result 1

test overshoot-down {a falling step overshoots by the same share} -body {
    lassign [sampled 0 3e-3 1e-7 {step_response $t 0.2 0.0}] times values
    set averages [measure::period_averages $times $values 1e-3 2.5e-6 800]
    near [measure::overshoot_pct $averages 0.2 0.0] 9.48 0.05
} -result 1

test overshoot-order {the largest excess is found wherever it lies} -body {
    list [near [measure::overshoot_pct {0.5 1.2 1.05 1.0} 0.0 1.0] 20.0 1e-9] \
        [near [measure::overshoot_pct {0.5 1.05 1.2 1.0} 0.0 1.0] 20.0 1e-9]
} -result {1 1}

test overshoot-flat {no step fails} -body {
    measure::overshoot_pct {1.0 1.0} 1.0 1.0
} -returnCodes error -match glob -result {*no step*}

test period-averages {averages over periods remove a chopping ripple} -body {
    lassign [sampled 0 1e-4 1e-8 {expr {0.6 + ($t > 5e-5 ? 0.1 : 0.0) + 0.01 * sin(2 * acos(-1) * 40e3 * $t)}}] times values
    set averages [measure::period_averages $times $values 0 2.5e-5 4]
    list [near [lindex $averages 0] 0.6 1e-6] [near [lindex $averages 3] 0.7 1e-6]
} -result {1 1}

test spread-known {the last three of six values spread by 3} -body {
    measure::tail_spread {1.0 2.0 3.0 7.0 4.0 5.0} 3
} -result 3.0

test spread-order {the spread is the same whichever end holds the largest value} -body {
    list [measure::tail_spread {9.0 -1.0 0.5 2.5} 3] [measure::tail_spread {9.0 2.5 0.5 -1.0} 3]
} -result {3.5 3.5}

test spread-short {fewer values than asked for fails} -body {
    measure::tail_spread {1.0 2.0} 5
} -returnCodes error -match glob -result {*fewer than the 5 asked for}

test spread-garbled {a value that is not a number fails} -body {
    measure::tail_spread {1.0 2.0 x3 4.0} 3
} -returnCodes error -match glob -result {*not a number: x3}

test spread-one {a spread of one value fails} -body {
    measure::tail_spread {1.0 2.0} 1
} -returnCodes error -match glob -result {*at least two values*}

test crossings-edges {a rise and a fall are told apart} -body {
    lassign [sampled 0 4e-3 1e-6 {expr {$t < 2e-3 ? $t * 1000.0 : 4.0 - $t * 1000.0}}] times values
    set rise [measure::crossings $times $values 0.5 rise]
    set fall [measure::crossings $times $values 0.5 fall]
    list [near [lindex $rise 0] 0.5e-3 1e-9] [near [lindex $fall 0] 3.5e-3 1e-9] [llength [measure::crossings $times $values 0.5]]
} -result {1 1 2}

test crossings-bad-edge {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*unknown edge up}

test settle-exponential {an exponential settles at tau ln(amplitude / tolerance)} -body {
    lassign [sampled 0 1e-3 1e-7 {expr {0.6 * (1 - exp(-$t / 20e-6))}}] times values
    near [measure::settle_time $times $values 0 1e-3] [expr {20e-6 * log(0.6 / 1e-3)}] 2e-7
} -result 1

test settle-worst {the slowest node is picked in either order} -body {
    lassign [sampled 0 1e-3 1e-7 {expr {0.6 * (1 - exp(-$t / 20e-6))}}] times fast
    lassign [sampled 0 1e-3 1e-7 {expr {1.0 * (1 - exp(-$t / 50e-6))}}] times slow
    set expected [expr {50e-6 * log(1.0 / 1e-3)}]
    list [near [measure::worst_settle_time $times [list $fast $slow] 0 1e-3] $expected 2e-7] \
        [near [measure::worst_settle_time $times [list $slow $fast] 0 1e-3] $expected 2e-7]
} -result {1 1}

test settle-never {a node that is still moving fails} -body {
    lassign [sampled 0 1e-3 1e-7 {expr {$t * 1000.0}}] times values
    measure::settle_time $times $values 0 1e-3
} -returnCodes error -match glob -result {*never settled*}

# Four phase waveforms with one pulse in each clock period, the phase of period n given by turn
proc four_phase {period count turn} {
    set times {}
    set waveforms {{} {} {} {}}
    set step [expr {$period / 20.0}]
    for {set index 0} {$index <= 20 * $count} {incr index} {
        set t [expr {$index * $step}]
        set n [expr {$index / 20}]
        set fraction [expr {($index % 20) / 20.0}]
        set active [apply [list n $turn] $n]
        lappend times $t
        for {set phase 0} {$phase < 4} {incr phase} {
            set high [expr {$phase == $active && $fraction >= 0.1 && $fraction < 0.9}]
            lset waveforms $phase [concat [lindex $waveforms $phase] [expr {$high ? 1.8 : 0.0}]]
        }
    }
    return [list $times $waveforms]
}

set clock 6.25e-6

test phase-clean {phases in turn give no fault} -body {
    lassign [four_phase $clock 40 {expr {$n % 4}}] times phases
    measure::phase_errors $times $phases 0.9 $clock [expr {2 * $clock}] [expr {38 * $clock}]
} -result 0

test phase-skip {a skipped phase is one fault} -body {
    lassign [four_phase $clock 40 {expr {$n < 10 ? $n % 4 : ($n + 1) % 4}}] times phases
    measure::phase_errors $times $phases 0.9 $clock [expr {2 * $clock}] [expr {38 * $clock}]
} -result 1

test phase-missing {a missing pulse is a spacing fault and a missing edge} -body {
    lassign [four_phase $clock 40 {expr {$n == 12 ? -1 : $n % 4}}] times phases
    measure::phase_errors $times $phases 0.9 $clock [expr {2 * $clock}] [expr {38 * $clock}]
} -result 2

test phase-half-rate {a generator at half the clock rate fails every edge} -body {
    lassign [four_phase $clock 40 {expr {$n % 2 ? -1 : ($n / 2) % 4}}] times phases
    expr {[measure::phase_errors $times $phases 0.9 $clock [expr {2 * $clock}] [expr {38 * $clock}]] >= 18}
} -result 1

test phase-stopped {a stopped generator counts every edge as missing} -body {
    lassign [four_phase $clock 40 {expr {-1}}] times phases
    measure::phase_errors $times $phases 0.9 $clock [expr {2 * $clock}] [expr {38 * $clock}]
} -result 36

test phase-three {three waveforms fail} -body {
    lassign [four_phase $clock 40 {expr {$n % 4}}] times phases
    measure::phase_errors $times [lrange $phases 0 2] 0.9 $clock 0 [expr {38 * $clock}]
} -returnCodes error -match glob -result {*four phase waveforms expected, got 3}

test phase-short {a window under four clock periods fails} -body {
    lassign [four_phase $clock 40 {expr {$n % 4}}] times phases
    measure::phase_errors $times $phases 0.9 $clock 0 [expr {3 * $clock}]
} -returnCodes error -match glob -result {*shorter than four clock periods}

cleanupTests

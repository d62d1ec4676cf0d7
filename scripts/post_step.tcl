# Overshoot of the step bench on chop-period averages

source [file join [file dirname [info script]] whole.tcl]

set record [whole::load step.dat]
set times [dict get $record times]
set output [dict get $record vout]
set period $whole::chop_period
set step_time 2e-3
if {[dict get $record done] + 1e-3 > $step_time} {
    error "post_step: calibration finished too late for the step at 2 ms"
}

# Average per chop period before and after the step
set initial [measure::mean $times $output [expr {$step_time - 10 * $period}] $step_time]
set after [measure::period_averages $times $output $step_time $period 40]
set final [measure::mean $times $output [expr {$step_time + 30 * $period}] [expr {$step_time + 40 * $period}]]
measure::report overshoot_pct [measure::overshoot_pct $after $initial $final]
measure::report step_gain [expr {($final - $initial) / 2e-3}]

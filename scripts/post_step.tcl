# Overshoot and settled gain of the step bench

source [file join [file dirname [info script]] whole.tcl]

set record [whole::load step.dat]
set times [dict get $record times]
set output [dict get $record vout]
set period $whole::chop_period
set step_time 0.9e-3
set step_input 2e-3
# Step 0.35 ms after done at the latest, where the hand-over ring is a few microvolts at the input,
# well below a tenth of a percent of the step
if {[dict get $record done] + 0.35e-3 > $step_time} {
    error "post_step: calibration finished too late for the step at 0.9 ms"
}
if {[lindex $times end] < $step_time + 40 * $period} {
    error "post_step: the record ends before 40 chop periods after the step"
}

# Average per chop period before and after the step
set initial [measure::mean $times $output [expr {$step_time - 4 * $period}] $step_time]
set after [measure::period_averages $times $output $step_time $period 40]
set final [measure::mean $times $output [expr {$step_time + 30 * $period}] [expr {$step_time + 40 * $period}]]
puts "post_step: output [format %.4g $initial] V before and [format %.4g $final] V after the step"

# Report the gain as well, since an output stuck at a rail shows no overshoot
measure::report overshoot_pct [measure::overshoot_pct $after $initial $final]
measure::report step_gain [expr {($final - $initial) / $step_input}]
measure::report phase_errors [whole::phase_errors $record]

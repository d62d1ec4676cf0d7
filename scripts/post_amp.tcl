# Gain, calibration time and supply current of the amp bench

source [file join [file dirname [info script]] whole.tcl]

set record [whole::load amp.dat]
set table [dict get $record table]
set times [dict get $record times]
set done [dict get $record done]
set supply [lindex [measure::column $table v(en_source)] end]
set enable [lindex [measure::crossings $times [measure::column $table v(en_source)] [expr {$supply / 2}] rise] 0]
measure::report cal_time_ms [expr {($done - $enable) * 1e3}]
measure::report phase_errors [whole::phase_errors $record]

# Measure one signal period from 0.5 ms after done, at the pins and from the source. Two periods
# read the same gain within 0.0006 dB and the same supply within 0.001 uA at the three corners.
set start [expr {$done + 0.5e-3}]
set stop [expr {$start + 1 / 500.0}]
set output [dict get $record vout]
measure::report gain_db [measure::gain_db $times [measure::column $table vin] $output 500 $start 1]
measure::report gain_source_db [measure::gain_db $times [measure::column $table vsrc] $output 500 $start 1]
measure::report supply_ua [expr {1e6 * [measure::mean $times [measure::column $table isup] $start $stop]}]

# Measure the ripple that rides on the signal, and its chopper and phase tones
measure::report ripple_signal_mvpp [expr {1e3 * [measure::residual_peak_to_peak $times $output 500 $start 1]}]
measure::report tone_40k_mv [expr {1e3 * [lindex [measure::tone $times $output 40e3 $start 80] 0]}]
measure::report tone_160k_mv [expr {1e3 * [lindex [measure::tone $times $output 160e3 $start 320] 0]}]

# Settling and final values of the bias and common-mode nodes after the supply ramp

source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.dat]]
set times [measure::column $table time]

# Average each node over clock periods, since the comparator kicks node a every period
set clock_period 6.25e-6
set count [expr {int([lindex $times end] / $clock_period)}]
if {$count < 20} {
    error "post_startup: the record holds only $count clock periods"
}
set starts {}
for {set index 0} {$index < $count} {incr index} {
    lappend starts [expr {$index * $clock_period}]
}
set waveforms {}
foreach name {v(xdut.vcm) v(xdut.vrep) v(xdut.vocm) ota_cm out_cm} {
    lappend waveforms [measure::period_averages $times [measure::column $table $name] 0 $clock_period $count]
}
measure::report settle_us [expr {1e6 * [measure::worst_settle_time $starts $waveforms 0 1e-3]}]

# Take final values over the last ten clock periods
set final_start [expr {($count - 10) * $clock_period}]
set final_end [expr {$count * $clock_period}]
set final [dict create]
foreach name {v(xdut.vcm) v(xdut.vrep) v(xdut.vocm) ota_cm out_cm v(xdut.gp) v(xdut.gn)} {
    dict set final $name [measure::mean $times [measure::column $table $name] $final_start $final_end]
}
set vcm [dict get $final v(xdut.vcm)]
puts [format "post_startup: vcm %.4f V, vrep %.4f V, vocm %.4f V" $vcm [dict get $final v(xdut.vrep)] [dict get $final v(xdut.vocm)]]

# Compare each common mode with its reference
measure::report vcm_v $vcm
measure::report ota_cm_error_mv [expr {1e3 * ([dict get $final ota_cm] - [dict get $final v(xdut.vrep)])}]
measure::report out_cm_error_mv [expr {1e3 * ([dict get $final out_cm] - [dict get $final v(xdut.vocm)])}]

# Keep the larger input error of gp and gn, with its sign
set gate_error 0.0
foreach name {v(xdut.gp) v(xdut.gn)} {
    set offset [expr {[dict get $final $name] - $vcm}]
    if {abs($offset) > abs($gate_error)} {
        set gate_error $offset
    }
}
measure::report gate_error_mv [expr {1e3 * $gate_error}]

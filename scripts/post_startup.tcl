# Settling of the bias and common-mode nodes after the supply ramp

source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.dat]]
set times [measure::column $table time]

# Average each node over clock periods, since the comparator kicks node a every period
set clock_period 6.25e-6
set count [expr {int([lindex $times end] / $clock_period)}]
set starts {}
for {set index 0} {$index < $count} {incr index} {
    lappend starts [expr {$index * $clock_period}]
}
set waveforms {}
foreach name {v(xdut.vcm) v(xdut.vrep) v(xdut.vocm) ota_cm out_cm} {
    lappend waveforms [measure::period_averages $times [measure::column $table $name] 0 $clock_period $count]
}
measure::report settle_us [expr {1e6 * [measure::worst_settle_time $starts $waveforms 0 1e-3]}]

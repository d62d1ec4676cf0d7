# Settling of the bias and common-mode nodes after the supply ramp

source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.dat]]
set times [measure::column $table time]
set waveforms {}
foreach name {v(xdut.vcm) v(xdut.vrep) v(xdut.vocm) ota_cm out_cm} {
    lappend waveforms [measure::column $table $name]
}
measure::report settle_us [expr {1e6 * [measure::worst_settle_time $times $waveforms 0 1e-3]}]

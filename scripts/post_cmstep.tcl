# Gain before and after the electrode common-mode steps

source [file join [file dirname [info script]] whole.tcl]

set record [whole::load cmstep.dat]
set table [dict get $record table]
set times [dict get $record times]
set output [dict get $record vout]
set input [measure::column $table vin]
set down 1.82e-3
set up 4.32e-3
if {[dict get $record done] + 0.9e-3 > $down} {
    error "post_cmstep: calibration finished too late for the step at 1.81 ms"
}

# Measure one signal period from 0.49 ms after each step
measure::report gain_low_db [measure::gain_db $times $input $output 500 [expr {$down + 0.49e-3}] 1]
measure::report gain_back_db [measure::gain_db $times $input $output 500 [expr {$up + 0.49e-3}] 1]

# Find the lowest value of a column from the first step to the end
proc lowest {column} {
    global times table down
    set window [measure::window $times [measure::column $table $column] $down [lindex $times end]]
    return [tcl::mathfunc::min {*}[lindex $window 1]]
}

# Report the lowest OTA input common mode
measure::report gate_cm_min_v [lowest gate_cm]

# Report the lowest drain voltage of the OTA's tail source after the first step, which must stay
# above its saturation voltage (about 0.145 V at ff_1v98_70c)
measure::report tail_vds_min_v [lowest v(xdut.xota.tail)]

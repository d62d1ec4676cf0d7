# Tests of the bench post scripts on made-up records

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
set cases [file join $here cases]

# Write a record in the wrdata layout
proc write_record {directory file names step stop script} {
    set channel [open [file join $directory $file] w]
    puts $channel " [join $names {  }]"
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        puts $channel " [join [apply [list t $script] $t] {  }]"
    }
    close $channel
}

# Run a post script in a bench folder and return its figures
proc run_post {script directory args} {
    global env scripts
    set env(SIGNOFF_DIR) $directory
    set output [exec [info nameofexecutable] [file join $scripts $script] {*}$args 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Levels of an ideal four-phase generator at time t, one phase in each 6.25 us clock period
proc phase_levels {t} {
    set clock 6.25e-6
    set active [expr {int($t / $clock) % 4}]
    set fraction [expr {$t / $clock - floor($t / $clock)}]
    set levels {}
    foreach phase {0 1 2 3} {
        lappend levels [expr {$phase == $active && $fraction >= 0.1 && $fraction < 0.9 ? 1.8 : 0.0}]
    }
    return $levels
}
set phase_names {v(xdut.xnpath.phi1) v(xdut.xnpath.phi2) v(xdut.xnpath.phi3) v(xdut.xnpath.phi4)}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fresh_directory {} {
    set directory [file join [temporaryDirectory] post[clock clicks]]
    file mkdir $directory
    return $directory
}

# Amplifier record: enable at 10 us, done at 810 us, 100 mV out for 1 mV in
proc amp_record {t} {
    set pi [expr {acos(-1)}]
    set source [expr {1e-3 * sin(2 * $pi * 500 * $t)}]
    set pins [expr {0.5e-3 * sin(2 * $pi * 500 * $t)}]
    set output [expr {0.1 * sin(2 * $pi * 500 * $t) + 0.004 * sin(2 * $pi * 40e3 * $t)}]
    set done [expr {$t > 810e-6 ? 1.8 : 0.0}]
    set enable [expr {$t > 10e-6 ? 1.8 : 0.0}]
    return [list $t $source $pins $output $done $enable 30e-6 {*}[phase_levels $t]]
}

test amp-figures {gain at the pins and from the source, calibration time and supply of a known record} -body {
    set directory [fresh_directory]
    write_record $directory amp.dat [list time vsrc vin vout v(done) v(en_source) isup {*}$phase_names] 1e-6 5.9e-3 {amp_record $t}
    set figures [run_post post_amp.tcl $directory]
    list [near [dict get $figures gain_db] 46.021 0.01] [near [dict get $figures gain_source_db] 40.0 0.01] \
        [near [dict get $figures cal_time_ms] 0.8 0.002] [near [dict get $figures supply_ua] 30.0 0.01] \
        [near [dict get $figures tone_40k_mv] 4.0 0.01] [near [dict get $figures tone_160k_mv] 0.0 0.01] \
        [near [dict get $figures ripple_signal_mvpp] 8.0 0.05] [dict get $figures phase_errors]
} -result {1 1 1 1 1 1 1 0}

test amp-never-done {a record where done never rises fails} -body {
    set directory [fresh_directory]
    write_record $directory amp.dat [list time vsrc vin vout v(done) v(en_source) isup {*}$phase_names] 1e-6 2e-3 {list $t 0 0 0 0 1.8 0 0 0 0 0}
    run_post post_amp.tcl $directory
} -returnCodes error -match glob -result {*calibration never finished*}

test amp-missing {a missing record fails} -body {
    run_post post_amp.tcl [fresh_directory]
} -returnCodes error -match glob -result {*cannot read*}

test offset-known {2.02 mV at the output over ripple reads as 20 uV} -body {
    set directory [fresh_directory]
    write_record $directory offset.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-7 2.1e-3 \
        {list $t [expr {2.02e-3 + 1e-3 * sin(2 * acos(-1) * 40e3 * $t)}] [expr {$t > 810e-6 ? 1.8 : 0}] 1.8 {*}[phase_levels $t]}
    set figures [run_post post_offset.tcl $directory]
    list [near [dict get $figures amp_offset_uv] 20.0 0.01] [near [dict get $figures ripple_mvpp] 2.0 0.001] \
        [dict get $figures phase_errors]
} -result {1 1 0}

test offset-stopped-phases {a phase generator that stops after done is counted} -body {
    set directory [fresh_directory]
    write_record $directory offset.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-7 2.1e-3 \
        {list $t 2.02e-3 [expr {$t > 810e-6 ? 1.8 : 0}] 1.8 {*}[expr {$t < 1.5e-3 ? [phase_levels $t] : {0 0 0 0}}]}
    expr {[dict get [run_post post_offset.tcl $directory] phase_errors] >= 95}
} -result 1

test offset-sign {a negative output offset stays negative} -body {
    set directory [fresh_directory]
    write_record $directory offset.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-7 2.1e-3 \
        {list $t [expr {-2.02e-3 + 1e-3 * sin(2 * acos(-1) * 40e3 * $t)}] [expr {$t > 810e-6 ? 1.8 : 0}] 1.8 {*}[phase_levels $t]}
    near [dict get [run_post post_offset.tcl $directory] amp_offset_uv] -20.0 0.01
} -result 1

test offset-garbled {a garbled record fails} -body {
    set directory [fresh_directory]
    file copy [file join $cases table_garbled.dat] [file join $directory offset.dat]
    run_post post_offset.tcl $directory
} -returnCodes error -match glob -result {*not a number*}

# Offset record: done at 810 us, output drifting by slope from done, and a gate difference when one is given
proc drift_record {t slope {gates ""}} {
    set pi [expr {acos(-1)}]
    set ripple [expr {1e-3 * sin(2 * $pi * 40e3 * $t)}]
    set output [expr {2.02e-3 + $ripple + ($t > 810e-6 ? $slope * ($t - 810e-6) : 0.0)}]
    set done [expr {$t > 810e-6 ? 1.8 : 0}]
    if {$gates eq ""} {
        return [list $t $output $done 1.8 {*}[phase_levels $t]]
    }
    set gp [expr {1.0 + $gates / 2 + 5e-3 * sin(2 * $pi * 40e3 * $t)}]
    set gn [expr {1.0 - $gates / 2}]
    return [list $t $output $done 1.8 $gp $gn {*}[phase_levels $t]]
}

test offset-settle {a drift of 2.02 V/s spreads the last five chop-period means by 2 uV, rising or falling} -body {
    set results {}
    foreach slope {2.02 -2.02} {
        set directory [fresh_directory]
        write_record $directory offset.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-7 2.1e-3 "drift_record \$t $slope"
        lappend results [near [dict get [run_post post_offset.tcl $directory] settle_uv] 2.0 0.01]
    }
    set results
} -result {1 1}

test offset-settle-early {a step in the second chop period of the window leaves the last five flat} -body {
    set directory [fresh_directory]
    write_record $directory offset.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-7 2.1e-3 \
        {list $t [expr {$t > 1.335e-3 ? 3e-3 : 1e-3}] [expr {$t > 810e-6 ? 1.8 : 0}] 1.8 {*}[phase_levels $t]}
    near [dict get [run_post post_offset.tcl $directory] settle_uv] 0.0 1e-6
} -result 1

test offset-gates {a gate difference of -11.8 mV under a chopped ripple reads -11.8 mV, and +0.3 mV reads +0.3 mV} -body {
    set results {}
    foreach gates {-11.8e-3 0.3e-3} {
        set directory [fresh_directory]
        write_record $directory offset.dat [list time vout v(done) v(en_source) v(xdut.gp) v(xdut.gn) {*}$phase_names] 1e-7 2.1e-3 \
            "drift_record \$t 0 $gates"
        lappend results [near [dict get [run_post post_offset.tcl $directory --gates] ota_input_mv] [expr {1e3 * $gates}] 1e-4]
    }
    set results
} -result {1 1}

test offset-gates-missing {a record without the gate columns fails when the gates are asked for} -body {
    set directory [fresh_directory]
    write_record $directory offset.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-7 2.1e-3 {drift_record $t 0}
    run_post post_offset.tcl $directory --gates
} -returnCodes error -match glob -result {*no column v(xdut.gp)*}

test offset-gates-only-asked {the offset bench prints no gate figure} -body {
    set directory [fresh_directory]
    write_record $directory offset.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-7 2.1e-3 {drift_record $t 0}
    dict exists [run_post post_offset.tcl $directory] ota_input_mv
} -result 0

proc startup_record {t fast slow} {
    set slow_node [expr {1.0 * (1 - exp(-$t / $slow))}]
    set fast_node [expr {1.0 * (1 - exp(-$t / $fast))}]
    return [list $t $slow_node 0.6 0.6 $fast_node 0.6 $slow_node $slow_node]
}

test startup-worst {the slowest node sets the settling time in either order} -body {
    set results {}
    foreach {first second} {10e-6 30e-6 30e-6 10e-6} {
        set directory [fresh_directory]
        write_record $directory startup.dat {time v(xdut.vcm) v(xdut.vrep) v(xdut.vocm) ota_cm out_cm v(xdut.gp) v(xdut.gn)} 1e-7 300e-6 \
            "startup_record \$t $first $second"
        lappend results [dict get [run_post post_startup.tcl $directory] settle_us]
    }
    lassign $results one two
    list [expr {$one == $two}] [expr {$one > 195 && $one < 210}]
} -result {1 1}

test startup-missing {a missing record fails} -body {
    run_post post_startup.tcl [fresh_directory]
} -returnCodes error -match glob -result {*cannot read*}

# Common-mode step record: done at 810 us, output 10 % low while the electrodes sit at 0.3 V
proc cmstep_record {t} {
    set pi [expr {acos(-1)}]
    set low [expr {$t > 1.82e-3 && $t < 4.32e-3}]
    set scale [expr {$low ? 0.09 : 0.1}]
    set pins [expr {0.5e-3 * sin(2 * $pi * 500 * $t)}]
    set output [expr {$scale * sin(2 * $pi * 500 * $t)}]
    set gate [expr {$low ? 0.72 : 1.0}]
    set tail [expr {$low ? 0.12 : 0.25}]
    set done [expr {$t > 810e-6 ? 1.8 : 0.0}]
    return [list $t $pins $output $gate $tail $done 1.8]
}

test cmstep-figures {gain at 0.3 V and after the return, and the lowest gate common mode} -body {
    set directory [fresh_directory]
    write_record $directory cmstep.dat {time vin vout gate_cm v(xdut.xota.tail) v(done) v(en_source)} 1e-6 6.82e-3 {cmstep_record $t}
    set figures [run_post post_cmstep.tcl $directory]
    list [near [dict get $figures gain_low_db] 45.105 0.01] [near [dict get $figures gain_back_db] 46.021 0.01] \
        [near [dict get $figures gate_cm_min_v] 0.72 1e-6] [near [dict get $figures tail_vds_min_v] 0.12 1e-6]
} -result {1 1 1 1}

test cmstep-late {a calibration that ends after the step fails} -body {
    set directory [fresh_directory]
    write_record $directory cmstep.dat {time vin vout gate_cm v(xdut.xota.tail) v(done) v(en_source)} 1e-5 6.82e-3 \
        {list $t 0 0 1.0 0.25 [expr {$t > 1.5e-3 ? 1.8 : 0.0}] 1.8}
    run_post post_cmstep.tcl $directory
} -returnCodes error -match glob -result {*too late*}

test cmstep-missing {a missing record fails} -body {
    run_post post_cmstep.tcl [fresh_directory]
} -returnCodes error -match glob -result {*cannot read*}

# Remove the records
file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] post*]
cleanupTests

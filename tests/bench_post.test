# Tests of the step, inject, noise and start-up post scripts

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
set cases [file join $here cases]
source [file join $scripts whole.tcl]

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

# Write a text file
proc write_text {directory file text} {
    set channel [open [file join $directory $file] w]
    puts -nonewline $channel $text
    close $channel
}

# Run a post script in a bench folder and return its output
proc run_script {script directory} {
    global env scripts
    set env(SIGNOFF_DIR) $directory
    return [exec [info nameofexecutable] [file join $scripts $script] 2>@1]
}

# Run a post script and return its figures
proc run_post {script directory} {
    set figures [dict create]
    foreach line [split [run_script $script $directory] \n] {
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
    set directory [file join [temporaryDirectory] bench_post[clock clicks]]
    file mkdir $directory
    return $directory
}

# Step record: done at 510 us, the output moves by step at 0.9 ms, and two chop periods
# after it stand above the final value by first and second (fractions of the step)
proc step_record {t step first second} {
    set period 25e-6
    set pi [expr {acos(-1)}]
    set output [expr {0.01 + 2e-3 * sin(2 * $pi * 40e3 * $t)}]
    if {$t > 0.9e-3 + 1e-9} {
        set slot [expr {int(($t - 0.9e-3) / $period + 1e-9)}]
        set output [expr {$output + $step}]
        if {$slot == 2} {
            set output [expr {$output + $first * $step}]
        } elseif {$slot == 7} {
            set output [expr {$output + $second * $step}]
        }
    }
    set done [expr {$t > 510e-6 ? 1.8 : 0.0}]
    return [list $t $output $done 1.8 {*}[phase_levels $t]]
}

test step-known {10 % overshoot and a gain of 100 in either order of the peaks} -body {
    set results {}
    foreach {first second} {0.10 0.05 0.05 0.10} {
        set directory [fresh_directory]
        write_record $directory step.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-6 2.25e-3 \
            "step_record \$t 0.2 $first $second"
        set figures [run_post post_step.tcl $directory]
        lappend results [near [dict get $figures overshoot_pct] 10.0 0.3] [near [dict get $figures step_gain] 100.0 0.5] \
            [dict get $figures phase_errors]
    }
    set results
} -result {1 1 0 1 1 0}

test step-sign {a falling output gives a negative gain and keeps its overshoot} -body {
    set directory [fresh_directory]
    write_record $directory step.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-6 2.25e-3 {step_record $t -0.2 0.10 0.0}
    set figures [run_post post_step.tcl $directory]
    list [near [dict get $figures overshoot_pct] 10.0 0.3] [near [dict get $figures step_gain] -100.0 0.5]
} -result {1 1}

test step-rail {an output that slews to a rail shows no overshoot and a gain far from 100} -body {
    set directory [fresh_directory]
    write_record $directory step.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-6 2.25e-3 {step_record $t 0.89 0.0 0.0}
    set figures [run_post post_step.tcl $directory]
    list [near [dict get $figures overshoot_pct] 0.0 1e-6] [near [dict get $figures step_gain] 445.0 2.0]
} -result {1 1}

test step-short {a record that ends before the settled window fails} -body {
    set directory [fresh_directory]
    write_record $directory step.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-6 1.8e-3 {step_record $t 0.2 0.1 0.0}
    run_post post_step.tcl $directory
} -returnCodes error -match glob -result {*ends before*}

test step-late {a calibration that ends less than 0.35 ms before the step fails} -body {
    set directory [fresh_directory]
    write_record $directory step.dat [list time vout v(done) v(en_source) {*}$phase_names] 1e-6 2.25e-3 \
        {lreplace [step_record $t 0.2 0.1 0.0] 2 2 [expr {$t > 600e-6 ? 1.8 : 0.0}]}
    run_post post_step.tcl $directory
} -returnCodes error -match glob -result {*too late*}

test step-missing {a missing record fails} -body {
    run_post post_step.tcl [fresh_directory]
} -returnCodes error -match glob -result {*cannot read*}

# Inject record: done at done_time, 1 mV output offset, input step of input at 2.1 ms
proc inject_record {t input done_time} {
    set pi [expr {acos(-1)}]
    set output [expr {1e-3 + 1e-3 * sin(2 * $pi * 40e3 * $t)}]
    if {$t >= 2.1e-3} {
        set output [expr {$output + $input * $whole::gain}]
    }
    set done [expr {$t > $done_time ? 1.8 : 0.0}]
    return [list $t $output $done 1.8]
}

test inject-known {20 uV in reads back as 20 uV with no error} -body {
    set directory [fresh_directory]
    write_record $directory inject.dat {time vout v(done) v(en_source)} 1e-6 3.4e-3 {inject_record $t 20e-6 810e-6}
    set figures [run_post post_inject.tcl $directory]
    list [near [dict get $figures inject_readback_uv] 20.0 0.01] [near [dict get $figures inject_error_uv] 0.0 0.01]
} -result {1 1}

test inject-sign {a negative input reads back negative} -body {
    set directory [fresh_directory]
    write_record $directory inject.dat {time vout v(done) v(en_source)} 1e-6 3.4e-3 {inject_record $t -20e-6 810e-6}
    set figures [run_post post_inject.tcl $directory]
    list [near [dict get $figures inject_readback_uv] -20.0 0.01] [near [dict get $figures inject_error_uv] -40.0 0.01]
} -result {1 1}

test inject-late {calibration that ends too late for the rest window fails} -body {
    set directory [fresh_directory]
    write_record $directory inject.dat {time vout v(done) v(en_source)} 1e-6 3.4e-3 {inject_record $t 20e-6 1.2e-3}
    run_post post_inject.tcl $directory
} -returnCodes error -match glob -result {*too late*}

test inject-garbled {a garbled record fails} -body {
    set directory [fresh_directory]
    file copy [file join $cases table_garbled.dat] [file join $directory inject.dat]
    run_post post_inject.tcl $directory
} -returnCodes error -match glob -result {*not a number*}

# Noise listing with two devices in V/rtHz, their parts, and the total
proc noise_listing {first second spectrum} {
    set lines [list "frequency = 4.0000000000e+04" "inoise_spectrum = 5.0000000000e-09"]
    lappend lines "onoise.m.xdut.xota.xmi1.msky130_fd_pr__nfet_01v8 = $first"
    lappend lines "onoise.m.xdut.xota.xmi1.msky130_fd_pr__nfet_01v8.id = 2.9e-07"
    lappend lines "onoise.m.xdut.xota.xmi1.msky130_fd_pr__nfet_01v8.1overf = 1.0e-07"
    lappend lines "onoise_r.xdut.xnpath.xrp1.rbody = $second"
    lappend lines "onoise_r.xdut.xnpath.xrp1.rbody_thermal = $second"
    lappend lines "onoise_spectrum = $spectrum"
    return "[join $lines \n]\n"
}

# Return the share of each listed contributor
proc noise_shares {output} {
    set shares [dict create]
    foreach line [split $output \n] {
        if {[regexp {^noise contributor (\S+): (\S+) %} $line -> device share]} {
            dict set shares $device $share
        }
    }
    return $shares
}

test noise-squared {3e-7 and 4e-7 V/rtHz out of 5e-7 are 36 and 64 % of the power in either order} -body {
    set results {}
    foreach {first second} {3e-07 4e-07 4e-07 3e-07} {
        set directory [fresh_directory]
        write_text $directory noise_contributors.txt [noise_listing $first $second 5e-07]
        set shares [noise_shares [run_script post_noise.tcl $directory]]
        lappend results [dict get $shares m.xdut.xota.xmi1.msky130_fd_pr__nfet_01v8] [dict get $shares r.xdut.xnpath.xrp1.rbody]
    }
    set results
} -result {36.0 64.0 64.0 36.0}

test noise-order {the larger contributor is listed first} -body {
    set directory [fresh_directory]
    write_text $directory noise_contributors.txt [noise_listing 3e-07 4e-07 5e-07]
    lindex [dict keys [noise_shares [run_script post_noise.tcl $directory]]] 0
} -result r.xdut.xnpath.xrp1.rbody

test noise-sum {devices that do not add up to onoise_spectrum fail} -body {
    set directory [fresh_directory]
    write_text $directory noise_contributors.txt [noise_listing 3e-07 4e-07 7e-07]
    run_script post_noise.tcl $directory
} -returnCodes error -match glob -result {*add up*}

test noise-garbled {an unreadable value fails} -body {
    set directory [fresh_directory]
    write_text $directory noise_contributors.txt [noise_listing 3e-07 abc 5e-07]
    run_script post_noise.tcl $directory
} -returnCodes error -match glob -result {*unreadable*}

test noise-no-total {a listing without onoise_spectrum fails} -body {
    set directory [fresh_directory]
    write_text $directory noise_contributors.txt "onoise.m.xdut.xota.xmi1.msky130_fd_pr__nfet_01v8 = 3e-07\n"
    run_script post_noise.tcl $directory
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test noise-missing {a missing listing fails} -body {
    run_script post_noise.tcl [fresh_directory]
} -returnCodes error -match glob -result {*cannot read*}

# Start-up record with settled nodes, a 160 kHz kick on node a and given final values
proc startup_final {t ota out gp gn} {
    set pi [expr {acos(-1)}]
    set kick [expr {0.05 * sin(2 * $pi * 160e3 * $t)}]
    return [list $t 1.0 0.6 0.6 [expr {$ota + $kick}] $out $gp $gn]
}

set startup_columns {time v(xdut.vcm) v(xdut.vrep) v(xdut.vocm) ota_cm out_cm v(xdut.gp) v(xdut.gn)}

test startup-final {final values against their references, with the larger gate error in either order} -body {
    set results {}
    foreach {gp gn} {1.002 0.997 0.997 1.002} {
        set directory [fresh_directory]
        write_record $directory startup.dat $startup_columns 1e-7 300e-6 "startup_final \$t 0.61 0.585 $gp $gn"
        set figures [run_post post_startup.tcl $directory]
        lappend results [near [dict get $figures vcm_v] 1.0 1e-6] [near [dict get $figures ota_cm_error_mv] 10.0 0.05] \
            [near [dict get $figures out_cm_error_mv] -15.0 0.01] [near [dict get $figures gate_error_mv] -3.0 0.01]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test startup-stuck {a node stuck at ground settles at once but reads far off its reference} -body {
    set directory [fresh_directory]
    write_record $directory startup.dat $startup_columns 1e-7 300e-6 {startup_final $t 0.0 0.6 1.0 1.0}
    set figures [run_post post_startup.tcl $directory]
    list [dict get $figures settle_us] [near [dict get $figures ota_cm_error_mv] -600.0 0.05]
} -result {0 1}

test startup-no-gates {a record without the gate columns fails} -body {
    set directory [fresh_directory]
    write_record $directory startup.dat {time v(xdut.vcm) v(xdut.vrep) v(xdut.vocm) ota_cm out_cm} 1e-7 300e-6 \
        {list $t 1.0 0.6 0.6 0.6 0.6}
    run_post post_startup.tcl $directory
} -returnCodes error -match glob -result {*no column v(xdut.gp)*}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] bench_post*]
cleanupTests

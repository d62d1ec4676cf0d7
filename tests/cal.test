# Tests of the cal bench post script on made-up records

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts post_cal.tcl]

# Write a cal record in the wrdata layout, enable at 200 us and done at 700 us
proc write_cal {directory pretrim residual code insert {done_level 1.8}} {
    set channel [open [file join $directory cal.dat] w]
    puts $channel " time  vo  code  insert  v(done)  v(en_source)"
    for {set index 0} {$index <= 800} {incr index} {
        set t [expr {$index * 1e-6}]
        set enable [expr {$t > 200e-6 ? 1.8 : 0.0}]
        set done [expr {$t > 700e-6 ? $done_level : 0.0}]

        # Rail during the search and a hand-over step in the first 40 us after done
        if {$t < 200e-6} {
            set output $pretrim
            set value 32
        } elseif {$t < 700e-6} {
            set output 0.5
            set value 48
        } elseif {$t < 740e-6} {
            set output -0.3
            set value $code
        } else {
            set output $residual
            set value $code
        }
        puts $channel " $t  $output  $value  $insert  $done  $enable"
    }
    close $channel
}

# Run the script in a bench folder and return its figures
proc run_cal {directory args} {
    global env script
    set env(SIGNOFF_DIR) $directory
    set output [exec [info nameofexecutable] $script {*}$args 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fresh_directory {} {
    return [makeDirectory cal[clock clicks]]
}

test cal-known {pretrim, residual and code of a known record} -body {
    set directory [fresh_directory]
    write_cal $directory 16.3e-3 -0.21e-3 59 0
    set figures [run_cal $directory]
    list [near [dict get $figures ota_pretrim_mv] 16.3 1e-6] [near [dict get $figures ota_residual_mv] -0.21 1e-6] \
        [dict get $figures trim_code]
} -result {1 1 59}

test cal-sign {a negative pretrim and a positive residual keep their signs} -body {
    set directory [fresh_directory]
    write_cal $directory -12.4e-3 0.3e-3 11 0
    set figures [run_cal $directory]
    list [near [dict get $figures ota_pretrim_mv] -12.4 1e-6] [near [dict get $figures ota_residual_mv] 0.3 1e-6] \
        [dict get $figures trim_code]
} -result {1 1 11}

test cal-inserted {the inserted offset is read from the record and taken out of the pretrim} -body {
    set directory [fresh_directory]
    write_cal $directory 15.7e-3 0.26e-3 59 16e-3
    set figures [run_cal $directory --inserted]
    list [near [dict get $figures inserted_mv] 16.0 1e-6] [near [dict get $figures pretrim_less_insert_mv] -0.3 1e-6]
} -result {1 1}

test cal-inserted-negative {a negative insert is taken out with its sign} -body {
    set directory [fresh_directory]
    write_cal $directory -12.1e-3 0.1e-3 12 -12e-3
    set figures [run_cal $directory --inserted]
    list [near [dict get $figures inserted_mv] -12.0 1e-6] [near [dict get $figures pretrim_less_insert_mv] -0.1 1e-6]
} -result {1 1}

test cal-no-insert {an inserted case whose record holds no offset fails} -body {
    set directory [fresh_directory]
    write_cal $directory -0.3e-3 0.1e-3 32 0
    run_cal $directory --inserted
} -returnCodes error -match glob -result {*no offset was inserted*}

test cal-never-done {a record in which done never rises fails} -body {
    set directory [fresh_directory]
    write_cal $directory -0.3e-3 0.1e-3 32 0 0.0
    run_cal $directory
} -returnCodes error -match glob -result {*never finished*}

test cal-missing {a missing record fails} -body {
    run_cal [fresh_directory]
} -returnCodes error -match glob -result {*cannot read*}

test cal-garbled {a record with a field that is not a number fails} -body {
    set directory [fresh_directory]
    write_cal $directory -0.3e-3 0.1e-3 32 0
    set channel [open [file join $directory cal.dat] a]
    puts $channel " 801e-6  nan?  32  0  1.8  1.8"
    close $channel
    run_cal $directory
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

# Tests of the time point count on made-up run folders

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts timepoints.tcl]

# Write one run folder with its command line and log
proc write_run {folder command log} {
    file mkdir $folder
    foreach {name text} [list run.log.cmd $command run.log $log] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

proc ngspice_log {points} {
    return "Doing analysis\nTransient timepoints = $points\nAccepted timepoints = $points\nRejected timepoints = 0\n"
}

proc fresh_directory {} {
    set directory [file join [temporaryDirectory] timepoints[clock clicks]]
    file mkdir $directory
    return $directory
}

# Run the script and return its exit status and output
proc count {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

# Two benches of a configuration, with the larger run first in one and last in the other
proc two_benches {directory} {
    set top [file join $directory alpnull]
    write_run [file join $top spec offset tt_sample_1] "ngspice -b run.sp" [ngspice_log 15000]
    write_run [file join $top spec offset tt_sample_2] "ngspice -b run.sp" [ngspice_log 12000]
    write_run [file join $top spec amp ss] "ngspice -b run.sp" [ngspice_log 60000]
    write_run [file join $top spec amp tt] "ngspice -b run.sp" [ngspice_log 80000]
    write_run [file join $top faults short run] "signoff run --only =lvs" "no time points here\n"
    return $top
}

test timepoints-sum {runs add up by bench and in all, and another tool's log is left out} -body {
    set top [two_benches [fresh_directory]]
    lassign [count $top] status output
    list $status [regexp {alpnull/spec/amp\s+2 runs,\s+60000 to\s+80000 a run,\s+140000 in all} $output] \
        [regexp {alpnull/spec/offset\s+2 runs,\s+12000 to\s+15000 a run,\s+27000 in all} $output] \
        [regexp {167000 accepted time points in 4 ngspice runs} $output]
} -result {0 1 1 1}

test timepoints-budget {a sum over the budget fails and one within it passes} -body {
    set top [two_benches [fresh_directory]]
    list [lindex [count --budget 166999 $top] 0] [lindex [count --budget 167000 $top] 0]
} -result {1 0}

test timepoints-missing {an ngspice run without its count fails} -body {
    set top [two_benches [fresh_directory]]
    write_run [file join $top spec step tt] "ngspice -b run.sp" "Doing analysis\n"
    lassign [count $top] status output
    list $status [string match {*step/tt/run.log has no count*} $output]
} -result {1 1}

test timepoints-garbled {a count that is not a whole number fails} -body {
    set top [two_benches [fresh_directory]]
    write_run [file join $top spec step tt] "ngspice -b run.sp" "Accepted timepoints = 12e3\n"
    lassign [count $top] status output
    list $status [string match {*not a whole number: 12e3*} $output]
} -result {1 1}

test timepoints-no-runs {a folder without ngspice runs fails} -body {
    lassign [count [fresh_directory]] status output
    list $status [string match {*no ngspice run*} $output]
} -result {1 1}

test timepoints-no-folder {a missing folder fails} -body {
    lassign [count [file join [temporaryDirectory] no_such_folder]] status output
    list $status [string match {*no folder*} $output]
} -result {1 1}

# A command bench with the decks it ran and their logs
proc write_command {folder decks} {
    file mkdir $folder
    set channel [open [file join $folder command.log.cmd] w]
    puts $channel "tclsh scripts/model.tcl"
    close $channel
    foreach {name log} $decks {
        foreach {file text} [list $name.sp "* deck\n" $name.log $log] {
            set channel [open [file join $folder $file] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
}

test timepoints-command {each deck of a command bench counts as a run} -body {
    set top [two_benches [fresh_directory]]
    write_command [file join $top spec model tt] [list model_gain [ngspice_log 45000] model_input [ngspice_log 0]]
    lassign [count $top] status output
    list $status [regexp {alpnull/spec/model\s+2 runs,\s+0 to\s+45000 a run,\s+45000 in all} $output] \
        [regexp {212000 accepted time points in 6 ngspice runs} $output]
} -result {0 1 1}

test timepoints-command-missing {a deck of a command bench whose log has no count fails} -body {
    set top [two_benches [fresh_directory]]
    write_command [file join $top spec model tt] [list model_gain [ngspice_log 45000] model_stage2 "op only\n"]
    lassign [count $top] status output
    list $status [string match {*model/tt/model_stage2.log has no count*} $output]
} -result {1 1}

# Remove the folders
file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] timepoints*]
cleanupTests

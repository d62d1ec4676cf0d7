# Tests of the flow figures on report excerpts

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts flow_report.tcl]
set cases [file join $here cases]

# Run the script on case files, each option defaulting to a clean report, and return its exit status and output
proc flow_report {args} {
    global script cases
    set files [dict create drc flow_drc_clean.rpt antenna flow_antenna_clean.rpt unrouted flow_unrouted_clean.rpt \
        slow flow_timing_slow.rpt fast flow_timing_fast.rpt]
    foreach {name file} $args {
        dict set files $name $file
    }
    set words {}
    dict for {name file} $files {
        lappend words --$name [file join $cases $file]
    }
    set status [catch {exec [info nameofexecutable] $script {*}$words 2>@1} output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

# Figure lines of the output, by name
proc figures {output} {
    set found [dict create]
    foreach {line name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

test flow-known {clean reports give the worst slack of each type at both corners} -body {
    lassign [flow_report] status output
    list $status [figures $output]
} -result {0 {violations 0 setup_slow_ns 1873.1019 hold_slow_ns 0.4135 setup_fast_ns 1874.2039 hold_fast_ns -0.0721}}

test flow-order {the worst slack is picked whether it comes first or last} -body {
    lassign [flow_report slow flow_timing_fast.rpt fast flow_timing_slow.rpt] status output
    set found [figures $output]
    list $status [dict get $found setup_slow_ns] [dict get $found hold_slow_ns] \
        [dict get $found setup_fast_ns] [dict get $found hold_fast_ns]
} -result {0 1874.2039 -0.0721 1873.1019 0.4135}

test flow-violations {routing DRC, antenna nets and unrouted nets add up} -body {
    lassign [flow_report drc flow_drc_three.rpt antenna flow_antenna_two.rpt unrouted flow_unrouted_two.rpt] status output
    list $status [dict get [figures $output] violations]
} -result {0 7}

test flow-drc-alone {each violation of a DRC report counts once} -body {
    lassign [flow_report drc flow_drc_three.rpt] status output
    list $status [dict get [figures $output] violations]
} -result {0 3}

test flow-missing {a missing report fails and prints no figure} -body {
    lassign [flow_report fast flow_timing_none.rpt] status output
    list $status [dict size [figures $output]] [regexp {no report} $output]
} -result {1 0 1}

test flow-garbled-slack {an unreadable slack fails} -body {
    lassign [flow_report slow flow_timing_garbled.rpt] status output
    list $status [dict size [figures $output]] [regexp {unreadable slack line} $output]
} -result {1 0 1}

test flow-sign {a negative slack marked MET fails} -body {
    lassign [flow_report slow flow_timing_sign.rpt] status output
    list $status [regexp {slack -0.4135 marked MET} $output]
} -result {1 1}

test flow-no-hold {a report without hold paths fails} -body {
    lassign [flow_report fast flow_timing_no_hold.rpt] status output
    list $status [regexp {no hold path} $output]
} -result {1 1}

test flow-unconstrained {a constraint warning of check_setup fails} -body {
    lassign [flow_report slow flow_timing_unconstrained.rpt] status output
    list $status [regexp {missing set_output_delay} $output]
} -result {1 1}

test flow-garbled-drc {a DRC report line out of place fails} -body {
    lassign [flow_report drc flow_drc_garbled.rpt] status output
    list $status [regexp {unexpected line} $output]
} -result {1 1}

test flow-garbled-antenna {an antenna count that is not a number fails} -body {
    lassign [flow_report antenna flow_antenna_garbled.rpt] status output
    list $status [regexp {unexpected line} $output]
} -result {1 1}

test flow-unrouted-listed {a count of unrouted nets that differs from the nets listed fails} -body {
    lassign [flow_report unrouted flow_unrouted_short.rpt] status output
    list $status [regexp {counts 2 unrouted nets but lists 1} $output]
} -result {1 1}

test flow-usage {a missing option fails} -body {
    set status [catch {exec [info nameofexecutable] $script --drc [file join $cases flow_drc_clean.rpt] 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] end]
} -result {1 2}

cleanupTests

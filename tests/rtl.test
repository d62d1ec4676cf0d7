# Tests of the logic bench driver on known logs and short benches

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts rtl.tcl]
source $script
set cases [file join $here cases]

proc case {name} {
    global cases
    return [file join $cases rtl_$name]
}

test figure-clean {a clean log reads 0 failures} -body {
    rtl::figure [case clean.txt] failures 1
} -result 0

test figure-failures {a log with three failed checks reads 3} -body {
    rtl::figure [case failures.txt] failures 1
} -result 3

test figure-reset-bare {the reset test's bare line reads 0} -body {
    rtl::figure [case reset_clean.txt] reset_unknowns
} -result 0

test figure-reset-named {the reset test's line with the bench name reads 2} -body {
    rtl::figure [case reset_two.txt] reset_unknowns
} -result 2

test figure-other-name {a log read for another figure fails} -body {
    rtl::figure [case reset_clean.txt] failures
} -returnCodes error -match glob -result {*has no failures line}

test figure-missing {a log without the figure line fails} -body {
    rtl::figure [case missing.txt] failures 1
} -returnCodes error -match glob -result {*has no failures line}

test figure-no-file {a log that is not there fails} -body {
    rtl::figure [case no_such.txt] failures 1
} -returnCodes error -match glob -result {rtl: cannot read *}

test figure-garbled {a count that is not a number fails} -body {
    rtl::figure [case garbled.txt] failures 1
} -returnCodes error -match glob -result {*unreadable line 'rtl.failures = x'}

test figure-negative {a negative count fails} -body {
    rtl::figure [case negative.txt] failures 1
} -returnCodes error -match glob -result {*unreadable line 'rtl.failures = -3'}

test figure-two-rising {two figure lines, 0 then 2, fail} -body {
    rtl::figure [case two_rising.txt] failures 1
} -returnCodes error -match glob -result {*has 2 failures lines}

test figure-two-falling {two figure lines, 2 then 0, fail} -body {
    rtl::figure [case two_falling.txt] failures 1
} -returnCodes error -match glob -result {*has 2 failures lines}

test figure-miscount {a count below the FAIL lines fails} -body {
    rtl::figure [case miscount.txt] failures 1
} -returnCodes error -match glob -result {*prints 2 FAIL lines but counts 1}

test figure-stopped {a bench that ends without \$finish fails} -body {
    rtl::figure [case stopped.txt] failures 1
} -returnCodes error -match glob -result {*has no $finish line*}

test simulate-quick {a short bench compiles, runs and reads its one failure} -setup {
    set directory [makeDirectory rtl_quick]
} -body {
    rtl::figure [rtl::simulate $directory quick [list [case quick_tb.sv]]] failures 1
} -cleanup {
    removeDirectory rtl_quick
} -output {*} -match glob -result 1

test simulate-broken {a bench that does not compile fails} -setup {
    set directory [makeDirectory rtl_broken]
} -body {
    rtl::simulate $directory broken [list [case broken_tb.sv]]
} -cleanup {
    removeDirectory rtl_broken
} -output {*} -match glob -returnCodes error -result {rtl: iverilog failed on broken*}

test simulate-fatal {a bench that stops on \$fatal fails although it printed its figure} -setup {
    set directory [makeDirectory rtl_fatal]
} -body {
    rtl::simulate $directory fatal [list [case fatal_tb.sv]]
} -cleanup {
    removeDirectory rtl_fatal
} -output {*} -match glob -returnCodes error -result {rtl: vvp failed on fatal*}

test script-bad-folder {the script exits 1 when its folder cannot be made} -setup {
    set blocker [makeFile {} rtl_blocker]
} -body {
    set env(SIGNOFF_DIR) [file join $blocker run]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output options]
    unset env(SIGNOFF_DIR)
    list $status [lindex [dict get $options -errorcode] end]
} -cleanup {
    removeFile rtl_blocker
} -result {1 1}

cleanupTests

# Logic benches of cal_ctrl

package require Tcl 8.6

namespace eval rtl {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc rtl::read_log {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "rtl: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the count N of the one line "rtl.NAME = N" or "NAME = N" of a log
# With counted set, the count must also match the FAIL lines, so that a bench that miscounts fails here.
proc rtl::figure {path name {counted 0}} {
    set text [read_log $path]
    set lines [regexp -all -inline -line "^.*\\m$name\\M.*$" $text]
    if {[llength $lines] == 0} {
        error "rtl: $path has no $name line"
    }
    if {[llength $lines] > 1} {
        error "rtl: $path has [llength $lines] $name lines"
    }
    set line [string trimright [lindex $lines 0]]
    if {![regexp "^(?:rtl\\.)?$name = (0|\[1-9\]\[0-9\]*)$" $line -> count]} {
        error "rtl: $path: unreadable line '$line'"
    }
    if {![regexp -line {: \$finish called at } $text]} {
        error "rtl: $path has no \$finish line, so the bench stopped some other way"
    }
    if {$counted} {
        set failed [llength [regexp -all -inline -line {^FAIL } $text]]
        if {$failed != $count} {
            error "rtl: $path prints $failed FAIL lines but counts $count"
        }
    }
    return $count
}

proc rtl::tail {path} {
    if {[catch {read_log $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] \n] end-9 end] \n]
}

# Compile sources into one binary, run it and return its log
proc rtl::simulate {directory name sources} {
    set binary [file join $directory $name.vvp]
    set compile_log [file join $directory $name.compile.log]
    set log [file join $directory $name.log]
    file delete -force $binary $compile_log $log

    puts "rtl: compiling $name"
    flush stdout
    if {[catch {exec iverilog -g2012 -Wall -o $binary {*}$sources >& $compile_log}]} {
        error "rtl: iverilog failed on $name\n[tail $compile_log]"
    }

    puts "rtl: running $name, log in $log"
    flush stdout
    set start [clock milliseconds]
    if {[catch {exec vvp -n $binary >& $log}]} {
        error "rtl: vvp failed on $name\n[tail $log]"
    }
    puts [format "rtl: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $log
}

proc rtl::main {} {
    global env
    variable root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set directory $env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build rtl_bench]
    }
    file mkdir $directory
    set controller [file join $root rtl cal_ctrl.sv]

    # Controller on the model
    set log [simulate $directory cal_ctrl_model_tb \
        [list [file join $root tb cal_ctrl_model_tb.sv] $controller [file join $root model alpnull.sv]]]
    set failures [figure $log failures 1]
    foreach line [regexp -all -inline -line {^FAIL .*$} [read_log $log]] {
        puts "rtl: $line"
    }

    # Controller alone through reset
    set log [simulate $directory cal_ctrl_reset [list [file join $root tb cal_ctrl_reset.sv] $controller]]
    set unknowns [figure $log reset_unknowns]

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {rtl::main} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}

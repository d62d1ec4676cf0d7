# Accepted time points of the ngspice runs under sign-off folders
# usage: tclsh scripts/timepoints.tcl ?--budget N? FOLDER ...

# Collect the run folders below a folder
proc run_folders {folder} {
    set found {}
    if {[file exists [file join $folder run.log.cmd]]} {
        lappend found $folder
    }
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend found {*}[run_folders $child]
    }
    return $found
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the accepted time points of one ngspice run
proc run_points {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "timepoints: $folder has no run.log"
    }
    set counts [regexp -all -line -inline {^Accepted timepoints\s*=\s*(\S*)\s*$} [read_file $log]]
    if {[llength $counts] == 0} {
        error "timepoints: $log has no count of accepted time points"
    }
    set points 0
    foreach {line count} $counts {
        if {![string is digit -strict $count]} {
            error "timepoints: $log has a count that is not a whole number: $count"
        }
        incr points $count
    }
    return $points
}

# Read the options
set budget ""
set folders {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "--budget"} {
        incr index
        set budget [lindex $argv $index]
        if {![string is digit -strict $budget]} {
            puts stderr "timepoints: the budget must be a whole number, not '$budget'"
            exit 2
        }
    } else {
        lappend folders $word
    }
}
if {[llength $folders] == 0} {
    puts stderr "usage: tclsh timepoints.tcl ?--budget N? FOLDER ..."
    exit 2
}

# Sum the runs of each bench folder, named from the folder given
set benches [dict create]
set total 0
set runs 0
foreach folder $folders {
    if {![file isdirectory $folder]} {
        puts stderr "timepoints: no folder $folder"
        exit 1
    }
    foreach run [run_folders $folder] {
        if {[string first ngspice [read_file [file join $run run.log.cmd]]] < 0} {
            continue
        }
        if {[catch {run_points $run} points]} {
            puts stderr $points
            exit 1
        }
        set bench [file join [file tail $folder] {*}[lrange [file split [file dirname $run]] [llength [file split $folder]] end]]
        dict lappend benches $bench $points
        incr total $points
        incr runs
    }
}
if {$runs == 0} {
    puts stderr "timepoints: no ngspice run under $folders"
    exit 1
}

# Report each bench and the sum
foreach bench [lsort [dict keys $benches]] {
    set counts [lsort -integer [dict get $benches $bench]]
    set sum [tcl::mathop::+ {*}$counts]
    puts [format "timepoints: %-40s %3d runs, %7d to %7d a run, %8d in all" \
        $bench [llength $counts] [lindex $counts 0] [lindex $counts end] $sum]
}
puts "timepoints: $total accepted time points in $runs ngspice runs"
if {$budget ne "" && $total > $budget} {
    puts "timepoints: over the budget of $budget"
    exit 1
}

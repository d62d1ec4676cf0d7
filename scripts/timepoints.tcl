# Accepted time points of the ngspice runs under sign-off folders
# usage: tclsh scripts/timepoints.tcl ?--budget N? FOLDER ...

# Collect the ngspice runs below a folder, each as its folder and log. A deck bench leaves run.log
# beside run.log.cmd; a command bench leaves each deck it ran as NAME.sp with its log NAME.log.
proc run_folders {folder} {
    set found {}
    if {[file exists [file join $folder run.log.cmd]]} {
        if {[string first ngspice [read_file [file join $folder run.log.cmd]]] >= 0} {
            lappend found [list $folder run.log]
        }
    }
    if {[file exists [file join $folder command.log.cmd]]} {
        foreach deck [lsort [glob -nocomplain -types f -directory $folder *.sp]] {
            lappend found [list $folder [file rootname [file tail $deck]].log]
        }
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
proc run_points {folder name} {
    set log [file join $folder $name]
    if {![file readable $log]} {
        error "timepoints: $folder has no $name"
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
    foreach entry [run_folders $folder] {
        lassign $entry run log
        if {[catch {run_points $run $log} points]} {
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

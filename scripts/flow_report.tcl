# Flow figures from the final reports of cal_ctrl
# usage: tclsh scripts/flow_report.tcl --drc FILE --antenna FILE --unrouted FILE --slow FILE --fast FILE

proc read_report {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "flow_report: no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Count the violations of a detailed router DRC report, which is empty when clean
proc drc_violations {path} {
    set count 0
    foreach line [split [read_report $path] \n] {
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s} $line]} {
            error "flow_report: $path: unexpected line '$line'"
        }
    }
    return $count
}

# Read the count of nets that break the antenna rule
proc antenna_violations {path} {
    set nets ""
    set pins ""
    foreach line [split [read_report $path] \n] {
        if {[regexp {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $line -> count]} {
            set nets $count
        } elseif {[regexp {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $line -> count]} {
            set pins $count
        } elseif {[string trim $line] ne ""} {
            error "flow_report: $path: unexpected line '$line'"
        }
    }
    if {$nets eq "" || $pins eq ""} {
        error "flow_report: $path has no net and pin counts of check_antennas"
    }
    if {$nets == 0 && $pins > 0} {
        error "flow_report: $path counts $pins pin violations on no net"
    }
    return $nets
}

# Read the count of signal nets without a wire, checked against the nets listed
proc unrouted_nets {path} {
    set count ""
    set listed 0
    foreach line [split [read_report $path] \n] {
        if {[regexp {^Unrouted nets: (\d+) of (\d+)$} $line -> unrouted total]} {
            if {$count ne ""} {
                error "flow_report: $path has two counts of unrouted nets"
            }
            if {$total == 0} {
                error "flow_report: $path counts no signal net"
            }
            set count $unrouted
        } elseif {[regexp {^unrouted net \S+$} $line]} {
            incr listed
        } elseif {[string trim $line] ne ""} {
            error "flow_report: $path: unexpected line '$line'"
        }
    }
    if {$count eq ""} {
        error "flow_report: $path has no count of unrouted nets"
    }
    if {$listed != $count} {
        error "flow_report: $path counts $count unrouted nets but lists $listed"
    }
    return $count
}

# Worst setup and hold slack in ns of an OpenSTA report with paths of both types
proc worst_slacks {path} {
    set units 0
    set type ""
    set slacks [dict create max {} min {}]
    foreach line [split [read_report $path] \n] {
        if {[regexp {^\s*time (\S+)$} $line -> unit]} {
            if {$unit ne "1ns"} {
                error "flow_report: $path gives times in $unit, not 1ns"
            }
            set units 1
        } elseif {[regexp {^Path Type: (max|min)$} $line -> type]} {
            continue
        } elseif {[regexp {^(Warning:|\[WARNING|\[ERROR|No paths found)} $line]} {
            error "flow_report: $path: $line"
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)$} $line -> slack verdict] ||
                ![string is double -strict $slack]} {
                error "flow_report: $path: unreadable slack line '$line'"
            }
            if {$type eq ""} {
                error "flow_report: $path has a slack without a path type"
            }
            if {($verdict eq "MET") != ($slack >= 0)} {
                error "flow_report: $path: slack $slack marked $verdict"
            }
            dict lappend slacks $type $slack
            set type ""
        }
    }
    if {!$units} {
        error "flow_report: $path has no time unit"
    }
    foreach {type name} {max setup min hold} {
        if {![llength [dict get $slacks $type]]} {
            error "flow_report: $path has no $name path"
        }
    }
    return [list [tcl::mathfunc::min {*}[dict get $slacks max]] [tcl::mathfunc::min {*}[dict get $slacks min]]]
}

# Read the options
set files [dict create]
foreach {option value} $argv {
    if {$option ni {--drc --antenna --unrouted --slow --fast} || $value eq ""} {
        puts stderr "usage: tclsh flow_report.tcl --drc FILE --antenna FILE --unrouted FILE --slow FILE --fast FILE"
        exit 2
    }
    dict set files [string range $option 2 end] $value
}
if {[dict size $files] != 5} {
    puts stderr "usage: tclsh flow_report.tcl --drc FILE --antenna FILE --unrouted FILE --slow FILE --fast FILE"
    exit 2
}

# Read every report before printing any figure
if {[catch {
    set drc [drc_violations [dict get $files drc]]
    set antenna [antenna_violations [dict get $files antenna]]
    set unrouted [unrouted_nets [dict get $files unrouted]]
    lassign [worst_slacks [dict get $files slow]] setup_slow hold_slow
    lassign [worst_slacks [dict get $files fast]] setup_fast hold_fast
} message]} {
    puts stderr $message
    exit 1
}

puts "flow_report: $drc routing DRC violations, $antenna antenna nets, $unrouted unrouted nets"
puts "violations = [expr {$drc + $antenna + $unrouted}]"
puts [format "setup_slow_ns = %.4f" $setup_slow]
puts [format "hold_slow_ns = %.4f" $hold_slow]
puts [format "setup_fast_ns = %.4f" $setup_fast]
puts [format "hold_fast_ns = %.4f" $hold_fast]

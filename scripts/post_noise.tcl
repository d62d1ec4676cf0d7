# Largest noise contributors of the noise bench

source [file join [file dirname [info script]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) noise_contributors.txt]
if {![file readable $path]} {
    error "post_noise: cannot read $path"
}
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

# Collect the output noise of each device
set contributions {}
set total ""
foreach line $lines {
    if {[regexp {^\s*onoise_(\S+)\s*=\s*(\S+)} $line -> device value]} {
        if {![string is double -strict $value]} {
            error "post_noise: unreadable value for $device: $value"
        }
        if {$device eq "spectrum"} {
            set total $value
        } else {
            lappend contributions [list $device $value]
        }
    }
}
if {$total eq "" || [llength $contributions] == 0} {
    error "post_noise: no output noise contributions in $path"
}

# Print the five largest as shares of the output noise power
set ranked [lsort -real -decreasing -index 1 $contributions]
set power_total 0.0
foreach entry $contributions {
    set power_total [expr {$power_total + [lindex $entry 1] ** 2}]
}
foreach entry [lrange $ranked 0 4] {
    lassign $entry device value
    puts [format "noise contributor %s: %.1f %% of the output noise power" $device [expr {100.0 * $value ** 2 / $power_total}]]
}

# Largest noise contributors of the noise bench

source [file join [file dirname [info script]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) noise_contributors.txt]
if {![file readable $path]} {
    error "post_noise: cannot read $path"
}
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

# Collect the output noise power of each device, leaving out its parts
set contributions {}
foreach line $lines {
    if {![regexp {^\s*onoise[._](\S+)\s*=\s*(\S+)} $line -> device value]} {
        continue
    }
    if {$device eq "spectrum" || [regexp {(\.(id|1overf|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(thermal|1overf))$} $device]} {
        continue
    }
    if {![string is double -strict $value]} {
        error "post_noise: unreadable value for $device: $value"
    }
    lappend contributions [list $device $value]
}
if {[llength $contributions] == 0} {
    error "post_noise: no output noise contributions in $path"
}

# Print the five largest as shares of the output noise power
set ranked [lsort -real -decreasing -index 1 $contributions]
set power_total 0.0
foreach entry $contributions {
    set power_total [expr {$power_total + [lindex $entry 1]}]
}
if {$power_total <= 0.0} {
    error "post_noise: the output noise power is zero"
}
foreach entry [lrange $ranked 0 4] {
    lassign $entry device value
    puts [format "noise contributor %s: %.1f %% of the output noise power" $device [expr {100.0 * $value / $power_total}]]
}

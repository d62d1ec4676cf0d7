# Largest noise contributors of the noise bench

source [file join [file dirname [info script]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) noise_contributors.txt]
if {![file readable $path]} {
    error "post_noise: cannot read $path"
}
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

# Collect the output noise of each device, leaving out its parts
# ngspice gives every contribution in V/rtHz like onoise_spectrum, so each is squared into a power.
set contributions {}
set spectrum ""
foreach line $lines {
    if {![regexp {^\s*onoise[._](\S+)\s*=\s*(\S+)} $line -> device value]} {
        continue
    }
    if {![string is double -strict $value]} {
        error "post_noise: unreadable value for $device: $value"
    }
    if {$device eq "spectrum"} {
        set spectrum $value
        continue
    }
    if {[regexp {(\.(id|1overf|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(thermal|1overf))$} $device]} {
        continue
    }
    lappend contributions [list $device [expr {$value * $value}]]
}
if {[llength $contributions] == 0} {
    error "post_noise: no output noise contributions in $path"
}
if {$spectrum eq ""} {
    error "post_noise: no onoise_spectrum in $path"
}

# Check that the device powers add up to the total
set power_total 0.0
foreach entry $contributions {
    set power_total [expr {$power_total + [lindex $entry 1]}]
}
set spectrum_power [expr {$spectrum * $spectrum}]
if {$spectrum_power <= 0.0} {
    error "post_noise: the output noise power is zero"
}
if {abs($power_total / $spectrum_power - 1.0) > 0.01} {
    error [format "post_noise: the devices add up to %.4g V^2/Hz against %.4g V^2/Hz in onoise_spectrum" \
        $power_total $spectrum_power]
}
puts [format "post_noise: %d devices, %.4g V/rtHz at the output" [llength $contributions] $spectrum]

# Print the five largest as shares of the output noise power
set ranked [lsort -real -decreasing -index 1 $contributions]
foreach entry [lrange $ranked 0 4] {
    lassign $entry device power
    puts [format "noise contributor %s: %.1f %% of the output noise power" $device [expr {100.0 * $power / $spectrum_power}]]
}

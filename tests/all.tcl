# Run every tcltest file and total the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $file]
        continue
    }
    if {$total == 0} {
        lappend broken [file tail $file]
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}

foreach file $broken {
    puts "no test result from $file"
    incr failed
}
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]

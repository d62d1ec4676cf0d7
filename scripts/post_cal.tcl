# OTA offset before trim and after calibration

source [file join [file dirname [info script]] measure.tcl]

# Read the record
set inserted [expr {[lindex $argv 0] eq "--inserted"}]
set table [measure::read_table [file join $env(SIGNOFF_DIR) cal.dat]]
set times [measure::column $table time]
set output [measure::column $table vo]
set supply [lindex [measure::column $table v(en_source)] end]
set enable [lindex [measure::crossings $times [measure::column $table v(en_source)] [expr {$supply / 2}] rise] 0]
set done [lindex [measure::crossings $times [measure::column $table v(done)] [expr {$supply / 2}] rise] 0]
if {$enable eq "" || $done eq ""} {
    error "post_cal: calibration never finished"
}
puts "post_cal: enable at [format %.1f [expr {$enable * 1e6}]] us, done at [format %.1f [expr {$done * 1e6}]] us"

# Average the follower output before enable and after done.
# The half step is on before enable, so code 100000 reads the offset at the true mid-scale.
set pretrim [measure::mean $times $output [expr {$enable - 20e-6}] [expr {$enable - 10e-6}]]
set residual [measure::mean $times $output [expr {$done + 40e-6}] [expr {$done + 80e-6}]]
measure::report ota_pretrim_mv [expr {1e3 * $pretrim}]
measure::report ota_residual_mv [expr {1e3 * $residual}]
measure::report trim_code [expr {round([measure::value_at $times [measure::column $table code] [expr {$done + 40e-6}]])}]

# Take the inserted offset back out of the pretrim reading
if {$inserted} {
    set insert [measure::value_at $times [measure::column $table insert] $enable]
    if {$insert == 0.0} {
        error "post_cal: no offset was inserted"
    }
    measure::report inserted_mv [expr {1e3 * $insert}]
    measure::report pretrim_less_insert_mv [expr {1e3 * ($pretrim - $insert)}]
}

# Tests of the model bench and its records on made-up inputs

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts model_records.tcl]

test figures-read "name = number lines are read, other lines are not" -body {
    model::figures "ota_gm1_us = 4.95e+01\nmodel: running\nst2_a2 = 199.4\nbad = nan-ish\n"
} -result {ota_gm1_us 4.95e+01 st2_a2 199.4}

test require-missing "a missing figure names itself" -body {
    model::require {st2_a2 199.4} model_stage2 {st2_a2 st2_gm_us}
} -returnCodes error -result {model: model_stage2 printed no st2_gm_us}

test compose-includes "a deck gets the corner's header and cells and absolute common includes" -body {
    set deck [makeFile "* Title line\n.include common/harness.spice\nr1 a b 1k" deck.sp]
    split [model::compose $deck /h/header.spice /h/cells.spice /root] \n
} -cleanup {
    removeFile deck.sp
} -result {{* Title line} {.include /h/header.spice} {.include /h/cells.spice} {.include /root/benches/common/harness.spice} {r1 a b 1k} {} {}}

# Block figures of one corner, in the units the decks print
set blocks [dict create ota_gm1_us 50 ota_gain_db 80 dac_step_mv 0.6 dac_half_mv -0.3 ron_in_ohm 400 ron_out_ohm 500 \
    in_ctotal_pf 23 in_cin_pf 20 in_cfb_pf 0.2 net_c_pf 40 net_rsw_ohm 300 net_gap_ns 35 net_rs_kohm 250 net_phase_on 1.8 \
    st2_a2 200 st2_gm_us 60 st2_cgate_total_pf 30.5 st2_cm_pf 30 st2_cout_total_pf 45 vn_40k_nv 44]

test parameters-units "block figures become SI parameters with the gate capacitances left over" -body {
    set parameters [model::parameters $blocks]
    list [format %.4g [dict get $parameters CGATE]] [format %.4g [dict get $parameters A1]] \
        [format %.4g [dict get $parameters GM1]] [format %.4g [dict get $parameters RS]] \
        [format %.4g [dict get $parameters DAC_HALF]] [format %.4g [dict get $parameters COUT]] \
        [format %.4g [dict get $parameters CGATE2]]
} -result {2.8e-12 1e+04 5e-05 2.5e+05 0.0003 1e-11 5e-13}

test parameters-no-phase "a network read with every path open fails" -body {
    model::parameters [dict replace $blocks net_phase_on 0.0]
} -returnCodes error -result {model: no phase was on when the network capacitor was read}

test parameters-negative-gate "Cin and Cfb larger than the whole gate capacitance fail" -body {
    model::parameters [dict replace $blocks in_ctotal_pf 20.1]
} -returnCodes error -match glob -result {*not positive}

test sigmas-known "mismatch sigmas follow the kit's coefficients and the drawn sizes" -body {
    lassign [model::mismatch_sigmas [file join $cases model_cells.spice] [file join $cases model_kit] 1.8] capacitor switch
    list [format %.4g $capacitor] [format %.4g $switch]
} -result {0.00396 0.007059}

test sigmas-no-switch "cells without a chopper switch fail" -body {
    model::mismatch_sigmas [file join $cases model_cells_no_switch.spice] [file join $cases model_kit] 1.8
} -returnCodes error -match glob -result {model: no chopper switch in *}

test sigmas-no-kit "a kit without the MIM model fails" -body {
    model::mismatch_sigmas [file join $cases model_cells.spice] [file join $cases nokit] 1.8
} -returnCodes error -match glob -result {*}

# Sampled tones for the spectrum
proc tone {amplitude bin count} {
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * sin(2.0 * acos(-1) * $bin * $n / $count)}]
    }
    return $values
}

test spectrum-level "a 1 V tone on a bin reads 0 dBV at its frequency" -body {
    set rows [records::spectrum [tone 1.0 32 1024] 1e-6]
    lassign [lindex $rows 31] frequency level
    list [format %.1f $frequency] [format %.2f $level]
} -result {31250.0 0.00}

test spectrum-double "a 2 V tone reads 6 dB more, and its neighbours far below" -body {
    set rows [records::spectrum [tone 2.0 32 1024] 1e-6]
    list [format %.2f [lindex $rows 31 1]] [expr {[lindex $rows 40 1] < -100}]
} -result {6.02 1}

test fft-length "an FFT length that is not a power of two fails" -body {
    records::fft {1 2 3}
} -returnCodes error -result {records: FFT length 3 is not a power of two}

test samples-garbled "a garbled dump line fails" -body {
    records::samples [file join $cases model_samples_garbled.txt]
} -returnCodes error -match glob -result {records: * has a garbled line: 2e-6 0.0 x}

cleanupTests

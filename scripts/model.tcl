# Model parameters, model runs and the transistors' gain

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable frequency 500.0
    variable source_ohms 10e3
    variable settle 0.5e-3
    variable closed 120e-6
    variable common_vpp 0.2
    variable draws 30
    variable seed 13
}

# Read every "name = number" line of a log
proc model::figures {text} {
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Return the named figures, or fail naming the first one missing
proc model::require {figures source names} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "model: $source printed no $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# Return the whole text of a file
proc model::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a block deck for this corner from a bench deck: its title, the corner's header and cells, then its body
proc model::compose {deck header netlist root} {
    set lines [split [read_text $deck] \n]
    set body [join [lrange $lines 1 end] \n]
    set common [file join $root benches common]
    regsub -all -line {^\.include\s+common/} $body ".include $common/" body
    return "[lindex $lines 0]\n.include $header\n.include $netlist\n$body\n"
}

# Run one deck in ngspice and return its figures
proc model::spice {name text directory} {
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    puts "model: running $name"
    flush stdout
    # Run in the bench's folder, where the decks write their records
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "model: ngspice failed on $name: $message"
    }
    set output [read_text $log]
    if {[regexp -line {^(Error|.*[Ff]atal).*$} $output line]} {
        error "model: $name: $line"
    }
    return $output
}

# Model parameters in SI units from the block figures
proc model::parameters {blocks} {
    lassign [require $blocks ota_block {ota_gm1_us ota_gain_db dac_step_mv dac_half_mv}] gm1 gain1 step half
    lassign [require $blocks chopper {ron_in_ohm ron_out_ohm}] ron_in ron_out
    lassign [require $blocks model_input {in_ctotal_pf in_cin_pf in_cfb_pf}] ctotal cin cfb
    lassign [require $blocks model_network {net_c_pf net_rsw_ohm net_gap_ns net_rs_kohm net_phase_on}] cnet rsw gap rs phase_on
    lassign [require $blocks model_stage2 {st2_a2 st2_gm_us st2_cgate_total_pf st2_cm_pf st2_cout_total_pf}] a2 gm2 cgate2_total cm cout_total
    lassign [require $blocks noise {vn_40k_nv}] noise

    # The network figures need one path closed at the operating point
    if {$phase_on < 1.0} {
        error "model: no phase was on when the network capacitor was read"
    }
    set cgate [expr {$ctotal - $cin - $cfb}]
    set cgate2 [expr {$cgate2_total - $cm}]
    if {$cgate <= 0 || $cgate2 <= 0} {
        error "model: gate capacitance left over after Cin, Cfb and Cm is not positive"
    }

    # The stage-2 bench loads each output with 5 pF, which the model takes as CLOAD
    return [dict create \
        CIN [expr {$cin * 1e-12}] CFB [expr {$cfb * 1e-12}] CGATE [expr {$cgate * 1e-12}] RON_IN $ron_in \
        GM1 [expr {$gm1 * 1e-6}] A1 [expr {pow(10.0, $gain1 / 20.0)}] \
        RS [expr {$rs * 1e3}] CNET [expr {$cnet * 1e-12}] RSW $rsw RON_OUT $ron_out GAP_NS $gap \
        GM2 [expr {$gm2 * 1e-6}] A2 $a2 CM [expr {$cm * 1e-12}] CGATE2 [expr {$cgate2 * 1e-12}] \
        COUT [expr {($cout_total - $cm - 5.0) * 1e-12}] \
        DAC_STEP [expr {$step * 1e-3}] DAC_HALF [expr {-$half * 1e-3}] NOISE_DENSITY [expr {$noise * 1e-9}]]
}

# Write the parameters as defparam lines for the model testbench
proc model::write_parameters {path parameters extra} {
    set channel [open $path w]
    puts $channel "// Model parameters of one corner, written by scripts/model.tcl"
    dict for {name value} [dict merge $parameters $extra] {
        puts $channel [format "defparam dut.%s = %.9g;" $name $value]
    }
    close $channel
}

# Compile the model testbench with one parameter file
proc model::compile {root parameters binary} {
    set command [list iverilog -g2012 -o $binary -DMODEL_PARAMETERS="$parameters" \
        [file join $root tb alpnull_model_tb.sv] [file join $root model alpnull.sv]]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
}

# Run the compiled model with plusargs and return its figures
proc model::simulate {binary arguments} {
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    return [figures $output]
}

# Mismatch of Cin from the kit's MIM model, and of the chopper switches from its nfet mismatch model
proc model::mismatch_sigmas {netlist pdk vdd} {
    set cells [read_text $netlist]
    if {![regexp -nocase -line {^XCINP\s.*\sW=(\S+)\s+L=(\S+)\s+MF=(\S+)} $cells - width length units]} {
        error "model: no XCINP in $netlist"
    }
    set mim [file join $pdk libs.ref sky130_fd_pr spice sky130_fd_pr__cap_mim_m3_1.model.spice]
    set text [read_text $mim]
    if {![regexp {AGAUSS\(0,1\.0,1\)\*0\.01\*([0-9.]+)\*\(carea \+ cperim\)/sqrt\(wc\*lc\*mf\)} $text - percent]} {
        error "model: no mismatch term in $mim"
    }
    set capacitor [expr {sqrt(2.0) * $percent * 0.01 / sqrt($width * $length * $units)}]

    set switch [file join $pdk libs.ref sky130_fd_pr spice sky130_fd_pr__nfet_01v8__mismatch.corner.spice]
    set text [read_text $switch]
    if {![regexp -line {nfet_01v8__vth0_slope=(\S+)} $text - vth_slope] ||
        ![regexp -line {nfet_01v8__toxe_slope=(\S+)} $text - toxe_slope]} {
        error "model: no threshold or oxide slope in $switch"
    }
    set start [string first ".subckt chopper " $cells]
    set line ""
    if {$start >= 0} {
        regexp -line {^X\S*\s.*sky130_fd_pr__nfet_01v8\s.*$} [string range $cells $start end] line
    }
    if {![regexp -nocase {\sw=([0-9.]+)} $line - switch_width] || ![regexp -nocase {\sl=([0-9.]+)} $line - switch_length]} {
        error "model: no chopper switch in $netlist"
    }

    # The switches' overdrive at the electrode common mode, with a threshold of about 0.5 V
    set area [expr {$switch_width * $switch_length}]
    set overdrive [expr {$vdd - 0.45 - 0.5}]
    set resistor [expr {hypot($vth_slope / sqrt($area) / $overdrive, $toxe_slope / sqrt($area))}]
    return [list $capacitor $resistor]
}

# Gaussian draws from Tcl's seeded generator
proc model::normal {} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * $v)}]
}

# Whole bench: blocks, model, transistor run
proc model::main {} {
    global env
    variable frequency
    variable source_ohms
    variable settle
    variable closed
    variable common_vpp
    variable draws
    variable seed
    set root [pwd]
    set directory $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)

    # Block decks at this corner
    set blocks [dict create]
    foreach name {ota_block chopper model_input model_network model_stage2 noise} {
        set text [compose [file join $root benches $name.sp] $header $netlist $root]
        set blocks [dict merge $blocks [figures [spice $name $text $directory]]]
    }
    set parameters [parameters $blocks]
    dict for {name value} $parameters {
        measure::report param_[string tolower $name] $value
    }

    # Model gain at 500 Hz from the transistor run's 10 kOhm source
    set file [file join $directory model_parameters.svh]
    write_parameters $file $parameters [dict create SOURCE_OHMS $source_ohms]
    set binary [file join $directory model.vvp]
    compile $root $file $binary
    puts "model: gain at $frequency Hz"
    flush stdout
    set gain [simulate $binary [list +mode=gain +frequency=$frequency +settle=$settle +periods=1 +noise_density=0]]
    lassign [require $gain model {gain_db gain_source_db}] model_gain model_gain_source

    # CMRR at 50 Hz, worst over fixed-seed draws of Cin and chopper switch mismatch
    lassign [mismatch_sigmas $netlist $env(PDK_ROOT)/sky130A $env(SIGNOFF_VDD)] sigma_cin sigma_ron
    measure::report sigma_cin_mismatch $sigma_cin
    measure::report sigma_ron_mismatch $sigma_ron
    set differential [simulate $binary [list +mode=gain +frequency=50 +settle=$settle +periods=1 +noise_density=0]]
    set gain_50 [expr {pow(10.0, [lindex [require $differential model {gain_source_db}] 0] / 20.0)}]

    # The output is linear in each mismatch, so one run of each at one sigma gives every draw
    set responses {}
    foreach arguments [list "+cin_mismatch=$sigma_cin" "+ron_mismatch=$sigma_ron"] {
        set common [simulate $binary [list +mode=cmrr +frequency=50 +common=$common_vpp +settle=$settle +periods=1 +noise_density=0 $arguments]]
        lappend responses [require $common model {cm_out_sin_v cm_out_cos_v}]
    }
    lassign $responses cin_response ron_response
    expr {srand($seed)}
    set worst Inf
    for {set draw 1} {$draw <= $draws} {incr draw} {
        set cin [normal]
        set ron [normal]
        set sine [expr {$cin * [lindex $cin_response 0] + $ron * [lindex $ron_response 0]}]
        set cosine [expr {$cin * [lindex $cin_response 1] + $ron * [lindex $ron_response 1]}]
        set cmrr [expr {20.0 * log10($gain_50 * $common_vpp / 2.0 / max(hypot($sine, $cosine), 1e-300))}]
        puts [format "model: draw %d, Cin %.2f sigma, switches %.2f sigma, CMRR %.1f dB" $draw $cin $ron $cmrr]
        set worst [expr {min($worst, $cmrr)}]
    }

    # Transistor gain at 500 Hz over one period after the loop settles
    set text [compose [file join $root benches model_gain.sp] $header $netlist $root]
    spice model_gain $text $directory
    set table [measure::read_table [file join $directory model_gain.dat]]
    set times [measure::column $table time]
    set output [measure::column $table vout]
    set start [expr {$closed + $settle}]
    set transistor [measure::gain_db $times [measure::column $table vin] $output $frequency $start 1]
    set transistor_source [measure::gain_db $times [measure::column $table vsrc] $output $frequency $start 1]

    measure::report gain_db $model_gain
    measure::report transistor_gain_db $transistor
    measure::report gain_error_db [expr {$model_gain - $transistor}]
    measure::report gain_source_db $model_gain_source
    measure::report transistor_gain_source_db $transistor_source
    measure::report gain_error_source_db [expr {$model_gain_source - $transistor_source}]
    measure::report cmrr_db $worst
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch model::main message]} {
        puts stderr $message
        exit 1
    }
}

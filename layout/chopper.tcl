# Chopper layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set out [begin chopper]

# Place the switches mirrored about x = 0, the ck pair left and the ckb pair right
# Each switch is given as name, gate, input-side net, output-side net and length. The generator's
# guard rings abut and share their sides, so every switch sits in its own substrate tap ring.
set width 3
set switches {
    XM1 ck  ip op 0.15
    XM2 ck  in on 0.15
    XM3 ckb ip on 0.15
    XM4 ckb in op 0.15
}
set ygate 1.62
set yin 1.1
set yout -1.4

# Step out from the axis, inner switch first, by the half width of each ring
foreach {name gate input output length} $switches { set half($name) [expr {$length / 2.0 + 0.715}] }
set xs(XM2) [expr {-$half(XM2)}]
set xs(XM1) [expr {-2 * $half(XM2) - $half(XM1)}]
set xs(XM3) $half(XM3)
set xs(XM4) [expr {2 * $half(XM3) + $half(XM4)}]
set left [expr {$xs(XM1) - $half(XM1)}]
set right [expr {$xs(XM4) + $half(XM4)}]

foreach {name gate input output length} $switches {
    set xc $xs($name)
    place sky130_fd_pr__nfet_01v8 $name $xc 0 -$half($name) -2.13 w $width l $length nf 1 botc 0 viagb 100

    # Take the input-side pin away from the axis and the output-side pin toward it
    set side [expr {$xc < 0 ? -1 : 1}]
    set pin [expr {$length / 2.0 + 0.145}]
    via1 [expr {$xc + $side * $pin}] $yin
    via1 [expr {$xc - $side * $pin}] $yout
    lappend pins($input) [expr {$xc + $side * $pin}]
    lappend pins($output) [expr {$xc - $side * $pin}]
    lappend gates($gate) $xc
}
puts "chopper: [array size xs] switches placed, [format %.2f [expr {$right - $left}]] um wide"

# Run the clock lines on metal 1 over the row, each feeding its pair from the top contact
set yclock 2.75
foreach clock {ck ckb} {
    foreach x $gates($clock) {
        rect m1 [expr {$x - 0.145}] $ygate [expr {$x + 0.145}] $yclock
    }
    set lo [tcl::mathfunc::min {*}$gates($clock)]
    set hi [tcl::mathfunc::max {*}$gates($clock)]
    rect m1 [expr {$lo - 0.145}] [expr {$yclock - 0.15}] [expr {$hi + 0.145}] [expr {$yclock + 0.15}]
    tag $clock m1 [expr {($lo + $hi) / 2.0}] $yclock 1
}

# Run the signal buses on metal 3, inputs above the row and outputs below it
# The on bus joins the two inner switches and op the two outer ones, so on lies nearer the row and the
# op straps pass outside it without crossing.
array set ybus {ip 3.6 in 4.4 on -3.2 op -4.0}
foreach net {ip in on op} {
    set yvia [expr {$ybus($net) > 0 ? $yin : $yout}]
    foreach x $pins($net) {
        rect m2 [expr {$x - 0.13}] [expr {min($yvia, $ybus($net))}] [expr {$x + 0.13}] [expr {max($yvia, $ybus($net))}]
        via2 $x $ybus($net)
    }
    set lo [tcl::mathfunc::min {*}$pins($net)]
    set hi [tcl::mathfunc::max {*}$pins($net)]
    rect m3 [expr {$lo - 0.2}] [expr {$ybus($net) - 0.2}] [expr {$hi + 0.2}] [expr {$ybus($net) + 0.2}]
    tag $net m3 [expr {($lo + $hi) / 2.0}] $ybus($net) 1
}

# Join the bottom bars of the tap rings into the vss rail
rect m1 [expr {$left + 0.025}] -2.245 [expr {$right - 0.025}] -2.015
tag vss m1 0 -2.13 1
puts "chopper: wiring done"

# Write the views
select top cell
puts "chopper: [format {%.2f by %.2f um} [magic::i2u [box width]] [magic::i2u [box height]]]"
finish chopper $out .

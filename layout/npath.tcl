# Four-path core layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set out [begin npath]

# Capacitor array: rows A B B A A B B A inside a ring of dummies
set pitch 28.0
set ypitch 32.0
set rows {- A B B A A B B A -}
set half 13.43
set tx1 -13.035
set tx2 11.575
set ty 12.305
for {set j 0} {$j < 10} {incr j} {
    for {set i 0} {$i < 10} {incr i} {
        place sky130_fd_pr__cap_mim_m3_1 xc_${i}_$j [expr {$i * $pitch}] [expr {$j * $ypitch}] -13.43 -12.7 w 25 l 25
    }
}
puts "npath: 100 MIM units placed"

# Short every dummy and join the ring
proc dummy {i j} { expr {$i == 0 || $i == 9 || $j == 0 || $j == 9} }
for {set j 0} {$j < 10} {incr j} {
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $ypitch}]
        if {[dummy $i $j]} { rect m4 [expr {$x + 11.0}] [expr {$y - 2}] [expr {$x + 13.2}] [expr {$y + 2}] }
    }
}
foreach j {0 9} {
    for {set i 0} {$i < 9} {incr i} {
        set x [expr {$i * $pitch}]
        rect m3 [expr {$x + 13}] [expr {$j * $ypitch - 2}] [expr {$x + $pitch - 13}] [expr {$j * $ypitch + 2}]
    }
}
for {set j 0} {$j < 9} {incr j} {
    set y [expr {$j * $ypitch}]
    rect m4 -5 [expr {$y + 12}] 5 [expr {$y + $ypitch - 12}]
    rect m3 [expr {9 * $pitch - 5}] [expr {$y + 12}] [expr {9 * $pitch + 5}] [expr {$y + $ypitch - 12}]
}

# Join each active row and bring it out to its buses
set bus(ca2) -18.0
set bus(cb2) -21.0
set bus(ca1) 270.0
set bus(cb1) 273.0
for {set j 1} {$j <= 8} {incr j} {
    set kind [string tolower [lindex $rows $j]]
    set y [expr {$j * $ypitch}]
    for {set i 1} {$i <= 8} {incr i} {
        set x [expr {$i * $pitch}]
        if {$i < 8} { rect m3 [expr {$x + 13}] [expr {$y - 2}] [expr {$x + $pitch - 13}] [expr {$y + 2}] }
        rect m3 [expr {$x - 5}] [expr {$y - 15.5}] [expr {$x + 5}] [expr {$y - 12.5}]
        rect m4 [expr {$x - 5}] [expr {$y + 12.0}] [expr {$x + 5}] [expr {$y + 14.5}]
    }
    rect m3 [expr {$bus(c${kind}2) - 0.5}] [expr {$y - 16.0}] [expr {8 * $pitch + 5}] [expr {$y - 14.8}]
    via2 $bus(c${kind}2) [expr {$y - 15.4}]
    rect m4 [expr {$pitch - 5}] [expr {$y + 14.0}] [expr {$bus(c${kind}1) + 0.5}] [expr {$y + 15.0}]
    stack $bus(c${kind}1) [expr {$y + 14.5}]
}

# Switch row, ap pairs on the left mirrored by the an pairs on the right
set ysw 319.0
set xmid 126.0
set order {XMB3 XMA3 XMB1 XMA1 XMA2 XMB2 XMA4 XMB4}
set gate {XMA1 phi1 XMA2 phi1 XMA3 phi3 XMA4 phi3 XMB1 phi2 XMB2 phi2 XMB3 phi4 XMB4 phi4}
set drain {XMA1 ap XMA2 an XMA3 ap XMA4 an XMB1 ap XMB2 an XMB3 ap XMB4 an}
set source {XMA1 ca1 XMA2 ca2 XMA3 ca2 XMA4 ca1 XMB1 cb1 XMB2 cb2 XMB3 cb2 XMB4 cb1}
array set sdbus {ap 312.0 an 310.5 ca1 309.0 ca2 307.5 cb1 306.0 cb2 304.5}
array set phase {phi1 324.0 phi2 325.0 phi3 326.0 phi4 327.0}
set k 0
foreach name $order {
    set x [expr {$xmid + ($k - 3.5) * 4.0}]
    set xs($name) $x
    place sky130_fd_pr__nfet_01v8 $name $x $ysw -0.79 -3.13 w 5 l 0.15 nf 1 botc 0
    if {$k < 4} {
        set outer [dict get $drain $name]
        set inner [dict get $source $name]
    } else {
        set outer [dict get $source $name]
        set inner [dict get $drain $name]
    }
    foreach net [list $outer $inner] dx {-0.22 0.22} dy {1.0 -1.0} {
        via1 [expr {$x + $dx}] [expr {$ysw + $dy}]
        rect m2 [expr {$x + $dx - 0.13}] [expr {$sdbus($net) - 0.2}] [expr {$x + $dx + 0.13}] [expr {$ysw + $dy}]
        via2 [expr {$x + $dx}] $sdbus($net)
        lappend span($net) [expr {$x + $dx}]
    }
    set net [dict get $gate $name]
    rect m1 [expr {$x - 0.145}] [expr {$ysw + 2.55}] [expr {$x + 0.145}] $phase($net)
    via1 $x $phase($net)
    lappend pspan($net) $x
    incr k
}
puts "npath: switches placed"

# Source and drain buses
lappend span(ca1) $bus(ca1)
lappend span(cb1) $bus(cb1)
lappend span(ca2) $bus(ca2)
lappend span(cb2) $bus(cb2)
foreach net {ca1 cb1 ca2 cb2} {
    set lo [tcl::mathfunc::min {*}$span($net)]
    set hi [tcl::mathfunc::max {*}$span($net)]
    rect m3 [expr {$lo - 0.25}] [expr {$sdbus($net) - 0.3}] [expr {$hi + 0.25}] [expr {$sdbus($net) + 0.3}]
    rect m2 [expr {$bus($net) - 0.5}] 14.0 [expr {$bus($net) + 0.5}] [expr {$sdbus($net) + 0.2}]
    via2 $bus($net) $sdbus($net)
    tag $net m3 [expr {($lo + $hi) / 2}] $sdbus($net)
}

# Series resistors, both sides interdigitated between end dummies
set xr0 40.0
set yr 348.0
set head 27.0
for {set s 0} {$s < 22} {incr s} {
    set x [expr {$xr0 + 2.0 * $s}]
    set xseg($s) $x
    if {$s == 0 || $s == 21} {
        set name XRD_$s
    } elseif {$s % 2} {
        set name XRP[expr {($s + 1) / 2}]
    } else {
        set name XRN[expr {$s / 2}]
    }
    place sky130_fd_pr__res_high_po_0p69 $name $x $yr -0.345 -28.08 l 52 guard 0
}
foreach s {0 21} {
    via1 $xseg($s) [expr {$yr + $head}]
    via1 $xseg($s) [expr {$yr - $head}]
    rect m2 [expr {$xseg($s) - 0.13}] [expr {$yr - $head}] [expr {$xseg($s) + 0.13}] [expr {$yr + $head}]
}
for {set k 1} {$k < 10} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    set yh [expr {$yr + $side * $head}]
    # P jumpers on metal 1 beyond the heads
    set xa $xseg([expr {2 * $k - 1}])
    set xb $xseg([expr {2 * $k + 1}])
    set yj [expr {$yr + $side * 29.1}]
    rect m1 [expr {$xa - 0.295}] $yh [expr {$xa + 0.295}] [expr {$yj + $side * 0.2}]
    rect m1 [expr {$xb - 0.295}] $yh [expr {$xb + 0.295}] [expr {$yj + $side * 0.2}]
    rect m1 [expr {$xa - 0.295}] [expr {$yj - 0.2}] [expr {$xb + 0.295}] [expr {$yj + 0.2}]
    # N jumpers on metal 2 further out
    set xa $xseg([expr {2 * $k}])
    set xb $xseg([expr {2 * $k + 2}])
    set yj [expr {$yr + $side * 30.2}]
    via1 $xa $yh
    via1 $xb $yh
    rect m2 [expr {$xa - 0.13}] $yh [expr {$xa + 0.13}] [expr {$yj + $side * 0.15}]
    rect m2 [expr {$xb - 0.13}] $yh [expr {$xb + 0.13}] [expr {$yj + $side * 0.15}]
    rect m2 [expr {$xa - 0.13}] [expr {$yj - 0.15}] [expr {$xb + 0.13}] [expr {$yj + 0.15}]
}
foreach net {ap an} s {1 2} {
    set x $xseg($s)
    via1 $x [expr {$yr - $head}]
    rect m2 [expr {$x - 0.13}] [expr {$sdbus($net) - 0.2}] [expr {$x + 0.13}] [expr {$yr - $head}]
    via2 $x $sdbus($net)
    lappend span($net) $x
}
foreach net {bp bn} s {19 20} {
    set x $xseg($s)
    via1 $x [expr {$yr - $head}]
    rect m2 [expr {$x - 0.13}] [expr {$yr - $head - 4.0}] [expr {$x + 0.13}] [expr {$yr - $head}]
    tag $net m2 $x [expr {$yr - $head - 3.8}] 1
}
foreach net {ap an} {
    set lo [tcl::mathfunc::min {*}$span($net)]
    set hi [tcl::mathfunc::max {*}$span($net)]
    rect m3 [expr {$lo - 0.25}] [expr {$sdbus($net) - 0.3}] [expr {$hi + 0.25}] [expr {$sdbus($net) + 0.3}]
    tag $net m3 [expr {$lo + 0.1}] $sdbus($net) 1
}
puts "npath: series resistors placed"

# Phase generator, NMOS row under the track channel and PMOS row over it
# A slot is one gate column, an NMOS and a PMOS or either alone, each as name W L left gate right.
# Every pin takes its own metal 2 column, so the two devices of a slot must agree on each column
# unless one of them is on its rail there.
set slots {
    {XMN78 0.42 0.15 cks_n run cks}      {XMP77 0.84 0.15 vdd run cks}
    {XMN79 0.42 0.15 cks_n q2 cks_g}     {}
    {XMN101 0.42 0.15 cks_g quiet vss}   {XMP102 0.84 0.15 vdd quiet cks_p}
    {}                                   {XMP75 0.84 0.15 cks_p q2 vdd}
    {XMN80 0.42 0.15 vss cksb cks_n}     {}
    {}                                   {XMP76 0.84 0.15 cks_p cksb cks}
    {XMN83 0.42 0.15 cksb q2b cksb_n}    {}
    {XMN103 0.42 0.15 cksb_n quiet vss}  {XMP104 0.84 0.15 vdd quiet cksb_p0}
    {}                                   {XMP81 0.84 0.15 cksb_p0 q2b vdd}
    {XMN84 0.42 0.15 vss cks cksb}       {XMP82 0.84 0.15 cksb_p0 cks cksb}
    {XMN89 0.42 0.15 vss cal cko}        {XMP85 0.84 0.15 cko_p1 cal vdd}
    {XMN90 0.42 0.15 cko run cko_n}      {}
    {XMN91 0.42 0.15 cko_n q2 cko_g}     {}
    {XMN105 0.42 0.15 cko_g quiet vss}   {}
    {XMN92 0.42 0.15 vss ckob cko_n}     {}
    {XMN96 0.42 0.15 ckob q2b ckob_n}    {}
    {XMN107 0.42 0.15 ckob_n quiet vss}  {XMP108 0.84 0.15 vdd quiet ckob_p0}
    {}                                   {XMP93 0.84 0.15 ckob_p0 q2b vdd}
    {XMN97 0.42 0.15 vss cko ckob}       {}
    {XMN98 0.42 0.15 vss cal ckob}       {XMP95 0.84 0.15 ckob_p1 cal ckob}
    {}                                   {XMP86 0.84 0.15 cko_p1 run cko}
    {}                                   {XMP87 0.84 0.15 cko_p1 q2 cko_p2}
    {}                                   {XMP106 0.84 0.15 cko_p1 quiet cko_p2}
    {}                                   {XMP88 0.84 0.15 cko_p2 ckob cko}
    {}                                   {XMP94 0.84 0.15 ckob_p0 cko ckob_p1}
    {XMN116 0.42 0.15 quiet blankb vss}  {XMP111 0.84 0.5 vdd blankb quiet_p0}
    {XMN117 0.42 0.15 vss phi4 quiet}    {}
    {}                                   {XMP112 0.84 0.5 quiet_p0 phi4 quiet_p1}
    {XMN118 0.42 0.15 vss phi2 quiet}    {}
    {}                                   {XMP113 0.84 0.5 quiet_p1 phi2 quiet_p2}
    {XMN119 0.42 0.15 vss phi1 quiet}    {}
    {}                                   {XMP114 0.84 0.5 quiet_p2 phi1 quiet_p3}
    {XMN120 0.42 0.15 vss phi3 quiet}    {XMP115 0.84 0.5 quiet_p3 phi3 quiet}
    {XMN54 0.42 0.15 vss q1 phi1}        {XMP51 1.5 0.15 phi1_p0 q1 vdd}
    {XMN55 0.42 0.15 vss q2 phi1}        {}
    {XMN56 0.42 0.15 vss holdb phi1}     {XMP53 1.5 0.15 phi1_p1 holdb phi1}
    {XMN60 0.42 0.15 vss q1b phi2}       {XMP57 1.5 0.15 phi2_p0 q1b vdd}
    {XMN61 0.42 0.15 vss q2 phi2}        {}
    {XMN62 0.42 0.15 vss holdb phi2}     {XMP59 1.5 0.15 phi2_p1 holdb phi2}
    {XMN66 0.42 0.15 vss q1b phi3}       {XMP63 1.5 0.15 phi3_p0 q1b vdd}
    {XMN67 0.42 0.15 vss q2b phi3}       {}
    {XMN68 0.42 0.15 vss holdb phi3}     {XMP65 1.5 0.15 phi3_p1 holdb phi3}
    {XMN72 0.42 0.15 vss q1 phi4}        {XMP69 1.5 0.15 phi4_p0 q1 vdd}
    {XMN73 0.42 0.15 vss q2b phi4}       {}
    {XMN74 0.42 0.15 vss holdb phi4}     {XMP71 1.5 0.15 phi4_p1 holdb phi4}
    {}                                   {XMP52 1.5 0.15 phi1_p0 q2 phi1_p1}
    {}                                   {XMP58 1.5 0.15 phi2_p0 q2 phi2_p1}
    {}                                   {XMP64 1.5 0.15 phi3_p0 q2b phi3_p1}
    {}                                   {XMP70 1.5 0.15 phi4_p0 q2b phi4_p1}
    {XMN17 0.42 0.15 q2n clkb q1_m1}     {}
    {XMN20 0.42 0.15 vss q1_m1 q1_m2}    {XMP19 0.84 0.15 vdd q1_m1 q1_m2}
    {XMN23 0.42 0.15 q1_m1 clk q1_m1_cn} {}
    {XMN24 0.42 0.15 vss q1_m2 q1_m1_cn} {XMP21 0.84 0.15 q1_m1_cp q1_m2 vdd}
    {XMN25 0.42 0.15 q1_m2 blank q1b}    {}
    {XMN28 0.42 0.15 vss q1b q1}         {XMP27 0.84 0.15 vdd q1b q1}
    {XMN31 0.42 0.15 q1b blankb q1b_cn}  {}
    {XMN32 0.42 0.15 vss q1 q1b_cn}      {XMP29 0.84 0.15 q1b_cp q1 vdd}
    {}                                   {XMP18 0.84 0.15 q1_m1 clk q2n}
    {}                                   {XMP22 0.84 0.15 q1_m1_cp clkb q1_m1}
    {}                                   {XMP26 0.84 0.15 q1b blankd q1_m2}
    {}                                   {XMP30 0.84 0.15 q1b_cp blank q1b}
    {XMN110 0.42 0.15 vss q1b q2_d}      {XMP109 0.84 0.15 vdd q1b q2_d}
    {XMN33 0.42 0.15 q2_d clkb q2_m1}    {}
    {XMN36 0.42 0.15 vss q2_m1 q2_m2}    {XMP35 0.84 0.15 vdd q2_m1 q2_m2}
    {XMN39 0.42 0.15 q2_m1 clk q2_m1_cn} {}
    {XMN40 0.42 0.15 vss q2_m2 q2_m1_cn} {XMP37 0.84 0.15 q2_m1_cp q2_m2 vdd}
    {XMN41 0.42 0.15 q2_m2 blank q2b}    {}
    {XMN44 0.42 0.15 vss q2b q2}         {XMP43 0.84 0.15 vdd q2b q2}
    {XMN47 0.42 0.15 q2b blankb q2b_cn}  {}
    {XMN48 0.42 0.15 vss q2 q2b_cn}      {XMP45 0.84 0.15 q2b_cp q2 vdd}
    {XMN50 0.42 0.15 vss q2 q2n}         {XMP49 0.84 0.15 vdd q2 q2n}
    {}                                   {XMP34 0.84 0.15 q2_m1 clk q2_d}
    {}                                   {XMP38 0.84 0.15 q2_m1_cp clkb q2_m1}
    {}                                   {XMP42 0.84 0.15 q2b blankd q2_m2}
    {}                                   {XMP46 0.84 0.15 q2b_cp blank q2b}
    {XMN2 0.65 0.15 vss ckrc ckr}        {XMP1 1.5 0.15 vdd ckrc ckr}
    {XMN100 0.42 0.15 vss ckr ckrb}      {XMP99 0.84 0.15 vdd ckr ckrb}
    {XMN5 0.42 0.15 blankb_n clk blankb} {XMP3 0.84 0.15 vdd clk blankb}
    {XMN6 0.42 0.15 vss ckrb blankb_n}   {XMP4 0.84 0.15 blankb ckrb vdd}
    {XMN8 0.42 0.15 vss blankb blank}    {XMP7 0.84 0.15 vdd blankb blank}
    {XMN10 0.42 0.15 vss blank blankd}   {XMP9 0.84 0.15 vdd blank blankd}
    {XMN13 0.42 0.15 holdb_n blankb holdb} {XMP11 0.84 0.15 vdd blankb holdb}
    {XMN14 0.42 0.15 vss run holdb_n}    {XMP12 0.84 0.15 holdb run vdd}
    {XMN16 0.42 0.15 vss clk clkb}       {XMP15 0.84 0.15 vdd clk clkb}
}
set ports {vss vdd clk run cal cks cksb cko ckob}
set yn 330.0

# Place the slots along the row and collect the pins of each net
set x 100.0
set previous {}
set devices {}
set wmax 0.0
foreach {nmos pmos} $slots {
    set off 0.46
    foreach device [list $nmos $pmos] {
        if {$device ne ""} { set off [expr {max($off, [lindex $device 2] / 2.0 + 0.385)}] }
    }
    foreach low [lrange $nmos 3 5] high [lrange $pmos 3 5] {
        if {$low ni {"" vss} && $high ni {"" vdd} && $low ne $high} { error "npath: $low and $high share a column" }
    }
    if {$previous ne ""} { set x [expr {$x + $previous + $off + 0.58}] }
    set previous $off
    foreach device [list $nmos $pmos] kind {n p} {
        if {$device eq ""} continue
        lassign $device name w l left gate right
        set xslot($name) $x
        lappend devices [list $kind $x $off {*}$device]
        if {$kind eq "p"} { set wmax [expr {max($wmax, $w)}] }
        foreach net [list $left $gate $right] dx [list -$off 0 $off] {
            if {$net ni {vss vdd}} { lappend tspan($net) [expr {$x + $dx}] }
        }
    }
}
set rowend [expr {$x + $previous}]

# Add the supply stubs, the delay RC, the dummy ring, the phase feeds and the ports
set xvss 98.5
set xvdd 99.0
set xd 97.0
set xrc [expr {ceil($rowend) + 3.0}]
set xc [expr {$xrc + 18.0}]
set hw 9.0
lappend tspan(vss) $xvss $xd $xc $xseg(0) $xseg(21)
lappend tspan(vdd) $xvdd
lappend tspan(clkb) $xrc
lappend tspan(ckrc) [expr {$xrc + 1.5}] [expr {$xc - $hw - 3.0}]
foreach net {phi1 phi2 phi3 phi4} dx {-0.5 0.5 -1.5 1.5} {
    set xf($net) [expr {$xmid + $dx}]
    lappend tspan($net) $xf($net)
}
foreach net $ports { lappend tspan($net) 88.0 }

# Put the latch capacitors in a row under the flip-flops, each fed by a metal 4 column from its track
set latches {CS1 q1_m1 CS2 q1_m2 CS3 q1 CS4 q1b CS5 q2_m1 CS6 q2_m2 CS7 q2 CS8 q2b}
set wcap 5.5
set cpitch 9.0
set ycap [expr {$yn - 5.5}]
set xcap0 [expr {($xslot(XMN17) + $xslot(XMP46)) / 2.0 - 3.5 * $cpitch}]
set xcap0 [expr {min($xcap0, $rowend - 2.5 - 7 * $cpitch)}]
set k 0
foreach {name net} $latches {
    set xcap($name) [expr {$xcap0 + $k * $cpitch}]
    lappend tspan($net) [expr {$xcap($name) - 0.73}]
    incr k
}

# Share a track between nets whose spans lie 0.8 um apart
set ych [expr {$yn + 1.6}]
set extents {}
foreach net [lsort [array names tspan]] {
    lappend extents [list [tcl::mathfunc::min {*}$tspan($net)] [tcl::mathfunc::max {*}$tspan($net)] $net]
}
set ends {}
foreach extent [lsort -real -index 0 $extents] {
    lassign $extent lo hi net
    set t 0
    while {$t < [llength $ends] && [lindex $ends $t] > $lo - 0.8} { incr t }
    if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
    set track($net) [expr {$ych + 0.8 * $t}]
}
set ytop [expr {$ych + 0.8 * [llength $ends] + $wmax + 0.3}]

# Draw the transistors and take each pin to its track
# The offsets follow the kit generator's nf 1 device with its gate contact toward the channel.
foreach device $devices {
    lassign $device kind x off name w l left gate right
    if {$kind eq "n"} {
        place sky130_fd_pr__nfet_01v8 $name $x $yn [expr {-$l / 2.0 - 0.29}] 0 w $w l $l nf 1 guard 0 topc 1 botc 0
        set ysd [expr {$yn + 0.13 + $w / 2.0}]
        set ygate [expr {$yn + $w + 0.455}]
        set yrail [expr {$yn - 0.55}]
        set rail vss
    } else {
        place sky130_fd_pr__pfet_01v8 $name $x $ytop [expr {-$l / 2.0 - 0.47}] [expr {-$w - 0.5}] w $w l $l nf 1 guard 0 topc 0 botc 1
        set ysd [expr {$ytop - $w / 2.0}]
        set ygate [expr {$ytop - $w - 0.37}]
        set yrail [expr {$ytop + 0.55}]
        set rail vdd
    }
    foreach net [list $left $gate $right] side {-1 0 1} {
        set xp [expr {$x + $side * $off}]
        if {$net eq $rail} {
            set xstrip [expr {$x + $side * ($l / 2.0 + 0.145)}]
            rect m1 [expr {$xstrip - 0.115}] $ysd [expr {$xstrip + 0.115}] $yrail
            continue
        }
        set yp $ygate
        if {$side} {
            set yp $ysd
            rect m1 [expr {$x + $side * ($l / 2.0 + 0.1)}] [expr {$yp - 0.13}] $xp [expr {$yp + 0.13}]
        }
        via1 $xp $yp
        rect m2 [expr {$xp - 0.07}] $yp [expr {$xp + 0.07}] $track($net)
        via2 $xp $track($net)
    }
}
puts "npath: phase generator placed, [llength $devices] transistors, [format %.2f [expr {$rowend - 100.0}]] um long, [llength $ends] tracks"

# Draw the supply rails, each with a tap strip on its far side
set xr1 [expr {$xvss - 0.4}]
set xr2 [expr {$rowend + 0.6}]
foreach yrail [list [expr {$yn - 0.55}] [expr {$ytop + 0.55}]] dy {-0.5 0.5} tap {psd nsd} contact {psc nsc} {
    set ytap [expr {$yrail + $dy}]
    rect m1 $xr1 [expr {$yrail - 0.25}] $xr2 [expr {$yrail + 0.25}]
    rect li $xr1 [expr {min($yrail, $ytap) - 0.085}] $xr2 [expr {max($yrail, $ytap) + 0.085}]
    rect mcon [expr {$xr1 + 0.3}] [expr {$yrail - 0.085}] [expr {$xr2 - 0.3}] [expr {$yrail + 0.085}]
    rect $contact [expr {$xr1 + 0.3}] [expr {$ytap - 0.085}] [expr {$xr2 - 0.3}] [expr {$ytap + 0.085}]
    rect $tap $xr1 [expr {$ytap - 0.085}] $xr2 [expr {$ytap + 0.085}]
}
rect nwell [expr {$xr1 - 0.5}] [expr {$ytop - $wmax - 1.0}] [expr {$xr2 + 0.5}] [expr {$ytop + 1.5}]
foreach net {vss vdd} x [list $xvss $xvdd] yrail [list [expr {$yn - 0.55}] [expr {$ytop + 0.55}]] {
    via1 $x $yrail
    rect m2 [expr {$x - 0.13}] $yrail [expr {$x + 0.13}] $track($net)
    via2 $x $track($net)
}

# Place the delay resistor and capacitor right of the row
set yrc [expr {$ych + 0.8 * [llength $ends] + 3.0}]
set len 64
set hl [expr {$len / 2.0 + 1.0}]
set yc [expr {$yrc + $hl + 1.2}]
place sky130_fd_pr__res_high_po_0p35 XRD $xrc $yc -0.175 [expr {-$hl - 1.08}] l $len guard 0
via1 $xrc [expr {$yc - $hl}]
rect m2 [expr {$xrc - 0.13}] $track(clkb) [expr {$xrc + 0.13}] [expr {$yc - $hl}]
via2 $xrc $track(clkb)
via1 $xrc [expr {$yc + $hl}]
rect m2 [expr {$xrc - 0.13}] [expr {$yc + $hl - 0.13}] [expr {$xrc + 1.63}] [expr {$yc + $hl + 0.13}]
rect m2 [expr {$xrc + 1.37}] $track(ckrc) [expr {$xrc + 1.63}] [expr {$yc + $hl + 0.13}]
via2 [expr {$xrc + 1.5}] $track(ckrc)
set yc [expr {$yrc + $hw + 4.0}]
place sky130_fd_pr__cap_mim_m3_1 XCD $xc $yc [expr {-$hw - 0.93}] [expr {-$hw - 0.2}] w 18 l 18
rect m4 [expr {$xc - $hw - 3.4}] [expr {$yc - 0.5}] [expr {$xc - $hw}] [expr {$yc + 0.5}]
set xv [expr {$xc - $hw - 3.0}]
stack $xv $yc
rect m2 [expr {$xv - 0.13}] $track(ckrc) [expr {$xv + 0.13}] $yc
via2 $xv $track(ckrc)
rect m3 [expr {$xc - 1}] [expr {$yc - $hw - 1.6}] [expr {$xc + 1}] [expr {$yc - $hw}]
via2 $xc [expr {$yc - $hw - 1.2}]
rect m2 [expr {$xc - 0.13}] $track(vss) [expr {$xc + 0.13}] [expr {$yc - $hw - 1.2}]
via2 $xc $track(vss)

# R_S end dummies to vss, so that no net of the core floats
foreach s {0 21} { via2 $xseg($s) $track(vss) }

# Dummy ring to vss
via2 $xd [expr {9 * $ypitch}]
rect m2 [expr {$xd - 0.3}] [expr {9 * $ypitch}] [expr {$xd + 0.3}] $track(vss)
via2 $xd $track(vss)

# Phase feeds down the axis to the switch gates
foreach net {phi1 phi2 phi3 phi4} {
    via3 $xf($net) $track($net)
    rect m4 [expr {$xf($net) - 0.2}] $phase($net) [expr {$xf($net) + 0.2}] $track($net)
    stack $xf($net) $phase($net)
    lappend pspan($net) $xf($net)
    set lo [tcl::mathfunc::min {*}$pspan($net)]
    set hi [tcl::mathfunc::max {*}$pspan($net)]
    rect m2 [expr {$lo - 0.2}] [expr {$phase($net) - 0.15}] [expr {$hi + 0.2}] [expr {$phase($net) + 0.15}]
}

# Latch capacitors, top plate to the latch on metal 4 and bottom plate to the vss rail
# The cell's origin sits 0.73 um right of the top plate's centre, and its bottom plate comes up
# to metal 4 in a strip on the right side.
foreach {name net} $latches {
    set x $xcap($name)
    place sky130_fd_pr__cap_mim_m3_1 $name $x $ycap -3.68 -2.95 w $wcap l $wcap
    set xt [expr {$x - 0.73}]
    rect m4 [expr {$xt - 0.2}] [expr {$ycap + 2.3}] [expr {$xt + 0.2}] $track($net)
    via3 $xt $track($net)
    set xb [expr {$x + 2.7}]
    set yb [expr {$ycap + 2.5}]
    via2 $xb $yb
    rect m2 [expr {$xb - 0.13}] $yb [expr {$xb + 0.13}] [expr {$yn - 0.55}]
    via1 $xb [expr {$yn - 0.55}]
}
puts "npath: [expr {[llength $latches] / 2}] latch capacitors placed"

# Channel tracks with their names
foreach net [lsort [array names tspan]] {
    set lo [tcl::mathfunc::min {*}$tspan($net)]
    set hi [tcl::mathfunc::max {*}$tspan($net)]
    rect m3 [expr {$lo - 0.25}] [expr {$track($net) - 0.2}] [expr {$hi + 0.25}] [expr {$track($net) + 0.2}]
    tag $net m3 [expr {$lo + 0.1}] $track($net) [expr {$net in $ports}]
}
puts "npath: wiring done"

# Write the views
finish npath $out $out

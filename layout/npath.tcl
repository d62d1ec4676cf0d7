# Four-path core layout

set out [lindex $argv end]
if {$out eq "" || [string match *.tcl $out]} { set out build/layout }
set lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
puts "npath: building into $out"

drc off
snap internal
load npath -silent
cellname rename npath npath

# Drawing helpers in microns
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc cbox {x y w h} {
    box values [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
}
proc mcon {x y} { cbox $x $y 0.17 0.17; sky130::mcon_draw vert }
proc via1 {x y} { cbox $x $y 0.26 0.26; sky130::via1_draw }
proc via1v {x y} {
    cbox $x $y 0.26 0.26
    paint via1
    cbox $x $y 0.26 0.36
    paint m1
    paint m2
}
proc via2 {x y} { cbox $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { cbox $x $y 0.32 0.32; sky130::via3_draw }
proc stack {x y} {
    cbox $x $y 0.6 0.6
    paint m3
    via3 $x $y
    via2 $x $y
}
proc tag {name layer x y {port 0}} {
    cbox $x $y 0.1 0.1
    label $name c $layer
    if {$port} { port make }
}
proc place {gen name x y bbx bby args} {
    box values [um [expr {$x + $bbx}]] [um [expr {$y + $bby}]] [um [expr {$x + $bbx}]] [um [expr {$y + $bby}]]
    magic::gencell sky130::$gen $name {*}$args
}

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

# Phase generator row
set cells {
    tap1 tapvpwrvgnd_1 {}
    x1 inv_1 {A ckr Y ckrb}
    x2 nand2_1 {A clk B ckrb Y blankb}
    x3 nand2_1 {A blankb B run Y hold}
    x4 dfrbp_1 {CLK hold D q2b RESET_B run Q q1 Q_N q1b}
    x5 dfrbp_1 {CLK hold D q1 RESET_B run Q q2 Q_N q2b}
    tap2 tapvpwrvgnd_1 {}
    x6 nor3_1 {A q1 B q2 C hold Y phi1}
    x7 nor3_1 {A q1b B q2 C hold Y phi2}
    x8 nor3_1 {A q1b B q2b C hold Y phi3}
    x9 nor3_1 {A q1 B q2b C hold Y phi4}
    tap3 tapvpwrvgnd_1 {}
    x10 inv_1 {A q2r Y q2db}
    x11 inv_1 {A q2db Y q2d}
    x12 a22oi_1 {A1 run A2 q2d B1 run B2 cksb Y cks}
    x13 nor2_1 {A q2db B cks Y cksb}
    x14 a221oi_1 {A1 run A2 q2d B1 run B2 ckob C1 cal Y cko}
    x15 nor3_1 {A q2db B cko C cal Y ckob}
    tap4 tapvpwrvgnd_1 {}
}
set nets {vss vdd clk run cal ckr ckrb blankb hold q1 q1b q2 q2b phi1 phi2 phi3 phi4 q2r q2db q2d cks cksb cko ckob}
set ports {vss vdd clk run cal cks cksb cko ckob}
set yrow 330.0
set ych 334.5
set t 0
foreach net $nets { set track($net) [expr {$ych + 0.8 * $t}]; incr t }

# Read pin shapes from the kit LEF
set fh [open $lef]
set leftext [read $fh]
close $fh
proc pins {macro} {
    global leftext
    set start [string first "MACRO sky130_fd_sc_hd__$macro\n" $leftext]
    set stop [string first "END sky130_fd_sc_hd__$macro\n" $leftext $start]
    set body [string range $leftext $start $stop]
    set result {}
    set pin ""
    set layer ""
    foreach line [split $body \n] {
        set line [string trim $line]
        if {[regexp {^PIN (\S+)} $line -> pin]} { set layer "" }
        if {[regexp {^OBS} $line]} { set pin "" }
        if {[regexp {^LAYER (\S+)} $line -> layer]} {}
        if {$pin ne "" && $layer eq "li1" && [regexp {^RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $pin [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

# Candidate access points on a pin, clear of the rails and of the flop's own metal 1
proc candidates {rects target macro} {
    set result {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x2 - $x1 < 0.1699 || $y2 - $y1 < 0.1699} continue
        for {set y [expr {$y1 + 0.085}]} {$y <= $y2 - 0.085 + 1e-6} {set y [expr {$y + 0.1}]} {
            if {$y < 0.55 || $y > 2.19} continue
            for {set x [expr {$x1 + 0.085}]} {$x <= $x2 - 0.085 + 1e-6} {set x [expr {$x + 0.05}]} {
                lappend result [list $x $y [expr {abs($y - $target)}]]
            }
        }
    }
    return $result
}

# Permutations of a short list
proc permutations {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
}

# Margin of a point against the stubs already placed
proc clearance {x y taken} {
    set margin 10.0
    foreach point $taken {
        lassign $point tx ty
        set need [expr {abs($ty - $y) < 0.5 ? 0.42 : 0.36}]
        set margin [expr {min($margin, abs($tx - $x) - $need)}]
    }
    return $margin
}

set x 100.0
set stubs {}
set joins {x12 {1.115 1.595} x14 {1.555 2.0725}}
set widths {tapvpwrvgnd_1 0.46 inv_1 1.38 nand2_1 1.38 dfrbp_1 10.58 nor3_1 1.84 nor2_1 1.38 a22oi_1 2.76 a221oi_1 3.22}

# Fixed flop access as x, via y and contact y
# The flop's own metal 1 at y 1.075 to 1.305 leaves no room for a via on CLK, so CLK is
# contacted at y 1.1 and jogged down on metal 1 to a via at y 0.7. RESET_B is a metal 1 pin.
set access {dfrbp_1 {CLK {0.2 0.7 1.1} D {1.6 0.74 0.74} RESET_B {7.19 1.1 {}} Q {8.8 2.0 2.0} Q_N {10.3 2.0 2.0}}}
foreach {inst macro conn} $cells {
    box values [um $x] [um $yrow] [um $x] [um $yrow]
    getcell sky130_fd_sc_hd__$macro
    identify $inst
    set shapes [pins $macro]
    set keepout {}

    # Join a second input on the same net with metal 1 to save a stub
    if {[dict exists $joins $inst]} {
        lassign [dict get $joins $inst] xa xb
        mcon [expr {$x + $xa}] [expr {$yrow + 0.8}]
        mcon [expr {$x + $xb}] [expr {$yrow + 0.8}]
        rect m1 [expr {$x + $xa - 0.145}] [expr {$yrow + 0.685}] [expr {$x + $xb + 0.145}] [expr {$yrow + 0.915}]
        set keepout [list [expr {$xa - 0.5}] [expr {$xb + 0.5}]]
        set px [expr {$x + $xa}]
        set py [expr {$yrow + 0.8}]
        via1v $px $py
        rect m2 [expr {$px - 0.07}] $py [expr {$px + 0.07}] $track([dict get $conn A1])
        via2 $px $track([dict get $conn A1])
        lappend tspan([dict get $conn A1]) $px
        lappend stubs [list $px $py]
        dict unset conn A1
        dict unset conn B1
    }
    set pinlist {}
    foreach {pin net} $conn { lappend pinlist $pin }
    set bestset {}
    set bestmin -1e9
    set perms [lrange [permutations $pinlist] 0 119]
    if {[dict exists $access $macro]} {
        set perms {}
        set bestmin 10.0
        foreach {pin net} $conn {
            lassign [dict get $access $macro $pin] ax ay
            set point [list [expr {$x + $ax}] [expr {$yrow + $ay}]]
            set bestmin [expr {min($bestmin, [clearance {*}$point [concat $stubs [dict values $bestset]]])}]
            dict set bestset $pin $point
        }
    }
    foreach perm $perms {
        set chosen {}
        set worst 1e9
        foreach pin $perm {
            set target [expr {[lsearch {Y Q Q_N} $pin] >= 0 ? 2.0 : 1.05}]
            set best {}
            set score -1e9
            foreach c [candidates [dict get $shapes $pin] $target $macro] {
                lassign $c cx cy off
                if {$keepout ne "" && $cx > [lindex $keepout 0] && $cx < [lindex $keepout 1] && $cy < 1.23} continue
                set m [clearance [expr {$x + $cx}] [expr {$yrow + $cy}] [concat $stubs [dict values $chosen]]]
                set v [expr {min($m, 0.1) - 0.02 * $off}]
                if {$v > $score} { set score $v; set best [list [expr {$x + $cx}] [expr {$yrow + $cy}]]; set bm $m }
            }
            dict set chosen $pin $best
            set worst [expr {min($worst, $bm)}]
        }
        if {$worst > $bestmin} { set bestmin $worst; set bestset $chosen }
        if {$bestmin >= 0.1} break
    }
    if {$bestmin < 0} { puts "npath: warning, pins of $inst are crowded ($bestmin) $bestset" }
    set chosen [dict values $bestset]
    foreach {pin net} $conn {
        lassign [dict get $bestset $pin] px py
        if {[dict exists $access $macro]} {
            set cy [lindex [dict get $access $macro $pin] 2]
            if {$cy ne ""} { mcon $px [expr {$yrow + $cy}] }
            if {$cy ne "" && abs($yrow + $cy - $py) > 1e-6} {
                rect m1 [expr {$px - 0.13}] [expr {$py - 0.18}] [expr {$px + 0.13}] [expr {$yrow + $cy + 0.145}]
            }
        } else {
            mcon $px $py
        }
        via1v $px $py
        rect m2 [expr {$px - 0.07}] $py [expr {$px + 0.07}] $track($net)
        via2 $px $track($net)
        lappend tspan($net) $px
    }
    set stubs [concat $stubs $chosen]
    if {$inst eq "tap1"} { set vssx [expr {$x + 0.23}]; lappend stubs [list $vssx $yrow] }
    if {$inst eq "tap2"} { set vddx [expr {$x + 0.23}]; lappend stubs [list $vddx [expr {$yrow + 2.72}]] }
    if {![string match tap* $inst]} {
        box values [um [expr {$x + [dict get $widths $macro]}]] [um $yrow] [um [expr {$x + [dict get $widths $macro]}]] [um $yrow]
        getcell sky130_fd_sc_hd__fill_1
        set x [expr {$x + 0.46}]
    }
    set x [expr {$x + [dict get $widths $macro]}]
}
set rowend $x
puts "npath: phase generator row placed, [format %.2f [expr {$rowend - 100.0}]] um long"

# Supply stubs from the rails at the taps
via1 $vssx $yrow
rect m2 [expr {$vssx - 0.13}] $yrow [expr {$vssx + 0.13}] $track(vss)
via2 $vssx $track(vss)
lappend tspan(vss) $vssx
via1 $vddx [expr {$yrow + 2.72}]
rect m2 [expr {$vddx - 0.13}] [expr {$yrow + 2.72}] [expr {$vddx + 0.13}] $track(vdd)
via2 $vddx $track(vdd)
lappend tspan(vdd) $vddx

# Delay resistors and capacitors right of the row
set xrc [expr {ceil($rowend) + 2.0}]
set yrc [expr {$ych + 0.8 * [llength $nets] + 3.0}]
foreach name {XRD XRE} len {76 36} low {clk q2} high {ckr q2r} {
    set hl [expr {$len / 2.0 + 1.0}]
    set yc [expr {$yrc + $hl + 1.2}]
    place sky130_fd_pr__res_high_po_0p35 $name $xrc $yc -0.175 [expr {-$hl - 1.08}] l $len guard 0
    via1 $xrc [expr {$yc - $hl}]
    rect m2 [expr {$xrc - 0.13}] $track($low) [expr {$xrc + 0.13}] [expr {$yc - $hl}]
    via2 $xrc $track($low)
    lappend tspan($low) $xrc
    via1 $xrc [expr {$yc + $hl}]
    rect m2 [expr {$xrc - 0.13}] [expr {$yc + $hl - 0.13}] [expr {$xrc + 1.63}] [expr {$yc + $hl + 0.13}]
    rect m2 [expr {$xrc + 1.37}] $track($high) [expr {$xrc + 1.63}] [expr {$yc + $hl + 0.13}]
    via2 [expr {$xrc + 1.5}] $track($high)
    lappend tspan($high) [expr {$xrc + 1.5}]
    set xrc [expr {$xrc + 4.0}]
}
set xc [expr {$xrc + 14.0}]
foreach name {XCD XCE} size {18 16} net {ckr q2r} {
    set hw [expr {$size / 2.0}]
    set yc [expr {$yrc + $hw + 4.0}]
    place sky130_fd_pr__cap_mim_m3_1 $name $xc $yc [expr {-$hw - 0.93}] [expr {-$hw - 0.2}] w $size l $size
    rect m4 [expr {$xc - $hw - 3.4}] [expr {$yc - 0.5}] [expr {$xc - $hw}] [expr {$yc + 0.5}]
    set xv [expr {$xc - $hw - 3.0}]
    stack $xv $yc
    rect m2 [expr {$xv - 0.13}] $track($net) [expr {$xv + 0.13}] $yc
    via2 $xv $track($net)
    lappend tspan($net) $xv
    rect m3 [expr {$xc - 1}] [expr {$yc - $hw - 1.6}] [expr {$xc + 1}] [expr {$yc - $hw}]
    via2 $xc [expr {$yc - $hw - 1.2}]
    rect m2 [expr {$xc - 0.13}] $track(vss) [expr {$xc + 0.13}] [expr {$yc - $hw - 1.2}]
    via2 $xc $track(vss)
    lappend tspan(vss) $xc
    set xc [expr {$xc + $size + 8.0}]
}

# Dummy ring to vss
set xd 97.0
via2 $xd [expr {9 * $ypitch}]
rect m2 [expr {$xd - 0.3}] [expr {9 * $ypitch}] [expr {$xd + 0.3}] $track(vss)
via2 $xd $track(vss)
lappend tspan(vss) $xd

# Phase feeds down the axis to the switch gates
foreach net {phi1 phi2 phi3 phi4} dx {-0.5 0.5 -1.5 1.5} {
    set xf [expr {$xmid + $dx}]
    via3 $xf $track($net)
    rect m4 [expr {$xf - 0.2}] $phase($net) [expr {$xf + 0.2}] $track($net)
    stack $xf $phase($net)
    lappend tspan($net) $xf
    lappend pspan($net) $xf
    set lo [tcl::mathfunc::min {*}$pspan($net)]
    set hi [tcl::mathfunc::max {*}$pspan($net)]
    rect m2 [expr {$lo - 0.2}] [expr {$phase($net) - 0.15}] [expr {$hi + 0.2}] [expr {$phase($net) + 0.15}]
}

# Channel tracks with their names
foreach net $nets {
    set lo [tcl::mathfunc::min {*}$tspan($net)]
    set hi [tcl::mathfunc::max {*}$tspan($net)]
    if {[lsearch $ports $net] >= 0} { set lo [expr {min($lo, 88.0)}] }
    rect m3 [expr {$lo - 0.25}] [expr {$track($net) - 0.2}] [expr {$hi + 0.25}] [expr {$track($net) + 0.2}]
    tag $net m3 [expr {$lo + 0.1}] $track($net) [expr {[lsearch $ports $net] >= 0}]
}
puts "npath: wiring done"

# Write the views
select top cell
expand
file mkdir $out
gds write $out/npath.gds
cd $out
writeall force
puts "npath: wrote $out/npath.mag and $out/npath.gds"
quit -noprompt

# Layout drawing helpers

# Open a cell and return the output folder given on the command line
proc begin {cell} {
    global argv
    set out [lindex $argv end]
    if {$out eq "" || [string match *.tcl $out]} { set out build/layout }
    puts "$cell: building into $out"
    drc off
    snap internal
    load $cell -silent
    cellname rename $cell $cell
    return $out
}

# Draw in microns
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc cbox {x y w h} {
    box values [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
}
proc via1 {x y} { cbox $x $y 0.26 0.26; sky130::via1_draw }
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

# Write the GDS into the output folder and the Magic views into their own, then leave
proc finish {cell out views} {
    select top cell
    expand
    file mkdir $out
    gds write $out/$cell.gds
    cd $views
    writeall force
    puts "$cell: wrote $views/$cell.mag and $out/$cell.gds"
    quit -noprompt
}

# Drawing procedures shared by the layout scripts of anaswitch-hold (layout/th_core.tcl,
# layout/bias.tcl), which `source` this file: rectangles on the 5 nm grid, wires, the kit's via
# procedures, the kit's device generators placed by their centre, source/drain buses and taps.
# Coordinates in um; the calling script sets `snap internal` and `units internal` (the kit's via
# procedures read box sizes in internal units).

proc g {v} { expr {round($v/0.005)*0.005} }   ;# onto the 5 nm grid
proc b {x1 y1 x2 y2} { box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um }
proc rect {layer x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; paint $layer }
# horizontal and vertical wires of width w centred on y (or x)
proc hw {layer x1 x2 y {w 0.4}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {min($x1,$x2)}] [expr {$y-$h}] [expr {max($x1,$x2)}] [expr {$y+$h}]
}
proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)}] [expr {$x+$h}] [expr {max($y1,$y2)}]
}
# a via n (Metal<n> to Metal<n+1>) centred at (x, y), drawn by the kit's procedure
proc via {n x y} {
    b [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    sg13g2::via${n}_draw
}
# a stack of vias from Metal<lo> to Metal<hi> at (x, y); the metals between get a 0.4 um pad
# (minimum area 0.144 um2)
proc stack {lo hi x y} {
    for {set n $lo} {$n < $hi} {incr n} {
        via $n $x $y
        if {$n > $lo} { rect m$n [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
    }
}
# TopMetal1 to Metal4 at (x, y): TopVia1 (via5) there, via4 0.8 um below on a Metal5 pad
proc down64 {x y} {
    b [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    sg13g2::via5_draw
    rect m5 [expr {$x-0.31}] [expr {$y-0.95}] [expr {$x+0.31}] [expr {$y-0.2}]
    via 4 $x [expr {$y-0.8}]
}
# a label (a port of the cell) on a metal at (x, y)
proc port {name layer x y} {
    b [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $name c $layer
}
# a device from the kit's generator with its own origin (the device's centre) at (cx, cy);
# orient 0 (gates on top) or 180 (gates at the bottom)
proc dev {inst gen params cx cy {orient 0}} {
    b 0 0 0 0
    magic::gencell sg13g2::$gen $inst {*}$params
    set def [instance list celldef $inst]
    select cell $inst
    delete
    box position ${cx}um ${cy}um
    getcell $def $orient child 0 0
    identify $inst
    select clear
}
# x of source/drain strip k (0..nf) of a device of nf fingers of length l centred at cx
proc sx {cx nf l k} { expr {$cx + ($k - $nf/2.0) * ($l + 0.38)} }
# x of the centre of finger j (0..nf-1): its gate contact
proc fx {cx nf l j} { expr {$cx + ($j + 0.5 - $nf/2.0) * ($l + 0.38)} }
# via2 on the strips k of a device (list ks) at height y, and a Metal3 bus over them
proc bus {cx nf l ks y {w 0.4}} {
    set xs {}
    foreach k $ks { set x [sx $cx $nf $l $k]; via 2 $x $y; lappend xs $x }
    hw m3 [expr {[tcl::mathfunc::min {*}$xs]-0.145}] [expr {[tcl::mathfunc::max {*}$xs]+0.145}] $y $w
}
proc evens {n} { set r {}; for {set k 0} {$k <= $n} {incr k 2} { lappend r $k }; return $r }
proc odds {n}  { set r {}; for {set k 1} {$k <= $n} {incr k 2} { lappend r $k }; return $r }
proc all {n}   { set r {}; for {set k 0} {$k <= $n} {incr k} { lappend r $k }; return $r }
# a tap strip: diffusion (nsd in a well, psd in the substrate), one contact strip, Metal1 over it
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    rect m1 [expr {$x1+0.02}] [expr {$y1+0.02}] [expr {$x2-0.02}] [expr {$y2-0.02}]
}

# the end of a layout script: Magic's DRC count and findings in the log (`make layout` prints the
# count), then build/layout/CELL.mag and CELL.gds
proc finish {cell} {
    select top cell
    drc catchup
    drc check
    drc catchup
    set n [drc listall count total]
    puts "$cell: Magic DRC $n"
    foreach {why boxes} [drc listall why] { puts "  DRC: $why ([llength $boxes]) [lindex $boxes 0]" }
    file mkdir build/layout
    cd build/layout
    save $cell
    gds write $cell.gds
    cd ../..
}

# anaswitch_hold: the macro, the four drawn leaf cells assembled (IHP SG13G2, Magic; no router).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/anaswitch_hold.tcl   (run from the project's root: `make layout`, after the leaves)
#
# Reads the leaves' GDS (build/layout/{th_core,bootswitch,phasegen,bias}.gds, read-only, so that
# each is written back unchanged) and writes build/layout/anaswitch_hold.gds, .mag and .lef.
# Plan (Architecture, section 10); x = 0 is th_core's centre line, y = 0 the macro's bottom edge,
# units um, y upwards:
#   row of the core   bootswitch+ (xswp) | th_core (xcore) | bootswitch- (xswn, the + cell mirrored
#                     about a vertical axis), bottoms aligned; VGP and VGN cross the 3 um gaps on
#                     Metal3 at the switches' VG height (VGN jogs on Metal4 to th_core's VGN track),
#                     nothing else beside them; WP and WN leave th_core into the gaps, where they are
#                     labelled; th_core's VSS bus drops on Metal4 in each gap to the VSS lane
#   channel           Metal3 lanes under th_core, top down: VSS, VDD, VBP, PON | GON, TRKB, TRKB's
#                     centre, TRK, TRK's centre; Metal4 risers from phasegen's pins below and to
#                     th_core's pins above. TRK and TRKB each leave their one driver at x = 0 and
#                     reach both switches' pins at x = -+(pin) over equal lengths
#   phasegen (xpg)    centred under th_core, its drivers' pins up
#   bias (xbias)      centred at the bottom; VBP rises on Metal4 left of phasegen to its lane
#   rings             a p-tap ring (VSS) on the edge; Metal5 rings VSS (outer, over the p-tap ring,
#                     with via stacks onto it) and VDD (inner); every leaf's VDD and VSS strapped out
#                     to them on Metal3
#   ports             INP (Metal3, left edge), INN (Metal3, right edge), CLK (Metal3, left edge),
#                     OUTP and OUTN (Metal4, top edge: th_core's own pins carried up), IREF (Metal4,
#                     bottom edge), VSS (the Metal5 ring on the edge), VDD (a Metal4 tab from the
#                     VDD ring to the bottom edge); the inner nets that benches probe are labelled
#                     on the top cell's straps: VBP, VGP, VGN, PON, GON, TRK, TRKB, WP, WN
# The leaves' pins are read from their labels (the pins that their scripts' headers list) where the
# label sits on the pin's metal at the cell's edge; th_core's edge pins (layout/th_core.tcl) are at
# fixed places: VGP, WP left at y 17.0, 8.7; VGN, WN right at 16.2, 9.6; OUTP, OUTN up at x -+14.7;
# VDD, VBP, PON, GON down at x 0, -8.82, -4.41, 4.41; its VSS bus at y 13.8 to the ring at x -+35.2.

source layout/draw.tcl
crashbackups stop
drc off

# ---- the leaves ---------------------------------------------------------------------------------
gds readonly true
gds noduplicates true
foreach c {th_core bootswitch phasegen bias} {
    if {![file exists build/layout/$c.gds]} { error "no build/layout/$c.gds: make the leaves first" }
    gds read [file normalize build/layout/$c.gds]
    if {[cellname list exists $c] eq 0} { error "build/layout/$c.gds holds no cell $c" }
}
snap internal
units internal
set um 0.005                                     ;# one internal unit
# a leaf's bounding box {x1 y1 x2 y2} and its labels' centres, in um of its own coordinates
proc bbox {cell} {
    global um
    load $cell
    select top cell
    set v [box values]
    select clear
    return [lmap x $v {expr {$x*$um}}]
}
proc lab {cell name} {
    # from the leaf's .mag, which its script saved beside its GDS (rlabel lines, internal units)
    global um
    set f [open build/layout/$cell.mag]
    set text [read $f]
    close $f
    foreach line [split $text "\n"] {
        if {[lindex $line 0] in {rlabel flabel} && [lindex $line end] eq $name} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            return [list [expr {($x1+$x2)/2.0*$um}] [expr {($y1+$y2)/2.0*$um}]]
        }
    }
    error "no label $name in build/layout/$cell.mag"
}
set bbC [bbox th_core] ; set bbS [bbox bootswitch] ; set bbP [bbox phasegen] ; set bbB [bbox bias]
foreach n {IN VDD VSS VG TRK TRKB} { set S($n) [lab bootswitch $n] }
foreach n {PON GON TRK TRKB CLK VDD VSS} { set P($n) [lab phasegen $n] }
puts "leaves: th_core $bbC bootswitch $bbS phasegen $bbP bias $bbB"
puts "switch pins: [array get S]"
puts "phasegen pins: [array get P]"

cellname create anaswitch_hold
load anaswitch_hold
snap internal
units internal
# a leaf placed with its own point (0, 0) at (x, y) in um; orient 0, or h (mirrored left to right)
proc place {cell inst x y {orient 0}} {
    b $x $y $x $y
    getcell $cell $orient child 0 0
    identify $inst
    select clear
}

# ---- floorplan ----------------------------------------------------------------------------------
set gap 3.0                                      ;# between th_core and each switch
set yBias 6.5                                    ;# bias's bottom: inside the rings (0 .. 5)
set yPg [expr {$yBias + [lindex $bbB 3] + 2.0}]  ;# phasegen's bottom, 2 um over bias
set yPgT [expr {$yPg + [lindex $bbP 3]}]         ;# its top edge
# channel lanes (Metal3), from phasegen's top up: TRK's centre, TRK, TRKB's centre, TRKB,
# PON | GON, VBP, VDD, VSS; then th_core's bottom
set yT1 [expr {$yPgT + 1.0}] ; set yT [expr {$yPgT + 2.0}]
set yB1 [expr {$yPgT + 3.0}] ; set yB [expr {$yPgT + 4.0}]
set yPG [expr {$yPgT + 5.0}] ; set yVB [expr {$yPgT + 6.0}]
set yVD [expr {$yPgT + 7.0}] ; set yVS [expr {$yPgT + 7.8}]
set yC [expr {$yPgT + 8.6}]                      ;# th_core's bottom (its own y = 0), and the switches'
# x: th_core centred on 0; the + switch's right edge at th_core's left edge - gap
set xSp [expr {[lindex $bbC 0] - $gap - [lindex $bbS 2]}]     ;# xswp's own x = 0
set xSn [expr {-$xSp}]                                         ;# xswn's (mirrored) x = 0
set xPg [expr {-([lindex $bbP 0] + [lindex $bbP 2])/2.0}]      ;# phasegen centred
set xBi [expr {-([lindex $bbB 0] + [lindex $bbB 2])/2.0}]      ;# bias centred
# the rings: the macro's edge at xE (both sides) and yE (top); VSS ring 0 .. 2 um in from the edge,
# VDD ring 3 .. 5 um in
set xE [expr {$xSn - [lindex $bbS 0] + 6.3}]
set yE [expr {$yC + [lindex $bbC 3] + 6.3}]
set rS 1.0 ; set rD 4.0                          ;# ring centre lines, in from the edge

place th_core xcore 0 $yC
place bootswitch xswp $xSp $yC
place bootswitch xswn $xSn $yC h
place phasegen xpg $xPg $yPg
place bias xbias $xBi $yBias

# pins in the macro's coordinates
proc at+ {xy dx dy} { list [expr {[lindex $xy 0]+$dx}] [expr {[lindex $xy 1]+$dy}] }
proc atm {xy dx dy} { list [expr {$dx-[lindex $xy 0]}] [expr {[lindex $xy 1]+$dy}] }
foreach n {IN VDD VSS VG TRK TRKB} {
    set Sp($n) [at+ $S($n) $xSp $yC]
    set Sn($n) [atm $S($n) $xSn $yC]
}
foreach n {PON GON TRK TRKB CLK VDD VSS} { set Pg($n) [at+ $P($n) $xPg $yPg] }
set xSpR [expr {$xSp + [lindex $bbS 2]}]         ;# the + switch's inner (right) edge
set xSpL [expr {$xSp + [lindex $bbS 0]}]         ;# its outer (left) edge
set xCL [lindex $bbC 0] ; set xCR [lindex $bbC 2]
set xPgL [expr {$xPg + [lindex $bbP 0]}] ; set xPgR [expr {$xPg + [lindex $bbP 2]}]
set yBiT [expr {$yBias + [lindex $bbB 3]}]

proc x {xy} { lindex $xy 0 }
proc y {xy} { lindex $xy 1 }

# ---- rings --------------------------------------------------------------------------------------
tap p -$xE 0 $xE 0.4
tap p -$xE [expr {$yE-0.4}] $xE $yE
tap p -$xE 0 [expr {-$xE+0.4}] $yE
tap p [expr {$xE-0.4}] 0 $xE $yE
proc ring5 {c w} {
    global xE yE
    set h [expr {$w/2.0}]
    rect m5 [expr {-$xE+$c-$h}] [expr {$c-$h}] [expr {$xE-$c+$h}] [expr {$c+$h}]
    rect m5 [expr {-$xE+$c-$h}] [expr {$yE-$c-$h}] [expr {$xE-$c+$h}] [expr {$yE-$c+$h}]
    rect m5 [expr {-$xE+$c-$h}] [expr {$c-$h}] [expr {-$xE+$c+$h}] [expr {$yE-$c+$h}]
    rect m5 [expr {$xE-$c-$h}] [expr {$c-$h}] [expr {$xE-$c+$h}] [expr {$yE-$c+$h}]
}
ring5 $rS 2.0
ring5 $rD 2.0
# the VSS ring onto the p-tap ring: via stacks along each side, clear of the straps that cross
set keep {}                                      ;# {x or y} of crossings, filled below
proc vssties {} {
    global xE yE keep
    for {set x [expr {-$xE+2.0}]} {$x < $xE-1.9} {set x [expr {$x+8.0}]} {
        foreach y [list 0.2 [expr {$yE-0.2}]] {
            set ok 1
            foreach k $keep { if {[lindex $k 0] eq "x" && abs([lindex $k 1]-$x) < 1.5} { set ok 0 } }
            if {$ok} { stack 1 5 $x $y }
        }
    }
    for {set y 2.0} {$y < $yE-1.9} {set y [expr {$y+8.0}]} {
        foreach x [list [expr {-$xE+0.2}] [expr {$xE-0.2}]] {
            set ok 1
            foreach k $keep { if {[lindex $k 0] eq "y" && abs([lindex $k 1]-$y) < 1.5} { set ok 0 } }
            if {$ok} { stack 1 5 $x $y }
        }
    }
}
# a Metal3 strap from (x1, y) to a ring's side line at x2, onto the ring (via3, via4)
proc toring {x1 y x2 {w 0.4}} {
    hw m3 $x1 $x2 $y $w
    stack 3 5 $x2 $y
}

# ---- the core's row -----------------------------------------------------------------------------
# VGP: the switch's VG pin straight into th_core's VGP track (both at y + 17.0)
set yVGP [y $Sp(VG)]
hw m3 [expr {$xSpR-0.3}] [expr {$xCL+0.3}] $yVGP 0.4
port VGP m3 [expr {($xSpR+$xCL)/2.0}] $yVGP
# VGN: the mirrored switch's VG at the same height, th_core's VGN track at y + 16.2: a Metal4 jog
# in the gap's middle
set yVGN [expr {$yC + 16.2}]
set xJ [expr {($xCR - $xSpR)/2.0}]                ;# the right gap's middle
hw m3 $xJ [expr {-$xSpR+0.3}] $yVGP 0.4
via 3 $xJ $yVGP ; via 3 $xJ $yVGN
vw m4 $xJ $yVGN $yVGP 0.3
hw m3 [expr {$xCR-0.3}] $xJ $yVGN 0.4
port VGN m3 [expr {($xJ-$xSpR)/2.0}] $yVGP
# WP and WN: th_core's well tracks out into the gaps, labelled there
hw m3 [expr {$xCL+0.3}] [expr {$xCL-1.2}] [expr {$yC+8.7}] 0.4
port WP m3 [expr {$xCL-0.9}] [expr {$yC+8.7}]
hw m3 [expr {$xCR-0.3}] [expr {$xCR+1.2}] [expr {$yC+9.6}] 0.4
port WN m3 [expr {$xCR+0.9}] [expr {$yC+9.6}]
# th_core's VSS bus: out of each side into the gap, down on Metal4 to the VSS lane
foreach s {-1 1} {
    set xd [expr {$s*($xCR - $xSpR)/2.0}]        ;# the gap's middle
    hw m3 [expr {$s*35.0}] $xd [expr {$yC+13.8}] 0.4
    via 3 $xd [expr {$yC+13.8}]
    vw m4 $xd $yVS [expr {$yC+13.8}] 0.4
    via 3 $xd $yVS
}
# the switches' outer pins: IN to the macro's edge (INP, INN), VDD and VSS onto their rings
foreach s {-1 1} side {p n} {
    if {$s < 0} { array set pin [array get Sp] ; set xo [expr {$xSpL+0.3}] } else {
        array set pin [array get Sn] ; set xo [expr {-$xSpL-0.3}] }
    hw m3 $xo [expr {$s*$xE}] [y $pin(IN)] 0.3
    toring $xo [y $pin(VDD)] [expr {$s*($xE-$rD)}] 0.3
    toring $xo [y $pin(VSS)] [expr {$s*($xE-$rS)}] 0.3
    lappend keep [list y [y $pin(IN)]] [list y [y $pin(VDD)]] [list y [y $pin(VSS)]]
}
port INP m3 [expr {-$xE+0.1}] [y $Sp(IN)]
port INN m3 [expr {$xE-0.1}] [y $Sn(IN)]
# OUTP, OUTN: th_core's pins carried up to the macro's top edge
foreach n {OUTP OUTN} xo {-14.7 14.7} {
    vw m4 $xo [expr {$yC + [lindex $bbC 3] - 0.3}] $yE 0.4
    port $n m4 $xo [expr {$yE-0.1}]
    lappend keep [list x $xo]
}

# ---- the channel --------------------------------------------------------------------------------
# VSS and VDD lanes across to the rings; th_core's VDD pin (x 0) onto its lane
foreach s {-1 1} {
    toring 0 $yVS [expr {$s*($xE-$rS)}]
    toring 0 $yVD [expr {$s*($xE-$rD)}]
    lappend keep [list y $yVS] [list y $yVD]
}
via 3 0 $yVD
vw m4 0 $yVD [expr {$yC+0.3}] 0.4
# PON and GON: phasegen's pins up to their lane, across, up to th_core's pins
foreach n {PON GON} xc {-4.41 4.41} {
    set xp [x $Pg($n)]
    vw m4 $xp [expr {$yPgT-0.3}] $yPG 0.3
    via 3 $xp $yPG
    hw m3 $xp $xc $yPG 0.4
    via 3 $xc $yPG
    vw m4 $xc $yPG [expr {$yC+0.3}] 0.4
    port $n m3 [expr {($xp+$xc)/2.0}] $yPG
}
# TRK and TRKB: from the driver's pin to x = 0 on a short lane, up to the main lane at x = 0,
# which runs to both switches' pins, the same length each way
foreach n {TRK TRKB} yc [list $yT1 $yB1] ym [list $yT $yB] {
    set xp [x $Pg($n)]
    set xs [expr {-[x $Sp($n)]}]                  ;# |x| of the switches' pins (mirror images)
    if {abs([x $Sn($n)] - $xs) > 0.01} { error "$n: the switches' pins are not mirror images" }
    vw m4 $xp [expr {$yPgT-0.3}] $yc 0.3
    via 3 $xp $yc
    hw m3 $xp 0 $yc 0.4
    via 3 0 $yc
    vw m4 0 $yc $ym 0.3
    via 3 0 $ym
    hw m3 -$xs $xs $ym 0.4
    foreach s {-1 1} {
        via 3 [expr {$s*$xs}] $ym
        vw m4 [expr {$s*$xs}] $ym [expr {$yC+0.3}] 0.3
    }
    port $n m3 [expr {-$xs/2.0}] $ym
}
# VBP: bias's pin up on Metal4 beside phasegen to its lane, across to th_core's pin
set xv [expr {$xBi + [x [lab bias VBP]]}]
load anaswitch_hold
vw m4 $xv [expr {$yBiT-0.3}] $yVB 0.4
via 3 $xv $yVB
hw m3 $xv -8.82 $yVB 0.4
via 3 -8.82 $yVB
vw m4 -8.82 $yVB [expr {$yC+0.3}] 0.4
port VBP m3 [expr {($xv-8.82)/2.0}] $yVB

# ---- phasegen's and bias's supplies, CLK, IREF --------------------------------------------------
foreach s {-1 1} {
    if {$s < 0} { set xo [expr {$xPgL+0.3}] } else { set xo [expr {$xPgR-0.3}] }
    toring $xo [y $Pg(VDD)] [expr {$s*($xE-$rD)}]
    toring $xo [y $Pg(VSS)] [expr {$s*($xE-$rS)}]
    lappend keep [list y [y $Pg(VDD)]] [list y [y $Pg(VSS)]]
}
hw m3 [expr {$xPgL+0.3}] -$xE [y $Pg(CLK)] 0.3
port CLK m3 [expr {-$xE+0.1}] [y $Pg(CLK)]
lappend keep [list y [y $Pg(CLK)]]
# bias's VDD pins (Metal4 at its top edge over both tap columns) onto a Metal3 strap to the ring
set yBv [expr {$yBiT + 0.8}]
set xl [x [lab bias VDD]]                        ;# the left column; the right one is its mirror
load anaswitch_hold
foreach s {-1 1} xb [list [expr {$xBi + $xl}] [expr {$xBi + [lindex $bbB 0] + [lindex $bbB 2] - $xl}]] {
    vw m4 $xb [expr {$yBiT-0.3}] $yBv 0.4
    via 3 $xb $yBv
    toring $xb $yBv [expr {$s*($xE-$rD)}]
}
lappend keep [list y $yBv]
# bias's VSS: its ring onto the macro's p-tap ring by Metal1 straps down its bottom
foreach xl {20 50 80} {
    set xb [expr {$xBi + $xl}]
    vw m1 $xb 0.2 [expr {$yBias+0.2}] 0.4
}
# IREF: bias's pin down to the bottom edge
set xi [expr {$xBi + [x [lab bias IREF]]}]
load anaswitch_hold
vw m4 $xi [expr {$yBias+0.3}] 0 0.4
port IREF m4 $xi 0.1
lappend keep [list x $xi]
# VDD: a Metal4 tab from the VDD ring's bottom side to the bottom edge
set xvd [expr {$xE - 12.0}]
via 4 $xvd $rD
vw m4 $xvd 0 $rD 0.4
port VDD m4 $xvd 0.1
lappend keep [list x $xvd]
port VSS m5 [expr {-$xE+12.0}] 0.2
vssties

# ---- the macro's ports, in the hand-written top's order -----------------------------------------
set i 0
foreach n {VDD VSS CLK INP INN IREF OUTP OUTN} {
    incr i
    findlabel $n
    magic::port make $i
    if {$n eq "VDD"} { magic::port use power ; magic::port class inout }
    if {$n eq "VSS"} { magic::port use ground ; magic::port class inout }
}
puts "anaswitch_hold: [format %.2f [expr {2*$xE}]] x [format %.2f $yE] um, th_core at y [format %.2f $yC]"

# Magic's DRC: the top cell's own findings (the kit's device cells, checked alone, report
# implant findings that their parents' layers close; the leaves' scripts count theirs flattened)
select top cell
drc catchup
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] { incr n [llength $boxes] ; puts "  DRC: $why ([llength $boxes]) [lindex $boxes 0]" }
puts "anaswitch_hold: Magic DRC $n in the top cell"
file mkdir build/layout
cd build/layout
save anaswitch_hold
gds write anaswitch_hold.gds
lef write anaswitch_hold.lef -hide
cd ../..
quit -noprompt

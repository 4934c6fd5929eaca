# channel: one channel of the track-and-hold placed and strapped inside a macro (IHP SG13G2, Magic;
# no router). Both macro scripts source it after layout/draw.tcl: layout/anaswitch_hold.tcl (the
# channel's macro, one channel) and layout/anaswitch_hold_ti.tcl (the interleaved pair, channel A and
# its mirror image B). What lies outside the channel (the macro's pins, the bias's straps, the
# supplies' lanes to the rings) stays in the calling script; the procedures at the end (the rings,
# their ties, straps onto them, the macro's ports and its ending) serve both scripts.
#
# The channel, in its own frame (x = 0 is th_core's centre line, units um, y upwards as the macro's):
#   row of the core   bootswitch+ (xswp) | th_core (xcore) | bootswitch- (xswn, the + cell mirrored
#                     about a vertical axis), bottoms aligned; VGP and VGN cross the 3 um gaps on
#                     Metal3 at the switches' VG height (VGN jogs on Metal4 to th_core's VGN track),
#                     nothing else beside them; WP and WN leave th_core into the gaps, where they are
#                     labelled; th_core's VSS bus drops on Metal4 in each gap to the VSS lane
#   channel           Metal3 lanes under th_core, top down: VSS, VDD, VBP, PON | GON, TRKB, TRKB's
#                     centre, TRK, TRK's centre; Metal4 risers from the phase generator's pins below
#                     and to th_core's pins above. TRK and TRKB each leave their one driver at x = 0
#                     and reach both switches' pins at x = -+(pin) over equal lengths
#   phase generator   centred under th_core, its drivers' pins (PON, GON, TRK, TRKB) up
# th_core's edge pins (layout/th_core.tcl) are at fixed places: VGP, WP left at y 17.0, 8.7; VGN, WN
# right at 16.2, 9.6; OUTP, OUTN up at x -+14.7; VDD, VBP, PON, GON down at x 0, -8.82, -4.41, 4.41;
# its VSS bus at y 13.8 to the cell's sides at x -+35.2.
#
# `channel PG XO S YPG SFX` draws it with the frame's x = 0 at the macro's x = XO, mirrored about
# that line when S is -1 (every leaf's orientation flipped), the phase generator cell PG (phasegen or
# phasegen_ti) with its bottom at y = YPG; labels of the inner nets that benches probe (VGP, VGN, WP,
# WN, PON, GON, TRK, TRKB) and instance names carry the suffix SFX. It fills the global array ch
# with what the caller straps on, in the channel's own frame (x before mirroring; `X` maps one):
#   ch(yPgT) ch(yT1) ch(yT) ch(yB1) ch(yB) ch(yPG) ch(yGN) ch(yVB) ch(yVD) ch(yVS) ch(yC)  lanes, rows
#   ch(xSp) ch(xSn) ch(xPg) ch(xSpL) ch(xSpR) ch(xCL) ch(xCR) ch(xPgL) ch(xPgR)       placements, edges
#   ch(Sp,NET) ch(Sn,NET)              pins {x y} of the + and - switches (IN VDD VSS VG TRK TRKB)
#   ch(Pg,NET) ch(yPg)                 the phase generator's pins (PON GON TRK TRKB CLK VDD VSS), its bottom
#   ch(xVBP) ch(xOUTP) ch(xOUTN) ch(yCT)  th_core's VBP riser, output pins and top edge
# With XO = 0 and S = 1 every coordinate is the one the channel's macro drew before this procedure
# existed (its GDS compared equal in KLayout's LayoutDiff).

# the macro's leaves read from their GDS (build/layout/CELL.gds, read-only, so that each is written
# back unchanged), each one's bounding box kept (bbox) before the macro's own cell is created;
# a missing GDS or cell stops the script
proc read_leaves {cells} {
    gds readonly true
    gds noduplicates true
    foreach c $cells {
        if {![file exists build/layout/$c.gds]} { error "no build/layout/$c.gds: make the leaves first" }
        gds read [file normalize build/layout/$c.gds]
        if {[cellname list exists $c] eq 0} { error "build/layout/$c.gds holds no cell $c" }
    }
    snap internal
    units internal
    set boxes {}
    foreach c $cells { lappend boxes $c [bbox $c] }
    puts "leaves: $boxes"
}
# a leaf's bounding box {x1 y1 x2 y2} in um of its own coordinates. It loads the leaf, which makes
# that the cell being edited: a macro script takes every leaf's box (kept in bbcache) before it
# creates its own cell, and `channel` uses only the kept ones.
proc bbox {cell} {
    global um bbcache
    if {[info exists bbcache($cell)]} { return $bbcache($cell) }
    load $cell
    select top cell
    set v [box values]
    select clear
    set bbcache($cell) [lmap x $v {expr {$x*$um}}]
    return $bbcache($cell)
}
# a leaf's label centre {x y}, from the leaf's .mag, which its script saved beside its GDS (rlabel
# lines, internal units)
proc lab {cell name} {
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
# a leaf placed with its own point (0, 0) at (x, y) in um; orient 0, or h (mirrored left to right)
proc place {cell inst x y {orient 0}} {
    b $x $y $x $y
    getcell $cell $orient child 0 0
    identify $inst
    select clear
}
# a pin of a leaf placed at (dx, dy): as drawn (at+) or mirrored (atm)
proc at+ {xy dx dy} { list [expr {[lindex $xy 0]+$dx}] [expr {[lindex $xy 1]+$dy}] }
proc atm {xy dx dy} { list [expr {$dx-[lindex $xy 0]}] [expr {[lindex $xy 1]+$dy}] }
proc x {xy} { lindex $xy 0 }
proc y {xy} { lindex $xy 1 }

# the channel's frame: X maps its x to the macro's; flip an orientation under the mirror
set chXo 0 ; set chS 1
proc X {x} { global chXo chS ; expr {$chXo + $chS*$x} }
proc flip {o} { global chS ; if {$chS > 0} { return $o } ; expr {$o eq "h" ? 0 : "h"} }
# Metal wires, vias and labels drawn in the channel's frame
proc chw {layer x1 x2 y {w 0.4}} { hw $layer [X $x1] [X $x2] $y $w }
proc cvw {layer x y1 y2 {w 0.3}} { vw $layer [X $x] $y1 $y2 $w }
proc cvia {n x y} { via $n [X $x] $y }
proc cport {name layer x y} { port $name $layer [X $x] $y }

proc channel {pg xo s yPg sfx} {
    global ch chXo chS
    if {$s != 1 && $s != -1} { error "channel: mirror must be 1 or -1, not $s" }
    set chXo $xo ; set chS $s
    array unset ch
    global bbcache
    foreach c [list th_core bootswitch $pg] {
        if {![info exists bbcache($c)]} { error "channel: take bbox $c before the macro's cell is created" }
    }
    set bbC $bbcache(th_core) ; set bbS $bbcache(bootswitch) ; set bbP $bbcache($pg)
    foreach n {IN VDD VSS VG TRK TRKB} { set S($n) [lab bootswitch $n] }
    foreach n {PON GON TRK TRKB} { set P($n) [lab $pg $n] }

    # ---- floorplan, in the channel's frame ----
    set gap 3.0                                      ;# between th_core and each switch
    set yPgT [expr {$yPg + [lindex $bbP 3]}]         ;# the phase generator's top edge
    # x: th_core centred on 0; the + switch's right edge at th_core's left edge - gap
    set xSp [expr {[lindex $bbC 0] - $gap - [lindex $bbS 2]}]     ;# xswp's own x = 0
    set xSn [expr {-$xSp}]                                         ;# xswn's (mirrored) x = 0
    set xPg [expr {-([lindex $bbP 0] + [lindex $bbP 2])/2.0}]      ;# the phase generator centred
    # channel lanes (Metal3), from its top up: TRK's centre, TRK, TRKB's centre, TRKB, PON | GON,
    # VBP, VDD, VSS; then th_core's bottom
    set yT1 [expr {$yPgT + 1.0}] ; set yT [expr {$yPgT + 2.0}]
    set yB1 [expr {$yPgT + 3.0}] ; set yB [expr {$yPgT + 4.0}]
    # PON and GON share one lane where their parts of it (each from the phase generator's pin to
    # th_core's, x -4.41 and 4.41) stay 0.8 um apart; else GON takes a lane of its own, 1 um higher,
    # and every lane above it moves up
    set xpP [expr {$xPg + [x $P(PON)]}] ; set xpG [expr {$xPg + [x $P(GON)]}]
    set own [expr {max($xpP, -4.41) + 0.8 < min($xpG, 4.41) ? 0 : 1}]
    set up [expr {$own ? 1.0 : 0.0}]
    set yPG [expr {$yPgT + 5.0}] ; set yGN [expr {$yPG + $up}]
    set yVB [expr {$yPgT + 6.0 + $up}]
    set yVD [expr {$yPgT + 7.0 + $up}] ; set yVS [expr {$yPgT + 7.8 + $up}]
    set yC [expr {$yPgT + 8.6 + $up}]                ;# th_core's bottom (its own y = 0), and the switches'

    place th_core xcore$sfx [X 0] $yC [flip 0]
    place bootswitch xswp$sfx [X $xSp] $yC [flip 0]
    place bootswitch xswn$sfx [X $xSn] $yC [flip h]
    place $pg xpg$sfx [X $xPg] $yPg [flip 0]

    # pins in the channel's frame
    foreach n {IN VDD VSS VG TRK TRKB} {
        set Sp($n) [at+ $S($n) $xSp $yC]
        set Sn($n) [atm $S($n) $xSn $yC]
    }
    foreach n [list PON GON TRK TRKB] { set Pg($n) [at+ $P($n) $xPg $yPg] }
    set xSpR [expr {$xSp + [lindex $bbS 2]}]         ;# the + switch's inner (right) edge
    set xSpL [expr {$xSp + [lindex $bbS 0]}]         ;# its outer (left) edge
    set xCL [lindex $bbC 0] ; set xCR [lindex $bbC 2]

    # ---- the core's row ----
    # VGP: the switch's VG pin straight into th_core's VGP track (both at y + 17.0)
    set yVGP [y $Sp(VG)]
    chw m3 [expr {$xSpR-0.3}] [expr {$xCL+0.3}] $yVGP 0.4
    cport VGP$sfx m3 [expr {($xSpR+$xCL)/2.0}] $yVGP
    # VGN: the mirrored switch's VG at the same height, th_core's VGN track at y + 16.2: a Metal4
    # jog in the gap's middle
    set yVGN [expr {$yC + 16.2}]
    set xJ [expr {($xCR - $xSpR)/2.0}]                ;# the right gap's middle
    chw m3 $xJ [expr {-$xSpR+0.3}] $yVGP 0.4
    cvia 3 $xJ $yVGP ; cvia 3 $xJ $yVGN
    cvw m4 $xJ $yVGN $yVGP 0.3
    chw m3 [expr {$xCR-0.3}] $xJ $yVGN 0.4
    cport VGN$sfx m3 [expr {($xJ-$xSpR)/2.0}] $yVGP
    # WP and WN: th_core's well tracks out into the gaps, labelled there
    chw m3 [expr {$xCL+0.3}] [expr {$xCL-1.2}] [expr {$yC+8.7}] 0.4
    cport WP$sfx m3 [expr {$xCL-0.9}] [expr {$yC+8.7}]
    chw m3 [expr {$xCR-0.3}] [expr {$xCR+1.2}] [expr {$yC+9.6}] 0.4
    cport WN$sfx m3 [expr {$xCR+0.9}] [expr {$yC+9.6}]
    # th_core's VSS bus: out of each side into the gap, down on Metal4 to the VSS lane
    foreach k {-1 1} {
        set xd [expr {$k*($xCR - $xSpR)/2.0}]        ;# the gap's middle
        chw m3 [expr {$k*35.0}] $xd [expr {$yC+13.8}] 0.4
        cvia 3 $xd [expr {$yC+13.8}]
        cvw m4 $xd $yVS [expr {$yC+13.8}] 0.4
        cvia 3 $xd $yVS
    }

    # ---- the channel's lanes ----
    # th_core's VDD pin (x 0) onto the VDD lane
    cvia 3 0 $yVD
    cvw m4 0 $yVD [expr {$yC+0.3}] 0.4
    # PON and GON: the phase generator's pins up to their lane, across, up to th_core's pins
    foreach n {PON GON} xc {-4.41 4.41} yl [list $yPG $yGN] {
        set xp [x $Pg($n)]
        cvw m4 $xp [expr {$yPgT-0.3}] $yl 0.3
        cvia 3 $xp $yl
        chw m3 $xp $xc $yl 0.4
        cvia 3 $xc $yl
        cvw m4 $xc $yl [expr {$yC+0.3}] 0.4
        cport $n$sfx m3 [expr {($xp+$xc)/2.0}] $yl
    }
    # TRK and TRKB: from the driver's pin to x = 0 on a short lane, up to the main lane at x = 0,
    # which runs to both switches' pins, the same length each way
    foreach n {TRK TRKB} yc [list $yT1 $yB1] ym [list $yT $yB] {
        set xp [x $Pg($n)]
        set xs [expr {-[x $Sp($n)]}]                  ;# |x| of the switches' pins (mirror images)
        if {abs([x $Sn($n)] - $xs) > 0.01} { error "$n: the switches' pins are not mirror images" }
        cvw m4 $xp [expr {$yPgT-0.3}] $yc 0.3
        cvia 3 $xp $yc
        chw m3 $xp 0 $yc 0.4
        cvia 3 0 $yc
        cvw m4 0 $yc $ym 0.3
        cvia 3 0 $ym
        chw m3 -$xs $xs $ym 0.4
        foreach k {-1 1} {
            cvia 3 [expr {$k*$xs}] $ym
            cvw m4 [expr {$k*$xs}] $ym [expr {$yC+0.3}] 0.3
        }
        cport $n$sfx m3 [expr {-$xs/2.0}] $ym
    }
    # VBP: th_core's pin down to the VBP lane; the caller brings the bias's VBP along that lane
    cvia 3 -8.82 $yVB
    cvw m4 -8.82 $yVB [expr {$yC+0.3}] 0.4

    foreach v {yPgT yT1 yT yB1 yB yPG yGN yVB yVD yVS yC xSp xSn xPg xSpL xSpR xCL xCR} {
        set ch($v) [set $v]
    }
    set ch(xPgL) [expr {$xPg + [lindex $bbP 0]}] ; set ch(xPgR) [expr {$xPg + [lindex $bbP 2]}]
    set ch(xVBP) -8.82 ; set ch(xOUTP) -14.7 ; set ch(xOUTN) 14.7 ; set ch(yCT) [expr {$yC + [lindex $bbC 3]}]
    foreach n {IN VDD VSS VG TRK TRKB} { set ch(Sp,$n) $Sp($n) ; set ch(Sn,$n) $Sn($n) }
    foreach n {PON GON TRK TRKB CLK VDD VSS} { set ch(Pg,$n) [at+ [lab $pg $n] $xPg $yPg] }
    set ch(yPg) $yPg
}

# ---- the macro around its channels: shared by both macro scripts ---------------------------------
# The rings: a p-tap ring (VSS) on the macro's edge (x -xE .. xE, y 0 .. yE), and Metal5 rings VSS
# (centre line rS in from the edge) and VDD (rD in), each 2 um wide; globals xE yE rS rD.
proc ring5 {c w} {
    global xE yE
    set h [expr {$w/2.0}]
    rect m5 [expr {-$xE+$c-$h}] [expr {$c-$h}] [expr {$xE-$c+$h}] [expr {$c+$h}]
    rect m5 [expr {-$xE+$c-$h}] [expr {$yE-$c-$h}] [expr {$xE-$c+$h}] [expr {$yE-$c+$h}]
    rect m5 [expr {-$xE+$c-$h}] [expr {$c-$h}] [expr {-$xE+$c+$h}] [expr {$yE-$c+$h}]
    rect m5 [expr {$xE-$c-$h}] [expr {$c-$h}] [expr {$xE-$c+$h}] [expr {$yE-$c+$h}]
}
proc rings {} {
    global xE yE rS rD
    tap p -$xE 0 $xE 0.4
    tap p -$xE [expr {$yE-0.4}] $xE $yE
    tap p -$xE 0 [expr {-$xE+0.4}] $yE
    tap p [expr {$xE-0.4}] 0 $xE $yE
    ring5 $rS 2.0
    ring5 $rD 2.0
}
# the VSS ring onto the p-tap ring: via stacks every 8 um along each side, clear (1.5 um) of the
# straps that cross the rings, listed in the global keep as {x X} (a vertical strap at x = X) or
# {y Y} (a horizontal one)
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
# the bias (placed with its own x = 0 at xBi, its bottom at yBias) strapped into the macro, and the
# macro's bottom pins: the bias's VDD pins (Metal4 at its top edge over both tap columns) onto a
# Metal3 strap to the VDD ring at y = its top + 0.8, its VSS ring onto the macro's p-tap ring by
# Metal1 straps down its bottom, IREF from its pin down to the bottom edge (Metal4), VDD a Metal4
# tab from the VDD ring's bottom side to the bottom edge, VSS labelled on the Metal5 ring; then the
# VSS ring's ties (vssties), clear of every strap in keep
proc bias_and_pins {xBi yBias} {
    global bbcache xE rD keep
    set bbB $bbcache(bias)
    set yBiT [expr {$yBias + [lindex $bbB 3]}]
    set yBv [expr {$yBiT + 0.8}]
    set xl [x [lab bias VDD]]                    ;# the left column; the right one is its mirror
    foreach s {-1 1} xb [list [expr {$xBi + $xl}] [expr {$xBi + [lindex $bbB 0] + [lindex $bbB 2] - $xl}]] {
        vw m4 $xb [expr {$yBiT-0.3}] $yBv 0.4
        via 3 $xb $yBv
        toring $xb $yBv [expr {$s*($xE-$rD)}]
    }
    lappend keep [list y $yBv]
    foreach xl {20 50 80} {
        set xb [expr {$xBi + $xl}]
        vw m1 $xb 0.2 [expr {$yBias+0.2}] 0.4
    }
    set xi [expr {$xBi + [x [lab bias IREF]]}]
    vw m4 $xi [expr {$yBias+0.3}] 0 0.4
    port IREF m4 $xi 0.1
    lappend keep [list x $xi]
    set xvd [expr {$xE - 12.0}]
    via 4 $xvd $rD
    vw m4 $xvd 0 $rD 0.4
    port VDD m4 $xvd 0.1
    lappend keep [list x $xvd]
    port VSS m5 [expr {-$xE+12.0}] 0.2
    vssties
}
# the end of a macro script: its ports numbered in the hand-written top's order (VDD power, VSS
# ground), Magic's DRC of the top cell's own shapes in the log (the kit's device cells, checked
# alone, report implant findings that their parents' layers close; the leaves' scripts count theirs
# flattened), then build/layout/CELL.mag, .gds and .lef
proc macro_finish {cell ports} {
    set i 0
    foreach n $ports {
        incr i
        findlabel $n
        magic::port make $i
        if {$n eq "VDD"} { magic::port use power ; magic::port class inout }
        if {$n eq "VSS"} { magic::port use ground ; magic::port class inout }
    }
    select top cell
    drc catchup
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] { incr n [llength $boxes] ; puts "  DRC: $why ([llength $boxes]) [lindex $boxes 0]" }
    puts "$cell: Magic DRC $n in the top cell"
    file mkdir build/layout
    cd build/layout
    save $cell
    gds write $cell.gds
    lef write $cell.lef -hide
    cd ../..
    quit -noprompt
}

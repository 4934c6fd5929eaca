# anaswitch_hold: the macro, the four drawn leaf cells assembled (IHP SG13G2, Magic; no router).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/anaswitch_hold.tcl   (run from the project's root: `make layout`, after the leaves)
#
# Reads the leaves' GDS (build/layout/{th_core,bootswitch,phasegen,bias}.gds, read-only, so that
# each is written back unchanged) and writes build/layout/anaswitch_hold.gds, .mag and .lef.
# Plan (Architecture, section 10); x = 0 is th_core's centre line, y = 0 the macro's bottom edge,
# units um, y upwards:
#   the channel       one call of `channel` (layout/channel.tcl, which the pair's script calls twice):
#                     bootswitch+ | th_core | bootswitch- in a row, the channel's Metal3 lanes under
#                     th_core, phasegen centred under them with its drivers' pins up, and their
#                     straps (VGP, VGN, WP, WN, th_core's VSS drops, PON, GON, TRK, TRKB, th_core's VDD
#                     and VBP pins onto their lanes)
#   bias (xbias)      centred at the bottom; VBP rises on Metal4 left of phasegen to its lane
#   rings             a p-tap ring (VSS) on the edge; Metal5 rings VSS (outer, over the p-tap ring,
#                     with via stacks onto it) and VDD (inner); every leaf's VDD and VSS strapped out
#                     to them on Metal3, and the channel's VSS and VDD lanes
#   ports             INP (Metal3, left edge), INN (Metal3, right edge), CLK (Metal3, left edge),
#                     OUTP and OUTN (Metal4, top edge: th_core's own pins carried up), IREF (Metal4,
#                     bottom edge), VSS (the Metal5 ring on the edge), VDD (a Metal4 tab from the
#                     VDD ring to the bottom edge); the inner nets that benches probe are labelled
#                     on the top cell's straps: VBP, VGP, VGN, PON, GON, TRK, TRKB, WP, WN
# The leaves' pins are read from their labels (the pins that their scripts' headers list) where the
# label sits on the pin's metal at the cell's edge.

source layout/draw.tcl
crashbackups stop
drc off

# ---- the leaves ---------------------------------------------------------------------------------
set um 0.005                                     ;# one internal unit
source layout/channel.tcl
read_leaves [list th_core bootswitch phasegen bias]
set bbC [bbox th_core] ; set bbS [bbox bootswitch] ; set bbP [bbox phasegen] ; set bbB [bbox bias]

cellname create anaswitch_hold
load anaswitch_hold
snap internal
units internal
# ---- floorplan ----------------------------------------------------------------------------------
set yBias 6.5                                    ;# bias's bottom: inside the rings (0 .. 5)
set yPg [expr {$yBias + [lindex $bbB 3] + 2.0}]  ;# phasegen's bottom, 2 um over bias
channel phasegen 0 1 $yPg ""
foreach v {yC yVB yVD yVS xSn xSpL xPgL xPgR} { set $v $ch($v) }
foreach n {IN VDD VSS} { set Sp($n) $ch(Sp,$n) ; set Sn($n) $ch(Sn,$n) }
foreach n {CLK VDD VSS} { set Pg($n) $ch(Pg,$n) }
puts "switch pins: [array get Sp]"
puts "phasegen pins: [array get Pg]"
set xBi [expr {-([lindex $bbB 0] + [lindex $bbB 2])/2.0}]      ;# bias centred
# the rings: the macro's edge at xE (both sides) and yE (top); VSS ring 0 .. 2 um in from the edge,
# VDD ring 3 .. 5 um in
set xE [expr {$xSn - [lindex $bbS 0] + 6.3}]
set yE [expr {$yC + [lindex $bbC 3] + 6.3}]
set rS 1.0 ; set rD 4.0                          ;# ring centre lines, in from the edge
place bias xbias $xBi $yBias
set yBiT [expr {$yBias + [lindex $bbB 3]}]

# ---- rings (layout/channel.tcl: a p-tap ring on the edge, Metal5 rings VSS and VDD inside it) -----
rings
set keep {}                                      ;# {x or y} of straps that cross the rings' ties

# ---- the channel's outer straps ---------------------------------------------------------------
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
foreach n {OUTP OUTN} xo [list $ch(xOUTP) $ch(xOUTN)] {
    vw m4 $xo [expr {$ch(yCT) - 0.3}] $yE 0.4
    port $n m4 $xo [expr {$yE-0.1}]
    lappend keep [list x $xo]
}

# ---- the channel --------------------------------------------------------------------------------
# VSS and VDD lanes across to the rings
foreach s {-1 1} {
    toring 0 $yVS [expr {$s*($xE-$rS)}]
    toring 0 $yVD [expr {$s*($xE-$rD)}]
    lappend keep [list y $yVS] [list y $yVD]
}
# VBP: bias's pin up on Metal4 beside phasegen to its lane, across to th_core's pin
set xv [expr {$xBi + [x [lab bias VBP]]}]
load anaswitch_hold
vw m4 $xv [expr {$yBiT-0.3}] $yVB 0.4
via 3 $xv $yVB
hw m3 $xv $ch(xVBP) $yVB 0.4
port VBP m3 [expr {($xv+$ch(xVBP))/2.0}] $yVB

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
# bias's supplies, IREF, and the VDD and VSS pins (layout/channel.tcl)
bias_and_pins $xBi $yBias

puts "anaswitch_hold: [format %.2f [expr {2*$xE}]] x [format %.2f $yE] um, th_core at y [format %.2f $yC]"
macro_finish anaswitch_hold {VDD VSS CLK INP INN IREF OUTP OUTN}

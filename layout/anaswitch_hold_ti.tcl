# anaswitch_hold_ti: the time-interleaved pair, two drawn channels and one bias assembled (IHP
# SG13G2, Magic; no router).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/anaswitch_hold_ti.tcl   (run from the project's root: `make layout`, after the leaves)
#
# Reads the leaves' GDS (build/layout/{th_core,bootswitch,phasegen_ti,bias}.gds, read-only) and
# writes build/layout/anaswitch_hold_ti.gds, .mag and .lef.
# Plan (the architecture, section 12); x = 0 is the centre line, y = 0 the bottom edge, units um:
#   channel A         left of the centre line, drawn by `channel` (layout/channel.tcl) as the
#                     channel's macro draws its one channel, with phasegen_ti for the phase
#                     generator: bootswitch+ (outer) | th_core | bootswitch- (inner), the channel's
#                     lanes under th_core, phasegen_ti under them; its inner nets labelled _A
#   channel B         A's mirror image about the centre line (every leaf's orientation flipped), so
#                     that both sampling paths are mirror images; labelled _B
#   centre gap        14 um between the inner switches: MCLK on Metal4 up the centre line from its
#                     pin at the bottom edge to phasegen_ti's MCLK pins, then on Metal3 in two
#                     mirror-image branches to them; VSS on Metal4 beside it (x -+1.5) from ring to
#                     ring, VDD on Metal4 outside that (x -+4.0); INN from its pin at the top edge
#                     down the centre line on Metal4 to the inner switches' IN height, then both ways
#                     on Metal3; the inner switches', phasegen_ti's and the lanes' inner supplies
#                     onto the VSS and VDD lines there
#   INP               from its pin at the top edge (Metal3) along a Metal3 strap over the
#                     cores to both outer edges, down on Metal4 beside the outer switches to their
#                     IN pins: mirror-image straps
#   bias (xbias)      centred at the bottom, under MCLK's riser and the centre VSS and VDD lines
#                     (Metal4; the bias has no Metal4 there); its VBP runs on Metal2 over the bias's
#                     top edge to the centre line, where a Metal3 strap parts both ways to Metal4
#                     risers in the gap between the phase generators, up to the cores' VBP lanes:
#                     mirror images from the centre on
#   rings             as the channel's macro: a p-tap ring (VSS) on the edge, Metal5 rings VSS and
#                     VDD; the outer supplies strapped out to them
#   ports             MCLK (Metal4, bottom centre), CLKA (Metal3, left edge), CLKB (Metal3, right
#                     edge), INN (Metal4, x = 0) and INP (Metal3, x = 0.75) at the top centre, IREF (Metal4, bottom),
#                     OUTPA, OUTNA over A and OUTPB, OUTNB over B (Metal4, top edge), VSS (the Metal5
#                     ring), VDD (a Metal4 tab at the bottom); the inner nets that benches probe are
#                     labelled: VBP and, for each channel X, VGP_X VGN_X WP_X WN_X PON_X GON_X
#                     TRK_X TRKB_X
# phasegen_ti's pins (layout/phasegen_ti.tcl): PON, GON, TRK, TRKB up at its top edge, CLK on its
# left edge and MCLK on its right edge (towards the centre line in A; B's is mirrored), VDD and VSS
# rails edge to edge on Metal3.

source layout/draw.tcl
crashbackups stop
drc off

# ---- the leaves ---------------------------------------------------------------------------------
set PG phasegen_ti
set um 0.005                                     ;# one internal unit
source layout/channel.tcl
read_leaves [list th_core bootswitch $PG bias]
set bbC [bbox th_core] ; set bbS [bbox bootswitch] ; set bbP [bbox $PG] ; set bbB [bbox bias]

cellname create anaswitch_hold_ti
load anaswitch_hold_ti
snap internal
units internal

# ---- floorplan ----------------------------------------------------------------------------------
set yBias 6.5                                    ;# bias's bottom: inside the rings (0 .. 5)
set yPg [expr {$yBias + [lindex $bbB 3] + 2.0}]  ;# the phase generators' bottom, 2 um over bias
# a channel's half width: th_core's centre line to the outer edge of a switch (the 3 um gap
# between th_core and each switch, as `channel` places them)
set chHalf [expr {-([lindex $bbC 0] - 3.0 - [lindex $bbS 2]) - [lindex $bbS 0]}]
set gapC 14.0                                    ;# the centre gap between the inner switches
set D [expr {$chHalf + $gapC/2.0}]               ;# each channel's centre line at x = -+D
# channel A, then B its mirror image; ch() in each channel's own frame
channel $PG [expr {-$D}] 1 $yPg _A
array set chA [array get ch]
channel $PG $D -1 $yPg _B
array set chB [array get ch]
# a point of channel A's frame in the macro; B's is its mirror image, -(that)
proc XA {x} { global D ; expr {-$D + $x} }
set yC $chA(yC)
set xBi [expr {-([lindex $bbB 0] + [lindex $bbB 2])/2.0}]      ;# bias centred
place bias xbias $xBi $yBias
set yBiT [expr {$yBias + [lindex $bbB 3]}]
# the macro's edge: the outer switches' outer edges, room for INP's descent, the rings
set xE [expr {$D + $chHalf + 7.3}]
set yE [expr {$chA(yCT) + 6.3}]
set rS 1.0 ; set rD 4.0                          ;# ring centre lines, in from the edge
set xIP [expr {$D + $chHalf + 1.5}]              ;# |x| of INP's descents beside the outer switches
set xVS 1.5 ; set xVD 4.0                        ;# |x| of the centre VSS and VDD lines

rings
set keep {}                                      ;# {x or y} of straps that cross the rings' ties

# ---- the centre gap: VSS and VDD lines, MCLK, INN -----------------------------------------------
foreach s {-1 1} {
    vw m4 [expr {$s*$xVS}] 0.2 [expr {$yE-0.2}] 0.8
    via 4 [expr {$s*$xVS}] $rS ; via 4 [expr {$s*$xVS}] [expr {$yE-$rS}]
    vw m4 [expr {$s*$xVD}] [expr {$rD-0.8}] [expr {$yE-$rD+0.8}] 0.8
    via 4 [expr {$s*$xVD}] $rD ; via 4 [expr {$s*$xVD}] [expr {$yE-$rD}]
    lappend keep [list x [expr {$s*$xVS}]] [list x [expr {$s*$xVD}]]
}
# MCLK: from the bottom edge up the centre line to phasegen_ti's MCLK pins' height, then both ways
set mA [at+ [lab $PG MCLK] $chA(xPg) $yPg]       ;# A's MCLK pin, in A's frame
set yMC [y $mA]
vw m4 0 0 $yMC 0.4
via 3 0 $yMC
hw m3 [XA [x $mA]] [expr {-[XA [x $mA]]}] $yMC 0.3
port MCLK m4 0 0.1
lappend keep [list x 0]
# INN: from the top edge down the centre line to the inner switches' IN pins, then both ways
set yIn [y $chA(Sn,IN)]
vw m4 0 $yIn $yE 0.4
via 3 0 $yIn
hw m3 [XA [expr {-$chA(xSpL)-0.3}]] [expr {-[XA [expr {-$chA(xSpL)-0.3}]]}] $yIn 0.3
port INN m4 0 [expr {$yE-0.1}]
# the inner switches' VDD and VSS onto the centre lines
foreach s {-1 1} {
    set xo [expr {-$s*[XA [expr {-$chA(xSpL)-0.3}]]}]  ;# the inner switch's outer edge (A: s = -1)
    hw m3 $xo [expr {$s*$xVD}] [y $chA(Sn,VDD)] 0.3
    via 3 [expr {$s*$xVD}] [y $chA(Sn,VDD)]
    hw m3 $xo [expr {$s*$xVS}] [y $chA(Sn,VSS)] 0.3
    via 3 [expr {$s*$xVS}] [y $chA(Sn,VSS)]
}

# ---- INP: the top centre to both outer switches --------------------------------------------------
set yIP [expr {$chA(yCT) + 0.7}]
hw m3 -$xIP $xIP $yIP 0.4
# the pin's stub parts the strap at x = 0 (under INN's Metal4) and steps 0.75 um aside, so that
# the two pins do not lie one over the other at the edge
vw m3 0 $yIP [expr {$yIP+1.0}] 0.3
hw m3 0 0.75 [expr {$yIP+1.0}] 0.3
vw m3 0.75 [expr {$yIP+1.0}] $yE 0.3
port INP m3 0.75 [expr {$yE-0.1}]
foreach s {-1 1} {
    set xo [expr {$s*$xIP}]
    via 3 $xo $yIP
    vw m4 $xo [y $chA(Sp,IN)] $yIP 0.3
    via 3 $xo [y $chA(Sp,IN)]
    hw m3 [expr {$s*-[XA [expr {$chA(xSpL)+0.3}]]}] $xo [y $chA(Sp,IN)] 0.3
}

# ---- the outer switches' supplies, the outputs ---------------------------------------------------
foreach s {-1 1} {
    set xo [expr {$s*-[XA [expr {$chA(xSpL)+0.3}]]}]  ;# the outer switch's outer edge
    toring $xo [y $chA(Sp,VDD)] [expr {$s*($xE-$rD)}] 0.3
    toring $xo [y $chA(Sp,VSS)] [expr {$s*($xE-$rS)}] 0.3
    lappend keep [list y [y $chA(Sp,VDD)]] [list y [y $chA(Sp,VSS)]]
}
# OUTPA, OUTNA: A's th_core pins up to the top edge; B's are their mirror images (B's th_core is
# mirrored: its OUTP pin lies at +D + 14.7)
foreach n {OUTPA OUTNA OUTPB OUTNB} xo [list [XA $chA(xOUTP)] [XA $chA(xOUTN)] \
        [expr {-[XA $chA(xOUTP)]}] [expr {-[XA $chA(xOUTN)]}]] {
    vw m4 $xo [expr {$chA(yCT) - 0.3}] $yE 0.4
    port $n m4 $xo [expr {$yE-0.1}]
    lappend keep [list x $xo]
}

# ---- the channels' lanes: VSS and VDD out to the rings and in to the centre lines -----------------
foreach s {-1 1} {
    set x0 [expr {-$s*[XA 0]}]                   ;# the channel's centre line (A: s = -1)
    toring $x0 $chA(yVS) [expr {$s*($xE-$rS)}]
    toring $x0 $chA(yVD) [expr {$s*($xE-$rD)}]
    hw m3 $x0 [expr {$s*$xVS}] $chA(yVS) 0.4
    via 3 [expr {$s*$xVS}] $chA(yVS)
    hw m3 $x0 [expr {$s*$xVD}] $chA(yVD) 0.4
    via 3 [expr {$s*$xVD}] $chA(yVD)
}
lappend keep [list y $chA(yVS)] [list y $chA(yVD)]

# ---- the phase generators' supplies and window clocks ---------------------------------------------
foreach s {-1 1} clk {CLKA CLKB} {
    set xout [expr {$s*-[XA [expr {$chA(xPgL)+0.3}]]}]   ;# the outer edge
    set xin  [expr {$s*-[XA [expr {$chA(xPgR)-0.3}]]}]   ;# the inner edge
    toring $xout [y $chA(Pg,VDD)] [expr {$s*($xE-$rD)}]
    toring $xout [y $chA(Pg,VSS)] [expr {$s*($xE-$rS)}]
    hw m3 $xin [expr {$s*$xVD}] [y $chA(Pg,VDD)] 0.4
    via 3 [expr {$s*$xVD}] [y $chA(Pg,VDD)]
    hw m3 $xin [expr {$s*$xVS}] [y $chA(Pg,VSS)] 0.4
    via 3 [expr {$s*$xVS}] [y $chA(Pg,VSS)]
    hw m3 $xout [expr {$s*$xE}] [y $chA(Pg,CLK)] 0.3
    port $clk m3 [expr {$s*($xE-0.1)}] [y $chA(Pg,CLK)]
}
lappend keep [list y [y $chA(Pg,VDD)]] [list y [y $chA(Pg,VSS)]] [list y [y $chA(Pg,CLK)]]

# ---- VBP: the bias's pin to the centre line, then to both cores' lanes ----------------------------
# Under the phase generators, just over the bias, at the height of its VDD straps: the bias's pin
# (Metal4, left of the centre) down to Metal2, along Metal2 to the centre line, up to a Metal3 strap
# that parts there both ways to risers at x = -+xVr (Metal4, in the gap between the phase
# generators) up to the cores' VBP lanes, which run out to both cores: from the centre line on, A's
# strap and B's are mirror images (MCLK's riser crosses the Metal2 feed and the node above it).
set yBv [expr {$yBiT + 0.8}]
set xVr 10.0
if {$xVr > -[XA $chA(xPgR)] - 1.5} { error "VBP's risers (x -+$xVr) would run into the phase generators" }
set xv [expr {$xBi + [x [lab bias VBP]]}]
vw m4 $xv [expr {$yBiT-0.3}] $yBv 0.4
stack 2 4 $xv $yBv
hw m2 $xv 0 $yBv 0.3
via 2 0 $yBv
hw m3 -$xVr $xVr $yBv 0.4
foreach s {-1 1} {
    set xr [expr {$s*$xVr}]
    via 3 $xr $yBv
    vw m4 $xr $yBv $chA(yVB) 0.4
    via 3 $xr $chA(yVB)
    hw m3 $xr [expr {-$s*[XA $chA(xVBP)]}] $chA(yVB) 0.4
}
port VBP m3 [expr {([XA $chA(xVBP)]-$xVr)/2.0}] $chA(yVB)

# ---- bias's supplies, IREF, VDD and VSS pins (layout/channel.tcl) --------------------------------
bias_and_pins $xBi $yBias

puts "anaswitch_hold_ti: [format %.2f [expr {2*$xE}]] x [format %.2f $yE] um, cores at x -+[format %.2f $D], y [format %.2f $yC]"
macro_finish anaswitch_hold_ti {VDD VSS MCLK CLKA CLKB INP INN IREF OUTPA OUTNA OUTPB OUTNB}

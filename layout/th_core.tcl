# th_core: the drawn core of anaswitch-hold (IHP SG13G2, Magic with the kit's device generators).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/th_core.tcl          (run from the project's root: `make layout`)
#
# Writes build/layout/th_core.gds (and .mag). Plan (Architecture, section 7); x = 0 is the centre
# line, the + side on the left, the - side its mirror image on the right; units are um, y upwards:
#   caps (y 20..41)   CWM+ | Cs col A | col B | col B | col A | CWM-   (cap_cmim, Metal5 / TopMetal1)
#   BP straps         BP- (y 17.7) and BP+ (18.5) on Metal3, from SPD2 up the cell's edges (Metal4)
#                     to the caps' bottom plates; grounded through SPD2 while VG holds
#   VG tracks         VGP (y 17.0) and VGN (16.2) on Metal3, the followers' gates below, the caps' top
#                     plates above; no phase line near them
#   row B (y 12.7)    MR+ | MF+ a | MF- a | MF- b | MF+ b | MR-: six floating n-well islands, the four
#                     MF halves ABBA; each island has its own n-tap, tied in metal to WP or WN. The
#                     A halves are the outer ones, so each MR sits at its end of the row, beside an
#                     MF+ island (MR- beside MF+ b, the mirror image of MR+ beside MF+ a); MR's
#                     mismatch to MF reaches OUT only through the body effect
#   channel           Metal3 tracks OUTP 6.9, OUTN 7.8, WP 8.7, WN 9.6 over a p-tap strip (VSS)
#   row A (y 4.725)   SPD2+ | VDD well: tap SPD1+ MWP+ [14 current-source units ABBA] MWP- SPD1- tap | SPD2-
#   phase tracks      VBP (2.6, the units' gate line), PON (1.8), GON (1.0) on Metal3, at the bottom,
#                     away from VG
#   a p-tap ring (VSS) round the cell
# Metal: the generators' Metal1/Metal2 strips (vertical) and gate bars (horizontal); Metal3
# horizontal buses and tracks; Metal4 vertical links; the capacitors' plates on Metal5/TopMetal1.
# Each device's source/drain strips are joined by two Metal3 buses across it (via2 only on the strips
# of that bus's net): row B's upper bus is VSS (the followers' drains) across the whole row, row A's
# upper bus VDD (the current sources' sources) across the whole VDD well.

# ---- sizes (from xschem/th_core.sch; reasons there) --------------------------------------------
set L_F   0.26 ;# MF, MR: follower and its 1/6 replica, same L and 5 um fingers (same current density)
set W_F   5.0
set NF_MF 15   ;# MF 150/0.26 um = two halves of 15 fingers, one half per well island (ABBA)
set NF_MR 5    ;# MR 25/0.26 um
set L_CS  0.4  ;# MCS 72/0.4 (18 fingers), MRCS 12/0.4 (3): 3x minimum L for output resistance
set W_CS  4.0
set NF_U  3    ;# one current-source unit = 3 fingers of 4 um: MCS = 6 units, MRCS = 1 unit
set W_SPD1 1.0 ;# SPD1 1/0.3: off-current on the held VG
set L_SPD1 0.3
set W_MWP 2.0  ;# MWP 2/0.13: lifts the well ahead of OUT at power-down
set L_MWP 0.13
set W_SPD2 5.0 ;# SPD2 40/0.13 = 8 fingers of 5 um: ~16 ohm, bottom plate to VSS
set L_SPD2 0.13
set NF_SPD2 8
# Cs: 0.50 pF as 4 units of cap_cmim. The kit's model (capacitors_mod.lib, cmim_core) is
# C = 1.5 fF/um2 * w*l + 0.04 fF/um * 2(w+l); a unit of 9.08 x 9.07 um gives
# 123.53 + 1.45 = 124.99 fF, four units 499.9 fF (the 18.2 um square was 499.8 fF).
set CS_W 9.08
set CS_L 9.07
set CWM_W 8.2  ;# CWM: well ballast 8.2 x 8.2 um = 0.10 pF on each well (xschem/th_core.sch)

# ---- helpers: rectangles, wires, the kit's vias, the kit's generators ---------------------------
source layout/draw.tcl
# (th_core's own: the MIM plates' vias)
# Metal3 to Metal5 at x: via3 at y3, via4 at y4 (outside the MIM: no Via4 under it), Metal4 between
proc up35 {x y3 y4} {
    via 3 $x $y3
    via 4 $x $y4
    rect m4 [expr {$x-0.15}] [expr {min($y3,$y4)-0.15}] [expr {$x+0.15}] [expr {max($y3,$y4)+0.15}]
}

# ---- the cell ---------------------------------------------------------------------------------
cellname rename (UNNAMED) th_core
load th_core
snap internal
units internal  ;# the kit's via procedures read box sizes in internal units

# heights (um)
set yGON 1.0 ; set yPON 1.8 ; set yVBP 2.6     ;# phase and bias tracks (Metal3), bottom
set yA 4.725                                    ;# row A device centres (orient 180, gates below)
set yAlo 3.925 ; set yAhi 5.925                 ;# row A buses: drains (per unit) and VDD
set yOP 6.9 ; set yON 7.8 ; set yWP 8.7 ; set yWN 9.6 ;# channel tracks (Metal3)
set yB 12.7                                     ;# row B device centres (orient 0, gates above)
set yBlo 11.4 ; set yBhi 13.8                   ;# row B buses: sources (per island) and VSS
set yBg [expr {$yB + $W_F/2 + 0.125}]           ;# row B gate bars (Metal2), 15.325
set yVGN 16.2 ; set yVGP 17.0                   ;# held-node tracks (Metal3), top
set yV5 18.6                                    ;# TopVia1 of the capacitors' top-plate tabs
set yC0 20.0                                    ;# bottom of the capacitors' Metal5 plates
set xRing 35.4 ; set yRing 41.6                 ;# p-tap ring, outer edges

# -- row B: the followers in six floating wells -----------------------------------------------
# island: device centre cx, fingers nf, side s (-1 left, +1 right: tap on the outer side);
# source bus net, well net, gate net. Source strips: the even ones on the left, mirrored on the right.
set mfp [list w $W_F l $L_F nf $NF_MF conn_gates 1 topc 1 botc 0 doports 0]
set mrp [list w $W_F l $L_F nf $NF_MR conn_gates 1 topc 1 botc 0 doports 0]
set islands {
    MRP  -29.48  5 -1 WP   WP VGP
    MFPa -19.47 15 -1 OUTP WP VGP
    MFNa  -6.26 15 -1 OUTN WN VGN
    MFNb   6.26 15  1 OUTN WN VGN
    MFPb  19.47 15  1 OUTP WP VGP
    MRN   29.48  5  1 WN   WN VGN
}
set track(OUTP) $yOP ; set track(OUTN) $yON ; set track(WP) $yWP ; set track(WN) $yWN
set track(VGP) $yVGP ; set track(VGN) $yVGN
foreach {inst cx nf s snet wnet gnet} $islands {
    if {$nf == $NF_MF} { set p $mfp } else { set p $mrp }
    dev $inst sg13_lv_pmos $p $cx $yB
    set hd [expr {$nf*($L_F+0.38)/2.0 + 0.15}]      ;# half width of the diffusion
    # source and drain strips: sources on the lower bus, drains (VSS) on the row's upper bus
    if {$s < 0} { set ks [evens $nf]; set kd [odds $nf] } else { set ks [odds $nf]; set kd [evens $nf] }
    bus $cx $nf $L_F $ks $yBlo
    bus $cx $nf $L_F $kd $yBhi
    # the island: the device's well grown over an n-tap on the outer side
    set xt [expr {$cx + $s*($hd + 0.61)}]           ;# tap centre, 0.46 um clear of the diffusion
    set xo [expr {$cx + $s*($hd + 1.0)}]            ;# outer well edge
    set xi [expr {$cx - $s*($hd + 0.31)}]           ;# inner well edge (the generator's)
    rect nwell [expr {min($xo,$xi)}] [expr {$yB-2.905}] [expr {max($xo,$xi)}] [expr {$yB+2.715}]
    tap n [expr {$xt-0.15}] [expr {$yB-2.595}] [expr {$xt+0.15}] [expr {$yB+2.405}]
    # the tap to its well net's track (Metal4 down)
    stack 1 4 $xt [expr {$yB-2.0}]
    vw m4 $xt [expr {$yB-2.0}] $track($wnet)
    via 3 $xt $track($wnet)
    # sources to their track: two Metal4 links on an MF half, one on MR
    if {$nf == $NF_MF} { set xl [list [expr {$cx-2.5}] [expr {$cx+2.5}]] } else { set xl [list $cx] }
    foreach x $xl {
        via 3 $x $yBlo
        vw m4 $x $yBlo $track($snet)
        via 3 $x $track($snet)
    }
    # gate bar to its held-node track (Metal4 up)
    # (on a finger's gate contact: MF's fingers 5 and 9 of 0..14, MR's middle one)
    if {$nf == $NF_MF} { set xg [list [expr {$cx-1.28}] [expr {$cx+1.28}]] } else { set xg [list $cx] }
    foreach x $xg {
        stack 2 4 $x $yBg
        vw m4 $x $yBg $track($gnet)
        via 3 $x $track($gnet)
    }
}
# row B's drains: one VSS bus across the row, to the ring on both sides
hw m3 [expr {-$xRing+0.2}] [expr {$xRing-0.2}] $yBhi

# -- row A: SPD2+ | VDD well | SPD2- (all turned 180 degrees: gates at the bottom) --------------
set unit [list w $W_CS l $L_CS nf $NF_U conn_gates 1 topc 1 botc 0 doports 0]
set spd1 [list w $W_SPD1 l $L_SPD1 nf 1 topc 1 botc 0 doports 0]
set mwp  [list w $W_MWP l $L_MWP nf 1 topc 1 botc 0 doports 0]
set spd2 [list w $W_SPD2 l $L_SPD2 nf $NF_SPD2 conn_gates 1 topc 1 botc 0 doports 0]
# 14 units of 3 fingers, ABBA: A = MCS+, B = MCS-, C = MRCS+, D = MRCS-; the centroids of A and
# of B both at x = 0 (unit 6.5), C and D mirrored about it
set units {A B B A A B C D B A A B B A}
set unet(A) OUTP ; set unet(B) OUTN ; set unet(C) WP ; set unet(D) WN
set pitchU 2.94                                  ;# 2.64 um of diffusion + 0.30 um apart
for {set k 0} {$k < 14} {incr k} {
    set cu [expr {($k - 6.5)*$pitchU}]
    set u [lindex $units $k]
    dev U$k$u sg13_lv_pmos $unit $cu $yA 180
    if {$cu < 0} { set kv {0 2}; set kd {1 3} } else { set kv {1 3}; set kd {0 2} }
    bus $cu $NF_U $L_CS $kv $yAhi
    bus $cu $NF_U $L_CS $kd $yAlo
    via 2 $cu $yVBP                               ;# gate bar onto the VBP line
    via 3 $cu $yAlo                               ;# drain to its channel track
    vw m4 $cu $yAlo $track($unet($u))
    via 3 $cu $track($unet($u))
}
hw m3 [expr {-6.5*$pitchU-1.27}] [expr {6.5*$pitchU+1.27}] $yVBP   ;# VBP: the units' gates
# SPD1 (VDD to VG, gate PON) and MWP (VDD to W, gate PON), mirrored; outer strip = source (VDD)
foreach s {-1 1} sfx {P N} vg {VGP VGN} w {WP WN} {
    set cm [expr {$s*21.435}] ; set c1 [expr {$s*22.93}]
    dev MWP$sfx sg13_lv_pmos $mwp $cm $yA 180
    dev SPD1$sfx sg13_lv_pmos $spd1 $c1 $yA 180
    foreach c [list $cm $c1] l [list $L_MWP $L_SPD1] net [list $w $vg] yg {3.6 4.1} {
        set xsrc [expr {$c + $s*($l+0.38)/2.0}] ; set xdrn [expr {$c - $s*($l+0.38)/2.0}]
        vw m2 $xsrc [expr {$yA}] [expr {$yAhi+0.145}] 0.2 ;# source strip up to the VDD bus
        via 2 $xsrc $yAhi
        stack 2 4 $xdrn [expr {$yA+0.2}]               ;# drain up to its track
        vw m4 $xdrn [expr {$yA+0.2}] $track($net)
        via 3 $xdrn $track($net)
        rect m2 [expr {$c-0.44}] [expr {$yg-0.145}] [expr {$c+0.44}] [expr {$yg+0.145}]
        stack 2 4 $c $yg                                ;# gate down to PON
        vw m4 $c $yg $yPON
        via 3 $c $yPON
    }
}
# the VDD well: one n-well over the units, SPD1 and MWP; n-taps at both ends and along its top
set xW 24.42
rect nwell -$xW 2.51 $xW 7.82
tap n [expr {-$xW+0.24}] 2.82 [expr {-$xW+0.54}] 7.58
tap n [expr {$xW-0.54}] 2.82 [expr {$xW-0.24}] 7.58
tap n [expr {-$xW+0.24}] 7.28 [expr {$xW-0.24}] 7.58
hw m3 [expr {-$xW+0.39}] [expr {$xW-0.39}] $yAhi               ;# VDD bus, taps to taps
stack 1 3 [expr {-$xW+0.39}] $yAhi
stack 1 3 [expr {$xW-0.39}] $yAhi
# SPD2 (bottom plate to VSS, gate GON), mirrored: odd strips BP (upper bus), even ones VSS (lower)
foreach s {-1 1} sfx {P N} {
    set c2 [expr {$s*27.39}] ; set yS2 5.225
    dev SPD2$sfx sg13_lv_nmos $spd2 $c2 $yS2 180
    bus $c2 $NF_SPD2 $L_SPD2 [odds $NF_SPD2] 7.0
    bus $c2 $NF_SPD2 $L_SPD2 [evens $NF_SPD2] 4.0
    hw m3 [expr {$c2+$s*1.0}] [expr {$s*33.5}] 7.0                ;# BP out to the edge
    hw m3 $c2 [expr {$s*($xRing-0.2)}] 4.0                          ;# VSS to the ring
    stack 1 3 [expr {$s*($xRing-0.2)}] 4.0
    foreach x [list [expr {$c2-1.275}] [expr {$c2+1.275}]] {        ;# gate down to GON (fingers 1, 6)
        stack 2 4 $x 2.6
        vw m4 $x 2.6 $yGON
        via 3 $x $yGON
    }
}

# -- tracks ------------------------------------------------------------------------------------
hw m3 -23.08 23.08 $yPON                         ;# PON: SPD1+-, MWP+-
hw m3 -28.54 28.54 $yGON                         ;# GON: SPD2+-
hw m3 -22.12 22.12 $yOP                          ;# OUTP: MF+ a, b and the MCS+ units
hw m3 -22.12 22.12 $yON                          ;# OUTN
hw m3 -$xRing 26.61 $yWP                         ;# WP: MR+, MF+ taps, MRCS+, MWP+, CWM+; out at the left edge
hw m3 -26.61 $xRing $yWN                         ;# WN: the mirror image, out at the right edge
hw m3 -$xRing 20.62 $yVGP                        ;# VGP: MF+, MR+, SPD1+, Cs+; out at the left edge
hw m3 -20.62 $xRing $yVGN                        ;# VGN: out at the right edge

# -- the ports at the cell's edges, for the macro (layout/anaswitch_hold.tcl) ----------------------
# VGP, WP leave on the left edge and VGN, WN on the right (the tracks above, Metal3); OUTP and OUTN
# rise on Metal4 to the top edge at x = -+14.7, between the row-A units' links (x = -13.23, -16.17)
# and clear of the followers' links and the wells' taps, under their own side's Cs column; VDD, VBP,
# PON and GON drop on Metal4 from their buses to the bottom edge at x = 0, -8.82, -4.41 and 4.41,
# below row A's links (which start at y 3.925). Each pin's Metal4 ends on the ring's outer edge.
foreach {net x y0 y1} [list OUTP -14.7 $yOP $yRing OUTN 14.7 $yON $yRing \
                           VDD 0 $yAhi 0 VBP -8.82 $yVBP 0 PON -4.41 $yPON 0 GON 4.41 $yGON 0] {
    via 3 $x $y0
    vw m4 $x $y0 $y1 0.4
}

# -- capacitors: CWM+ | Cs A | Cs B | Cs B | Cs A | CWM- ------------------------------------------
# Cs units 9.08 x 9.07 um (Metal5 plates 10.28 x 10.27), two a column; columns A (Cs+) outer,
# B (Cs-) inner and abutting, so each side's four units have their centroid at x = 0
set csp [list w $CS_W l $CS_L doports 0]
set cwp [list w $CWM_W l $CWM_W doports 0]
set yR1 [expr {$yC0 + 5.135}] ; set yR2 [expr {$yC0 + 5.135 + 10.27}]
foreach col {-16.02 -5.14 5.14 16.02} n {A1 B1 B2 A2} {
    dev CS${n}a cap_cmim $csp $col $yR1
    dev CS${n}b cap_cmim $csp $col $yR2
}
dev CWMP cap_cmim $cwp -26.46 $yR1
dev CWMN cap_cmim $cwp 26.46 $yR1
# top plates (TopMetal1): each column's two units joined and brought down to a TopVia1 below the
# array; the B columns' plates joined across x = 0
set m1t [expr {$yR1+4.335}] ; set m2b [expr {$yR2-4.335}] ;# the top plates' facing edges
foreach x {-16.02 16.02} {
    rect m6 [expr {$x-4.34}] $m1t [expr {$x+4.34}] $m2b
}
rect m6 -9.48 $m1t 9.48 $m2b
rect m6 -1.0 [expr {$yR1-4.335}] 1.0 [expr {$yR2+4.335}]
foreach x {-16.02 0 16.02} {
    rect m6 [expr {$x-1.2}] [expr {$yV5-0.82}] [expr {$x+1.2}] [expr {$yR1-4.0}]
    down64 $x $yV5
}
foreach x {-26.46 26.46} {
    rect m6 [expr {$x-0.82}] [expr {$yV5-0.82}] [expr {$x+0.82}] [expr {$yR1-2.5}]
    down64 $x $yV5
}
# and Metal4 down to their tracks
vw m4 -16.02 [expr {$yV5-0.8}] $yVGP ; via 3 -16.02 $yVGP
vw m4 16.02 [expr {$yV5-0.8}] $yVGP  ; via 3 16.02 $yVGP
vw m4 0 [expr {$yV5-0.8}] $yVGN      ; via 3 0 $yVGN
vw m4 -26.46 [expr {$yV5-0.8}] $yWP  ; via 3 -26.46 $yWP
vw m4 26.46 [expr {$yV5-0.8}] $yWN   ; via 3 26.46 $yWN
# bottom plates (Metal5): BP+ from SPD2+ up the left edge (Metal4) and along Metal3 below the
# array to both A columns; BP- the mirror image to the joined B columns. Via4 keeps 0.81 um from
# the MIM (Magic's MIM.i), so it lands on a Metal5 tab below each plate.
proc bptab {x y4} {
    global yC0
    rect m5 [expr {$x-0.3}] [expr {$y4-0.3}] [expr {$x+0.3}] [expr {$yC0+0.05}]
}
set yV4 19.3 ; set yBPP 18.5 ; set yBPN 17.7
vw m4 -33.5 7.0 $yBPP ; via 3 -33.5 7.0 ; via 3 -33.5 $yBPP
hw m3 -33.5 19.5 $yBPP
foreach x {-19.5 19.5} { bptab $x $yV4 ; up35 $x $yBPP $yV4 }
vw m4 33.5 7.0 $yBPN ; via 3 33.5 7.0 ; via 3 33.5 $yBPN
hw m3 5.14 33.5 $yBPN
bptab 5.14 $yV4 ; up35 5.14 $yBPN $yV4
# the ballast caps' bottom plates to the ring (VSS), on a Metal5 tab out of the plate's outer side
foreach s {-1 1} {
    set xv [expr {$s*31.9}]
    rect m5 [expr {min($xv-0.3*$s, $s*31.1)}] 27.6 [expr {max($xv-0.3*$s, $s*31.1)}] 28.4
    rect m5 [expr {$xv-0.3}] 27.6 [expr {$xv+0.3}] 28.4
    hw m3 [expr {$s*($xRing-0.2)}] $xv 27.4
    stack 1 3 [expr {$s*($xRing-0.2)}] 27.4
    up35 $xv 27.4 28.0
}

# -- substrate ties (VSS): a ring round the cell, a strip between the rows -------------------------
tap p -$xRing 0 $xRing 0.4
tap p -$xRing [expr {$yRing-0.4}] $xRing $yRing
tap p -$xRing 0 [expr {-$xRing+0.4}] $yRing
tap p [expr {$xRing-0.4}] 0 $xRing $yRing
tap p -$xRing 8.4 $xRing 8.8
stack 1 3 [expr {-$xRing+0.2}] $yBhi
stack 1 3 [expr {$xRing-0.2}] $yBhi

# -- ports, labelled on metal --------------------------------------------------------------------
port VDD m3 0 $yAhi
port VSS m3 0 $yBhi
port VBP m3 0 $yVBP
port PON m3 0 $yPON
port GON m3 0 $yGON
port VGP m3 -25.0 $yVGP
port VGN m3 25.0 $yVGN
port OUTP m3 0 $yOP
port OUTN m3 0 $yON
port WP m3 0 $yWP
port WN m3 0 $yWN

finish th_core
quit -noprompt

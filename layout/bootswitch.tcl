# bootswitch: the bootstrapped NMOS sampling switch of anaswitch-hold, one side of the pair
# (IHP SG13G2, Magic with the kit's device generators).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/bootswitch.tcl       (run from the project's root: `make layout`)
#
# Writes build/layout/bootswitch.gds (and .mag). Drawn once, as the + side: it sits LEFT of th_core
# in the macro, and the macro places the - side as its mirror image about a vertical axis (nothing
# here depends on the orientation). x = 0 is the cell's left (outer) edge, y = 0 its bottom edge;
# units um, y upwards. The cell is 38.6 x 34.4 um (the p-tap ring's outer edges).
#
# Pins, for the macro (each label on a shape that reaches the bounding box's edge where said):
#   (the bounding box is the ring's pSD, 0.03 um beyond the ring: x -0.03 .. 38.63, y -0.03 .. 34.43;
#   each pin's metal below reaches that edge)
#   IN    Metal3, 0.3 um wide, centred y = 9.0, from the LEFT edge (x = -0.03) inwards
#   VDD   Metal3, 0.3 um wide, centred y = 6.0, from the LEFT edge inwards
#   VSS   Metal3, 0.3 um wide, centred y = 5.4, from the LEFT edge inwards; also the p-tap ring
#         (Metal1) round the cell
#   VG    Metal3, 0.4 um wide, centred y = 17.0 (th_core's VGP track height; the two cells'
#         bottoms align), from MS to the RIGHT edge (x = 38.63); nothing else within 2 um of it but
#         MS's own buses and CK (VG's compensation cap, over it)
#   TRK   Metal4 stub, 0.3 um wide, centred x = 36.6, from the BOTTOM edge (y = -0.03) to y = 1.15
#   TRKB  Metal4 stub, 0.3 um wide, centred x = 37.4, from the BOTTOM edge to y = 1.75
#   TOP   labelled on the Metal1 of the TOP well's n-tap (x = 27.4, y = 3.62): the boost PMOS well,
#         a port so that the level above hangs the kit's n-well diode on it (design review DR13)
# Plan:
#   gate tracks      TRK (y 1.0) and TRKB (1.6) on Metal3 at the bottom, from the pins inwards
#   device row       every device but MS in one row, turned 180 degrees (gates at the bottom, y 2.4):
#                    MCB MPS | VDD well: MPU tap MPK1 MPK2 | MNK1 MNK2 MPD2 MPD1 MB MPC |
#                    TOP well: MG MCT tap. Gates on TRK/TRKB drop on Metal2 to their track; other
#                    gates rise on Metal4 to their net's channel track
#   channel          seven Metal3 levels above the row (y 5.4 .. 9.0, 0.6 apart), each source/drain
#                    strip rising on Metal2 to its net's level: VSS, G | VDD | KB | KA, X, TOP |
#                    BOT | P | IN
#   CB               four 10 x 10 um cap_cmim units (2 x 2) over x 1.2 .. 24.2, y 10.2 .. 33.2:
#                    one Metal5 bottom plate (BOT), one TopMetal1 sheet over the four top plates
#                    (TOP); TOP and BOT come down to the channel on Metal4 below the array
#   right column     MS (x 31.2, VG bus y 17.0, IN bus 15.4, gates below), CK on the VG bus beside
#                    it (x 33.8 .. 37.8); the column keeps clear from y 7.5 to 24.5 so that a
#                    wider MS (the fault fault_switch_too_wide: 8 fingers of 16 um) fits; G rises
#                    to MS's gate bar on Metal4 from the channel, KB to CK's bottom plate
#   a p-tap ring (VSS) round the cell
# Inner nets labelled on metal for the benches' probes: G, BOT, P, X, KA, KB.

# ---- sizes (from xschem/bootswitch.sch; reasons there) -----------------------------------------
set W_MS 4.0 ; set NF_MS 4   ;# MS 16/0.13 um: 4 fingers of 4 um (the switch; VG on the odd strips)
set L_MIN 0.13               ;# every switch device at the minimum L but MCB
set CB_W 10.0                ;# CB: 0.6 pF as 4 units of 10 x 10 um cap_cmim; the kit's model gives
                             ;# 1.5 fF/um2 x 100 + 0.04 fF/um x 40 = 151.6 fF a unit, 606.4 fF
set CK_W 2.8                 ;# CK: 2.8 x 2.8 um cap_cmim, about 12 fF

# ---- helpers: rectangles, wires, the kit's vias, the kit's generators ---------------------------
source layout/draw.tcl

# (bootswitch's own) Net-tagged shapes on Metal2, Metal3 and Metal4: every wire below is also
# recorded with its net, and two shapes of different nets on one layer closer than 0.21 um stop the
# script (a short, which Magic's DRC does not report, or a spacing error).
set shapes {}
proc note {layer net x1 y1 x2 y2} {
    global shapes
    foreach s $shapes {
        lassign $s l n a1 b1 a2 b2
        if {$l ne $layer || $n eq $net} continue
        if {$x1 < $a2 + 0.21 && $a1 < $x2 + 0.21 && $y1 < $b2 + 0.21 && $b1 < $y2 + 0.21} {
            error "bootswitch.tcl: $layer of $net at ($x1 $y1 $x2 $y2) meets $n at ($a1 $b1 $a2 $b2)"
        }
    }
    lappend shapes [list $layer $net $x1 $y1 $x2 $y2]
}
proc nhw {layer net x1 x2 y {w 0.3}} {
    hw $layer $x1 $x2 $y $w
    note $layer $net [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}]
}
proc nvw {layer net x y1 y2 {w 0.3}} {
    vw $layer $x $y1 $y2 $w
    note $layer $net [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}]
}
# a via n at (x, y) on net: its pads noted as 0.3 um squares on both metals
proc nvia {n net x y} {
    via $n $x $y
    note m$n $net [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    note m[expr {$n+1}] $net [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
# a Metal4 link at x from y1 to y2, with a via3 at y1 and (v2 1) at y2 onto Metal3
proc link4 {net x y1 y2 {v2 1}} {
    nvia 3 $net $x $y1
    if {$v2} { nvia 3 $net $x $y2 }
    nvw m4 $net $x $y1 $y2
}
# a stack from Metal2 to Metal4 at (x, y) on net, its Metal3 pad 0.4 um square (minimum area)
proc nstack24 {net x y} {
    stack 2 4 $x $y
    note m3 $net [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    note m4 $net [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}

# ---- the cell ---------------------------------------------------------------------------------
cellname rename (UNNAMED) bootswitch
load bootswitch
snap internal
units internal  ;# the kit's via procedures read box sizes in internal units

set xRing 38.6 ; set yRing 34.4                 ;# the p-tap ring's outer edges
set eB 0.03          ;# the ring's pSD reaches 0.03 um beyond them: the bounding box, which pins reach
set yTRK 1.0 ; set yTRKB 1.6                    ;# gate tracks (Metal3)
set yG 2.4                                      ;# the row's gate contacts (orient 180)
# channel levels (Metal3, 0.3 um wide), by net; nets on one level lie apart in x
# G, the boosted gate, on the lowest level beside VSS and under VDD (KB two levels away: their
# tracks side by side coupled 2.3 fF)
array set lev {VSS 5.4 G 5.4 VDD 6.0 KB 6.6 KA 7.2 X 7.2 TOP 7.2 BOT 7.8 P 8.4 IN 9.0}
set xTRK 36.6 ; set xTRKB 37.4                  ;# the pins' Metal4 stubs
set xMS 31.2 ; set yMS 16.2                     ;# MS's centre: VG bus at yMS + 0.8 = 17.0
set yVG 17.0 ; set yIN 15.4
set xCK 35.8 ; set yCK 17.0                     ;# CK's centre, on the VG bus
set xIN 28.3                                    ;# IN's Metal4 from the channel up to MS's IN bus
set xCB 1.2 ; set yCB 10.2                      ;# CB's lower left corner (Metal5 plate)
set xB 10.6 ; set xT 22.5                       ;# BOT's and TOP's links between CB and the channel

# -- the row: devices left to right, turned 180 degrees (gates at the bottom, y = yG) ------------
# entry: name, type (n, p, or well/tap/end), W, L, fingers, the nets of the strips left to right,
# the gate net; "well NET" opens an n-well, "tap" puts its n-tap column there, "end" closes it.
set row {
    MCB  n 0.5 0.5  1 {VSS BOT}            TRKB
    MPS  n 1.0 0.13 1 {BOT P}              TRK
    well VDD
    MPU  p 2.0 0.13 1 {P VDD}              TRK
    tap
    MPK1 p 1.0 0.13 1 {KA VDD}             TRKB
    MPK2 p 2.0 0.13 1 {VDD KB}             KA
    end
    MNK1 n 0.5 0.13 1 {KA VSS}             TRKB
    MNK2 n 1.0 0.13 1 {VSS KB}             KA
    MPD2 n 2.0 0.13 2 {VSS X VSS}          TRKB
    MPD1 n 2.0 0.13 2 {X G X}              VDD
    MB   n 2.0 0.13 2 {IN BOT IN}          G
    MPC  n 2.0 0.13 4 {VDD G VDD G VDD}    TRK
    well TOP
    MG   p 2.0 0.13 2 {TOP G TOP}          P
    MCT  p 2.0 0.13 1 {VDD TOP}            G
    tap
    end
}
# spacings (um): NMOS diffusions 0.7 apart, 1.0 from an n-well; PMOS 0.5 inside their well's
# edge and 0.7 apart; an n-tap column (0.3 wide) 0.46 from the diffusions beside it, the well
# 0.24 beyond it
set x 1.0                    ;# the next diffusion's left edge (the ring's inner edge is 0.4)
set ends {}                  ;# per net: the x of every point that its channel track must reach
proc reach {net xp} { global ends; dict lappend ends $net $xp }
set yWlo [expr {$yG - 0.09}] ;# the wells' bottom (the generator's: 0.31 under the diffusion side
set yWhi [expr {$yG + 0.22 + 2.0 + 0.31}] ;# ... and 0.31 over the 2 um devices), 2.62 um tall
set inwell 0
set i 0
while {$i < [llength $row]} {
    set name [lindex $row $i]
    if {$name eq "well"} {
        set wnet [lindex $row [expr {$i+1}]]
        set xw0 [expr {$x - 0.7 + 1.0}]            ;# well edge 1.0 from the last NMOS
        set x [expr {$xw0 + 0.5}]
        set inwell 1 ; set first 1
        incr i 2 ; continue
    }
    if {$name eq "tap"} {
        set xt [expr {$x - 0.7 + 0.46 + 0.15}]     ;# 0.46 from the diffusion on its left
        tap n [expr {$xt-0.15}] [expr {$yG+0.22}] [expr {$xt+0.15}] [expr {$yG+2.22}]
        stack 1 2 $xt [expr {$yG+1.9}]
        nvw m2 $wnet $xt [expr {$yG+1.9}] $lev($wnet) 0.2
        nvia 2 $wnet $xt $lev($wnet)
        reach $wnet $xt
        set tapx($wnet) $xt
        set x [expr {$xt + 0.15 + 0.46}]
        incr i ; continue
    }
    if {$name eq "end"} {
        set xw1 [expr {max($x - 0.7 + 0.5, $tapx($wnet) + 0.39)}]
        rect nwell $xw0 $yWlo $xw1 $yWhi
        set well($wnet) [list $xw0 $yWlo $xw1 $yWhi]
        set x [expr {$xw1 + 1.0}]
        set inwell 0
        incr i ; continue
    }
    lassign [lrange $row $i [expr {$i+6}]] name type w l nf nets gnet
    incr i 7
    set hd [expr {$nf*($l+0.38)/2.0 + 0.15}]
    set cx [expr {$x + $hd}]
    set cy [expr {$yG + $w/2.0 + 0.125}]
    set par [list w $w l $l nf $nf topc 1 botc 0 doports 0]
    if {$nf > 1} { lappend par conn_gates 1 }
    # a 0.5 um finger at minimum L: the generator's gate via1 and Metal2 pad come within 0.12 um
    # of the strips' (M2.b, V1.b); its gate is taken down on Metal1 to a via1 0.55 um lower
    set low [expr {$w < 0.6 && $l < 0.2}]
    if {$low} { lappend par viagate 0 }
    dev $name sg13_lv_${type}mos $par $cx $cy 180
    set pos($name) [list $cx $cy $w $l $nf]
    # each strip on Metal2 up to its net's channel level
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        set xs [sx $cx $nf $l $k]
        nvw m2 $net $xs $cy $lev($net) 0.2
        nvia 2 $net $xs $lev($net)
        reach $net $xs
    }
    # the gate: TRK and TRKB drop on Metal2 to their track; any other rises on Metal4 to its level
    set xg [fx $cx $nf $l 0]
    if {$gnet eq "TRK" || $gnet eq "TRKB"} {
        set yt [expr {$gnet eq "TRK" ? $yTRK : $yTRKB}]
        set yd $yG
        if {$low} {
            set yd [expr {$yG - 0.55}]
            rect m1 [expr {$xg-0.145}] [expr {$yd-0.15}] [expr {$xg+0.145}] [expr {$yG+0.05}]
            via 1 $xg $yd
            rect m2 [expr {$xg-0.2}] [expr {$yt-0.15}] [expr {$xg+0.2}] [expr {$yd+0.15}] ;# M2.d
        }
        nvw m2 $gnet $xg $yt $yd 0.2
        nvia 2 $gnet $xg $yt
        dict lappend gends $gnet $xg
    } else {
        if {$nf == 1} {                             ;# one contact's Metal2: under M2.d's area
            rect m2 [expr {$xg-0.44}] [expr {$yG-0.145}] [expr {$xg+0.44}] [expr {$yG+0.145}]
        }
        nstack24 $gnet $xg $yG
        link4 $gnet $xg $lev($gnet) $yG 0
        reach $gnet $xg
    }
    set x [expr {$cx + $hd + 0.7}]
}
set xRowEnd $xw1                                  ;# the TOP well's right edge

# -- MS, the switch, in the right column: turned 180 degrees (gates below), IN on the even strips,
# VG on the odd ones (the fewer: the held node's junction and leakage) ---------------------------
set msp [list w $W_MS l $L_MIN nf $NF_MS conn_gates 1 topc 1 botc 0 doports 0]
dev MS sg13_lv_nmos $msp $xMS $yMS 180
set ygMS [expr {$yMS - $W_MS/2.0 - 0.125}]       ;# MS's gate bar
set vgx {} ; set inx {}
for {set k 0} {$k <= $NF_MS} {incr k} {
    set xs [sx $xMS $NF_MS $L_MIN $k]
    if {$k % 2} { nvia 2 VG $xs $yVG ; lappend vgx $xs } else { nvia 2 IN $xs $yIN ; lappend inx $xs }
}
nhw m3 VG [expr {[lindex $vgx 0]-0.145}] [expr {$xRing+$eB}] $yVG 0.4 ;# VG: MS to the right edge
nhw m3 IN $xIN [expr {[lindex $inx end]+0.145}] $yIN 0.4        ;# IN: from its Metal4 link to MS
link4 IN $xIN $lev(IN) $yIN
reach IN $xIN
reach IN -$eB                                                     ;# the IN pin, left edge
# G: from the channel up to MS's gate bar, on the gate contact left of MS's centre
set xgMS [expr {$xMS - ($L_MIN+0.38)/2.0}]
nstack24 G $xgMS $ygMS
link4 G $xgMS $lev(G) $ygMS 0
reach G $xgMS

# -- CK: VG on its top plate (PLUS), KB on its bottom plate (Metal5) -------------------------------
dev CK cap_cmim [list w $CK_W l $CK_W doports 0] $xCK $yCK
set hk [expr {$CK_W/2.0}]
# top plate: TopMetal1 over its contact, a tab up to TopVia1 at yCK + 3.6, Metal4 down to VG's bus
set yT1 [expr {$yCK + 3.6}]
rect m6 [expr {$xCK-$hk+0.2}] [expr {$yCK-$hk+0.2}] [expr {$xCK+$hk-0.2}] [expr {$yCK+$hk-0.2}]
rect m6 [expr {$xCK-0.82}] [expr {$yCK}] [expr {$xCK+0.82}] [expr {$yT1+0.82}]
down64 $xCK $yT1
link4 VG $xCK $yVG [expr {$yT1-0.8}] 0
# bottom plate: a Metal5 tab down out of the plate, via4 1.2 um from the MIM, Metal4 to KB's level
set yK4 [expr {$yCK - $hk - 1.2}]
rect m5 [expr {$xCK-0.3}] [expr {$yK4-0.3}] [expr {$xCK+0.3}] [expr {$yCK-$hk-0.55}]
via 4 $xCK $yK4
link4 KB $xCK $lev(KB) $yK4 0
reach KB $xCK

# -- CB: 2 x 2 units; one Metal5 bottom plate, one TopMetal1 sheet over the four top plates ---------
set pitch [expr {$CB_W + 1.2 + 0.6}]             ;# Metal5 plates 0.6 um beyond the MIM, 0.6 apart
set cbp [list w $CB_W l $CB_W doports 0]
foreach {n i j} {1 0 0 2 1 0 3 0 1 4 1 1} {
    dev CB$n cap_cmim $cbp [expr {$xCB + 0.6 + $CB_W/2 + $i*$pitch}] \
        [expr {$yCB + 0.6 + $CB_W/2 + $j*$pitch}]
}
set xCB1 [expr {$xCB + $pitch + $CB_W + 1.2}] ; set yCB1 [expr {$yCB + $pitch + $CB_W + 1.2}]
rect m5 $xCB $yCB $xCB1 $yCB1
rect m6 [expr {$xCB+0.8}] [expr {$yCB+0.8}] [expr {$xCB1-0.8}] [expr {$yCB1-0.8}]
# TOP: a TopMetal1 tab down out of the sheet to TopVia1 below the array, Metal4 to TOP's level
set yTV [expr {$yCB - 1.1}]
rect m6 [expr {$xT-0.82}] [expr {$yTV-0.82}] [expr {$xT+0.82}] [expr {$yCB+1.3}]
down64 $xT $yTV
link4 TOP $xT $lev(TOP) [expr {$yTV-0.8}] 0
reach TOP $xT
# BOT: a Metal5 tab down out of the plate, via4 1.2 um from the MIM, Metal4 to BOT's level
set yB4 [expr {$yCB - 0.6}]
rect m5 [expr {$xB-0.3}] [expr {$yB4-0.3}] [expr {$xB+0.3}] [expr {$yCB+0.05}]
via 4 $xB $yB4
link4 BOT $xB $lev(BOT) $yB4 0
reach BOT $xB

# -- the channel tracks: each net's level from its leftmost to its rightmost point ----------------
reach VDD -$eB ; reach VSS -$eB                  ;# the supply pins, left edge
dict for {net xs} $ends {
    set x1 [tcl::mathfunc::min {*}$xs] ; set x2 [tcl::mathfunc::max {*}$xs]
    if {$x1 > 0.0} { set x1 [expr {$x1-0.15}] }
    nhw m3 $net $x1 [expr {$x2+0.15}] $lev($net)
}
# the gate tracks, from the leftmost gate to the pin's stub; the stubs down to the bottom edge
foreach net {TRK TRKB} xp [list $xTRK $xTRKB] yt [list $yTRK $yTRKB] {
    set xs [dict get $gends $net]
    nhw m3 $net [expr {[tcl::mathfunc::min {*}$xs]-0.15}] [expr {$xp+0.15}] $yt
    nvia 3 $net $xp $yt
    nvw m4 $net $xp -$eB [expr {$yt+0.15}]
}

# -- substrate ties (VSS): a ring round the cell; VSS's track onto it at the left -----------------
tap p 0 0 $xRing 0.4
tap p 0 [expr {$yRing-0.4}] $xRing $yRing
tap p 0 0 0.4 $yRing
tap p [expr {$xRing-0.4}] 0 $xRing $yRing
stack 1 3 0.2 $lev(VSS)

# -- ports and probed nets, labelled on metal ------------------------------------------------------
port VDD m3 0.3 $lev(VDD)
port VSS m3 0.3 $lev(VSS)
port IN  m3 0.3 $lev(IN)
port VG  m3 [expr {$xRing-0.3}] $yVG
port TRK m4 $xTRK 0.3
port TRKB m4 $xTRKB 0.3
port TOP m1 $tapx(TOP) [expr {$yG+1.22}]
foreach net {G BOT P X KA KB} {
    set xs [dict get $ends $net]
    port $net m3 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0}] $lev($net)
}
puts "bootswitch: TOP well [join $well(TOP)], VDD well [join $well(VDD)], MS gate bar y $ygMS"

finish bootswitch
quit -noprompt

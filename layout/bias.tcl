# bias: the IREF diode, the silicide link to VBP and the VBP decap of anaswitch-hold
# (IHP SG13G2, Magic with the kit's device generators).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/bias.tcl             (run from the project's root: `make layout`)
#
# Writes build/layout/bias.gds (and .mag). Sizes from xschem/bias.sch (reasons there). Plan; x = 0
# at the ring's left edge, units um, y upwards:
#   rows 0..4 (y 11.8 + 9.6 r)  MDC: ten equal units of 160/2 um (20 fingers of 8 um), two a row,
#                     gates on top. Per row a Metal3 VDD bus over every source/drain strip, a
#                     Metal3 VBP line along the gate bar, and an n-tap strip below the row
#   VBP spine         one Metal4 line at x = 9.165 (RL's VBP end), up through every row's VBP line
#   bottom strip      MD (16/0.4 um, 4 fingers, gates at the bottom) in a foot of the same well,
#                     RL (rsil 1 x 0.5 um, turned 90 degrees) to its right in the substrate:
#                     MD's IREF plate (Metal3) -> RL -> VBP spine
#   the VDD well      one n-well over MD and all of MDC (every PMOS here has its well on VDD), with
#                     n-tap columns at both ends and one between the two MDC columns, and the rows'
#                     strips (no P+ more than 20 um from a tie: LU.a); each row's VDD bus lands on
#                     the three columns
#   a p-tap ring (VSS) round the cell; RL's body is the substrate it ties
# Metal: the generators' Metal1/Metal2 strips (vertical) and gate bars (horizontal); Metal3
# horizontal buses; Metal4 the VBP spine.

# ---- sizes (from xschem/bias.sch; reasons there) -----------------------------------------------
set L_MD  0.4  ;# MD 16/0.4 um = 4 fingers of 4 um: MCS's L and finger width (the mirror's ratio)
set W_MD  4.0
set NF_MD 4
set L_DC  2.0  ;# MDC 1600/2 um = 200 fingers of 8 um, drawn as 10 units of 20 fingers (160 um);
set W_DC  8.0  ;# netgen merges the parallel units into the schematic's one device
set NF_DC 20
set RL_W  1.0  ;# RL rsil 1 x 0.5 um: the link between the IREF and VBP pins
set RL_L  0.5

# ---- helpers: rectangles, wires, the kit's vias, the kit's generators ---------------------------
source layout/draw.tcl

# ---- the cell ---------------------------------------------------------------------------------
cellname rename (UNNAMED) bias
load bias
snap internal
units internal  ;# the kit's via procedures read box sizes in internal units

# the decap's columns: diffusion half width hd, 0.46 um from each n-tap column
set hd [expr {$NF_DC*($L_DC+0.38)/2.0 + 0.15}]  ;# 23.95
set xW0 1.6                                      ;# the well's left edge (ring 0..0.4)
set xtL [expr {$xW0 + 0.39}]                     ;# n-tap columns (centres)
set xc1 [expr {$xW0 + 1.0 + $hd}]                ;# MDC column centres
set xc2 [expr {$xc1 + 2*$hd + 1.32}]
set xtM [expr {($xc1 + $xc2)/2.0}]
set xtR [expr {$xc2 + $hd + 0.61}]
set xW1 [expr {$xc2 + $hd + 1.0}]
set xRing [expr {$xW1 + 1.6}]                    ;# the ring's outer right edge
# heights
set yMD 4.2                                      ;# MD's centre (orient 180: gate bar at 2.075)
set yMDi [expr {$yMD - 0.9}]                     ;# MD's IREF bus (drains), RL's centre line
set yMDv [expr {$yMD + 1.1}]                     ;# MD's VDD bus (sources)
set yMDg [expr {$yMD - $W_MD/2 - 0.125}]         ;# MD's gate bar
set yR0 11.8 ; set pitchR 9.6 ; set nRows 5      ;# MDC rows; below each, an n-tap strip (LU.a)
set yWb 6.6                                      ;# the main well's bottom edge (MD's foot below)
set yWt [expr {$yR0 + ($nRows-1)*$pitchR + 4.6}] ;# its top edge, 54.8
set yRing [expr {$yWt + 1.6}]                    ;# the ring's outer top edge

# -- MDC: ten units, two a row, gates on top ----------------------------------------------------
# conn_gates 0: at L = 2 um the generator's joined gate bar (Metal2) comes 0.15 um from the strips'
# Metal2 (M2.b); each finger's own contact pad takes a via2 to the row's VBP line instead
set dcp [list w $W_DC l $L_DC nf $NF_DC conn_gates 0 topc 1 botc 0 doports 0]
set vbpY {}
for {set r 0} {$r < $nRows} {incr r} {
    set yr [expr {$yR0 + $r*$pitchR}]
    set yv [expr {$yr - 0.1}]                    ;# VDD bus: the diffusion's middle
    set yg [expr {$yr + $W_DC/2 + 0.125}]        ;# the gate bar: VBP line
    lappend vbpY $yg
    foreach cx [list $xc1 $xc2] c {a b} {
        dev MDC$r$c sg13_lv_pmos $dcp $cx $yr
        bus $cx $NF_DC $L_DC [all $NF_DC] $yv    ;# every strip is VDD
        for {set j 0} {$j < $NF_DC} {incr j} { via 2 [fx $cx $NF_DC $L_DC $j] $yg }
    }
    hw m3 $xtL $xtR $yv                          ;# the row's VDD bus, tap to tap
    foreach x [list $xtL $xtM $xtR] { stack 1 3 $x $yv }
    hw m3 [expr {[fx $xc1 $NF_DC $L_DC 0]-0.145}] [expr {[fx $xc2 $NF_DC $L_DC [expr {$NF_DC-1}]]+0.145}] $yg
}

# -- MD: the diode, gates at the bottom; odd strips IREF (drains), even ones VDD -----------------
set xMD [expr {$xW0 + 1.0 + $NF_MD*($L_MD+0.38)/2.0 + 0.15}]
set mdp [list w $W_MD l $L_MD nf $NF_MD conn_gates 1 topc 1 botc 0 doports 0]
dev MD sg13_lv_pmos $mdp $xMD $yMD 180
bus $xMD $NF_MD $L_MD [evens $NF_MD] $yMDv
hw m3 $xtL [sx $xMD $NF_MD $L_MD 0] $yMDv
stack 1 3 $xtL $yMDv
foreach k [odds $NF_MD] { via 2 [sx $xMD $NF_MD $L_MD $k] $yMDi }
for {set j 0} {$j < $NF_MD} {incr j} { via 2 [fx $xMD $NF_MD $L_MD $j] $yMDg }
# the IREF plate: drains and gates joined on Metal3
set xMDr [expr {[sx $xMD $NF_MD $L_MD $NF_MD]+0.145}]
rect m3 [expr {[fx $xMD $NF_MD $L_MD 0]-0.145}] [expr {$yMDg-0.2}] $xMDr [expr {$yMDi+0.2}]

# -- RL: rsil turned 90 degrees, IREF end on the left, VBP end on the right ---------------------
set xRL [expr {$xMDr + 2.7}]                    ;# 8.715: its poly 1.1 um clear of MD's well foot
set rlp [list w $RL_W l $RL_L guard 0 bar 0 doports 0]
dev RL rsil $rlp $xRL $yMDi 90
set xRi [expr {$xRL - 0.45}] ; set xRv [expr {$xRL + 0.45}]   ;# its terminals' Metal2 pads
via 2 $xRi $yMDi
hw m3 [expr {$xMDr-0.2}] $xRi $yMDi
stack 2 4 $xRv $yMDi
rect m3 [expr {$xRv-0.2}] [expr {$yMDi-0.2}] [expr {$xRv+0.2}] [expr {$yMDi+0.2}]  ;# M3.d: area
# the VBP spine: Metal4 from RL to the top row's VBP line, a via3 on each row's line
# (and on to the cell's top edge: VBP's pin for the macro)
vw m4 $xRv $yMDi $yRing 0.4
foreach y $vbpY { via 3 $xRv $y }

# -- the VDD well and its n-taps ------------------------------------------------------------------
set xFoot [expr {$xMDr - 0.145 + 0.15 + 1.0}]   ;# MD's foot: 1 um beyond its diffusion
rect nwell $xW0 $yWb $xW1 $yWt
rect nwell $xW0 1.6 $xFoot [expr {$yWb+0.01}]
tap n [expr {$xtL-0.15}] 1.91 [expr {$xtL+0.15}] [expr {$yWt-0.31}]
foreach x [list $xtM $xtR] {
    tap n [expr {$x-0.15}] [expr {$yWb+0.31}] [expr {$x+0.15}] [expr {$yWt-0.31}]
}
for {set r 0} {$r < $nRows} {incr r} {           ;# 0.46 um below each row's diffusion
    set yt [expr {$yR0 + $r*$pitchR - $W_DC/2 - 0.095 - 0.46}]
    tap n [expr {$xtL-0.15}] [expr {$yt-0.3}] [expr {$xtR+0.15}] $yt
}

# -- the ports at the cell's edges, for the macro (layout/anaswitch_hold.tcl) ----------------------
# VDD rises on Metal4 over both n-tap end columns, from the lowest row's VDD bus (a via3 on each
# row's bus) to the top edge; IREF drops on Metal4 from its plate to the bottom edge; VBP is the
# spine's top end (above).
foreach x [list $xtL $xtR] {
    set y0 [expr {$yR0 - 0.1}]
    vw m4 $x $y0 $yRing 0.4
    for {set r 0} {$r < $nRows} {incr r} { via 3 $x [expr {$y0 + $r*$pitchR}] }
}
set xIr [expr {([fx $xMD $NF_MD $L_MD 0] + $xMDr)/2.0}]
via 3 $xIr 2.7
vw m4 $xIr 2.7 0 0.4

# -- substrate ties (VSS): a ring round the cell ---------------------------------------------------
tap p 0 0 $xRing 0.4
tap p 0 [expr {$yRing-0.4}] $xRing $yRing
tap p 0 0 0.4 $yRing
tap p [expr {$xRing-0.4}] 0 $xRing $yRing

# -- ports, labelled on metal --------------------------------------------------------------------
# (on the edge pins: VDD's left column and VBP at the top edge, IREF at the bottom edge)
port VDD m4 $xtL [expr {$yRing - 0.2}]
port VSS m1 [expr {$xRing/2.0}] 0.2
port IREF m4 $xIr 0.2
port VBP m4 $xRv [expr {$yRing - 0.2}]

finish bias
quit -noprompt

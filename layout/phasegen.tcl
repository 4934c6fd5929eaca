# phasegen: the drawn phase generator of anaswitch-hold (IHP SG13G2, Magic with the kit's device
# generators).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/phasegen.tcl          (run from the project's root: `make layout`)
#
# Writes build/layout/phasegen.gds (and .mag). Magic writes the rppd R1 without its EXTBlock
# (111/0), which the kit's deck and Magic's own reading of the GDS need to see a resistor there:
# `make layout` adds it afterwards (scripts/add_extblock.py, over the resistor cell's pSD).
#
# Plan (Architecture, section 10); x = 0 at the ring's left edge, units um, y upwards. phasegen sits
# under th_core in the macro, between the two switches, so its drivers face up:
#   top (y 16.15)     the p-tap ring; PON, GON, TRK, TRKB leave upwards on Metal4 stubs
#   P row             the PMOS of every gate, gates at the bottom, in one n-well; VDD rail (Metal3)
#                     over an n-tap strip along the row's top
#   channel           Metal3 tracks, one net each (assigned left to right below); each column's
#                     gate is one Metal2 line from the P gate to the N gate across the channel
#                     (via2 onto its input track), each output one Metal4 line from the P drain bus
#                     to the N drain bus (via3 onto its track)
#   N row             the NMOS, gates on top; VSS rail (Metal3) over a p-tap strip along its bottom
#   bottom band       R1, the track timer's rppd, straight and horizontal under the right half,
#                     its Y end at the right; the Z return on Metal3 over it
#   C1 (MIM, Metal5/TopMetal1) over the right end of the rows, its bottom plate (VSS) shielding the
#   timer's devices below from the rest; its top plate Y reaches R1's Y end on one Metal4 line.
# Columns, left to right: CLK's input inverter I1, the delay line IL1..IL4, the PON path I2, I3, I4,
# the track NAND (T1..T3), the TRK and TRKB drivers (I16, I15, I17) at the cell's middle, the GON
# taps I5, I6 and the NOR (G1, G2), then the timer: I13 (AT), I12, I11 (sense), MFB, MPR/MNR. CLK's
# input and the delay line sit at the far left, the RC node Y at the far right.
# Each device's source/drain strips (the generator's Metal1/Metal2) are drawn out on Metal2 to the
# row's rail, so that every strip crosses three Metal3 lines of its row: the rail (via2 on the rail
# net's strips) and two bus levels a and b (via2 on the strips of the bus's net).
#
# Pins (um; the cell is 66.30 x 16.15, its bounding box the p-tap ring's outer edge, origin at its
# lower left corner). The script prints them ("phasegen: pin ..." in build/layout/phasegen.log):
#   PON   Metal4 stub 0.3 wide at x 17.350, up to the top edge (y 16.15)
#   TRK   Metal4 stub 0.3 wide at x 32.030, up to the top edge: 1.12 left of the centre line (33.15)
#   TRKB  Metal4 stub 0.3 wide at x 34.150, up to the top edge: 1.00 right of it
#   GON   Metal4 stub 0.3 wide at x 48.750, up to the top edge
#   CLK   Metal3 track 0.3 wide at y 6.400, from the left edge (x 0)
#   VDD   Metal3 rail 0.4 wide at y 14.650, edge to edge
#   VSS   Metal3 rail 0.4 wide at y 2.350, edge to edge, and the p-tap ring (Metal1)
# The block bench's probes CKB and Y are labelled on their Metal3 tracks.

# ---- sizes (from xschem/phasegen.sch; reasons there) --------------------------------------------
# Every finger at most 2.5 um wide, so both rows are 2.5 um of diffusion high; the schematic's ng
# follows the drawing. A column: {name, P device {inst w l nf strips}, N device {...}, gate net};
# w is one finger's width; strips lists the nets of the source/drain strips left to right.
set columns {
    I1  {MP1  2.5 0.13 4 {VDD CKB VDD CKB VDD}}          {MN1  2.5 0.13 2 {VSS CKB VSS}}      CLK
    IL1 {MPL1 2.0 0.4  1 {VDD DA}}                        {MNL1 0.5 0.4  1 {VSS DA}}           CKB
    IL2 {MPL2 2.0 0.4  1 {VDD DB}}                        {MNL2 0.5 0.4  1 {VSS DB}}           DA
    IL3 {MPL3 2.0 0.3  1 {VDD DC}}                        {MNL3 0.5 0.3  1 {VSS DC}}           DB
    IL4 {MPL4 2.0 0.13 4 {VDD CKD VDD CKD VDD}}          {MNL4 2.0 0.13 2 {VSS CKD VSS}}      DC
    I2  {MP2  1.0 0.18 1 {VDD P1}}                        {MN2  0.5 0.18 1 {VSS P1}}           CKD
    I3  {MP3  2.4 0.13 1 {VDD P2}}                        {MN3  1.2 0.13 1 {VSS P2}}           P1
    I4  {MP4  2.0 0.13 3 {VDD PON VDD PON}}              {MN4  1.5 0.13 2 {VSS PON VSS}}      P2
    T1  {MPT1 1.5 0.13 2 {VDD TB VDD}}                    {MNT1 2.0 0.13 3 {TB NT TB NT}}      GON
    T2  {MPT2 1.5 0.13 2 {VDD TB VDD}}                    {MNT2 2.0 0.13 3 {NT NT2 NT NT2}}    YY
    T3  {MPT3 1.5 0.13 2 {VDD TB VDD}}                    {MNT3 2.0 0.13 3 {NT2 VSS NT2 VSS}}  AT
    I16 {MP16 2.0 0.13 2 {VDD TBB VDD}}                   {MN16 2.0 0.13 1 {VSS TBB}}          TB
    I15 {MP15 2.0 0.13 6 {VDD TRK VDD TRK VDD TRK VDD}}  {MN15 2.0 0.13 3 {VSS TRK VSS TRK}}  TB
    I17 {MP17 2.0 0.13 6 {VDD TRKB VDD TRKB VDD TRKB VDD}} {MN17 2.0 0.13 3 {TRKB VSS TRKB VSS}} TBB
    I5  {MP5  1.5 0.13 2 {VDD D1 VDD}}                    {MN5  1.5 0.13 1 {VSS D1}}           P2
    I6  {MP6  2.5 0.13 2 {VDD D2B VDD}}                   {MN6  2.5 0.13 1 {VSS D2B}}          D1
    G1  {MPG1 2.5 0.13 8 {VDD NG VDD NG VDD NG VDD NG VDD}} {MNG1 2.5 0.13 2 {VSS GON VSS}}   CKD
    G2  {MPG2 2.5 0.13 8 {NG GON NG GON NG GON NG GON NG}}  {MNG2 2.5 0.13 2 {VSS GON VSS}}   D2B
    I13 {MP13 2.0 0.13 1 {VDD AT}}                        {MN13 1.0 0.13 1 {VSS AT}}           CKB
    I12 {MP12 2.0 0.13 1 {VDD YY}}                        {MN12 1.0 0.13 1 {VSS YY}}           YB
    I11 {MP11 1.5 0.13 2 {VDD YB VDD}}                    {MN11 2.4 0.13 5 {VSS YB VSS YB VSS YB}} Y
    FB  {}                                                 {MFB  1.0 0.13 1 {Y Z}}              YB
    R   {MPR  1.5 0.13 1 {VDD Y}}                         {MNR  2.0 0.13 2 {Z VSS Z}}          AT
}
# bus level of a net on a device where it is not level a (the default); rails are VDD and VSS
set level(MPG2,GON) b ; set level(MNT1,NT) b ; set level(MNT2,NT) b ; set level(MFB,Y) b
# the Metal4 line of a net that leaves its row: its x, as an offset from its column's centre
# (a strip of that net, inside both rows' buses where it joins them); the others take the
# strip of their P device nearest the centre on its right
set m4at(I15) 1.02   ;# TRK on MP15's right TRK strip: next to TRKB, both pins by the middle
set m4at(I17) -1.02  ;# TRKB on MP17's left TRKB strip
set m4at(G2) -0.51   ;# GON on an MPG2 GON strip, inside MNG1..MNG2's bus
set m4at(T1) 0.255   ;# TB on MNT1's right TB strip, inside MPT1..MPT3's bus
set m4at(FB) -0.255  ;# Y on MFB's drain
set m4at(R) 0.255    ;# Y on MPR's drain
set GAP 0.8          ;# diffusion to diffusion between columns (the implants stay apart)
set PAD(G2) 1.95     ;# more room after the NOR, so that TRK and TRKB straddle the centre line
# R1: rppd 0.5 x 21.0 um (about 10.9 kohm), straight, no contact bar; C1: cap_cmim 9 x 9 um
set R1_W 0.5 ; set R1_L 21.0
set C1_W 9.0

# ---- helpers: rectangles, wires, the kit's vias, the kit's generators ---------------------------
source layout/draw.tcl

# ---- the cell ---------------------------------------------------------------------------------
cellname rename (UNNAMED) phasegen
load phasegen
snap internal
units internal  ;# the kit's via procedures read box sizes in internal units

# ---- placement: the columns' centres and their strips (computed before anything is drawn) -------
proc hdiff {spec} {                   ;# half width of a device's diffusion
    if {[llength $spec] == 0} { return 0 }
    lassign $spec inst w l nf
    expr {$nf*($l+0.38)/2.0 + 0.15}
}
proc levelof {inst net} {             ;# the Metal3 line a strip of NET on INST lands on
    global level
    if {$net eq "VDD" || $net eq "VSS"} { return rail }
    if {[info exists level($inst,$net)]} { return $level($inst,$net) }
    return a
}
set x 1.6                             ;# left edge of the first column's diffusion
foreach {col p n gnet} $columns {
    set h [expr {max([hdiff $p], [hdiff $n])}]
    set cx($col) [g [expr {$x + $h}]]
    set x [expr {$x + 2*$h + $GAP}]
    if {[info exists PAD($col)]} { set x [expr {$x + $PAD($col)}] }
    lappend order $col
    set gate($col) $gnet
    set spec($col,P) $p ; set spec($col,N) $n
    # gaps between columns: where the rails meet their tap strips (no strip within 0.45 um)
    lappend gaps [g [expr {$x - $GAP/2.0}]]   ;# (after a PAD: 0.4 um before the next diffusion)
    foreach row {P N} {
        if {[llength $spec($col,$row)] == 0} continue
        lassign $spec($col,$row) inst w l nf nets
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets $k]
            set xs [g [sx $cx($col) $nf $l $k]]
            lappend strips($col,$row,$net) $xs
            lappend bus($row,[levelof $inst $net],$net) $xs
        }
    }
}
set gaps [lrange $gaps 0 end-1]
set xLast [expr {$x - $GAP}]          ;# right edge of the last column's diffusion
set xY  [g [expr {$xLast + 1.0}]]     ;# the Y line: R1's Y end, the Y track's end, C1's top plate
set xW  [g [expr {$xY + 1.3}]]        ;# the cell's width (the ring's outer right edge)

# ---- the Metal4 lines: each net that leaves its row, at one column -------------------------------
# drop(NET) = {x col}; the line joins that column's buses of NET in both rows (and the net's track)
proc nearest {xs x0} {                ;# the member of xs nearest x0
    set best [lindex $xs 0]
    foreach x $xs { if {abs($x-$x0) < abs($best-$x0)} { set best $x } }
    return $best
}
set drops {CKB I1 DA IL1 DB IL2 DC IL3 CKD IL4 P1 I2 P2 I3 PON I4 TB T1 TBB I16 TRK I15 TRKB I17
           D1 I5 D2B I6 GON G2 AT I13 YY I12 YB I11 Y FB Y R}
set pins {PON GON TRK TRKB}
foreach {net col} $drops {
    if {[info exists m4at($col)]} {
        set xd [g [expr {$cx($col) + $m4at($col)}]]
    } elseif {[info exists strips($col,P,$net)]} {
        set xd [nearest $strips($col,P,$net) [expr {$cx($col) + 0.25}]]
    } else {
        set xd [nearest $strips($col,N,$net) [expr {$cx($col) + 0.25}]]
    }
    lappend drop($net) [list $xd $col]
    # the buses it lands on reach it
    foreach row {P N} {
        if {[info exists strips($col,$row,$net)]} {
            lassign $spec($col,$row) inst
            lappend bus($row,[levelof $inst $net],$net) $xd
        }
    }
}

# ---- the channel: one Metal3 track a net, left-edge first ----------------------------------------
# a net's track spans its gate lines (the columns it drives) and its Metal4 drops; CLK comes in
# from the left edge, Y goes on to the Y line at the right
foreach col $order { lappend tpins($gate($col)) $cx($col) }
foreach net [array names drop] {
    if {![info exists tpins($net)]} continue      ;# PON, TRK, TRKB: pins only, no track
    foreach d $drop($net) { lappend tpins($net) [lindex $d 0] }
}
lappend tpins(CLK) 0.0
lappend tpins(Y) $xY
set ivals {}
foreach net [array names tpins] {
    set lo [tcl::mathfunc::min {*}$tpins($net)]
    set hi [tcl::mathfunc::max {*}$tpins($net)]
    lappend ivals [list $net [expr {$lo == 0.0 ? 0.0 : $lo-0.2}] [expr {$hi+0.2}]]
}
set ivals [lsort -real -index 1 $ivals]
set ends {}
foreach iv $ivals {
    lassign $iv net lo hi
    set t -1
    for {set i 0} {$i < [llength $ends]} {incr i} {
        if {$lo > [lindex $ends $i] + 0.3} { set t $i ; break }
    }
    if {$t < 0} { set t [llength $ends] ; lappend ends $hi } else { lset ends $t $hi }
    set track($net) $t
    set tspan($net) [list $lo $hi]
}
set nT [llength $ends]

# ---- heights (um) --------------------------------------------------------------------------------
set yR   1.3                          ;# R1's centre line (its EXTBlock 0.31 um from the ring's pSD)
set yNR  2.35                         ;# VSS rail over the N row's p-tap strip
set yNt  [expr {$yNR + 3.1}]          ;# top of every N diffusion (the gate side)
set yT0  [expr {$yNt + 0.95}] ; set pitchT 0.6   ;# channel tracks (Metal3)
set yPb  [expr {$yT0 + ($nT-1)*$pitchT + 0.95}]  ;# bottom of every P diffusion (the gate side)
set yPR  [expr {$yPb + 3.1}]          ;# VDD rail over the P row's n-tap strip
set yH   [expr {$yPR + 1.5}]          ;# the cell's top edge (the ring's outer edge)
set lev(N,rail) $yNR ; set lev(N,a) [expr {$yNR + 0.65}] ; set lev(N,b) [expr {$yNR + 1.3}]
set lev(P,rail) $yPR ; set lev(P,a) [expr {$yPR - 0.65}] ; set lev(P,b) [expr {$yPR - 1.3}]
proc ytrack {net} { global yT0 pitchT track ; expr {$yT0 + $track($net)*$pitchT} }

# ---- the devices: strips out to the rails, gates out to the channel ------------------------------
# viagate 0: the generator's gate contact is a Metal1 bar only (its own via1 on a gate of
# L = 0.4 or 0.45 um comes 0.2 um from the strips: M2.b); each gate leaves on a Metal1 stub to a via1
# 0.6 um off the diffusion, where the column's Metal2 gate line starts
foreach col $order {
    foreach row {P N} {
        if {[llength $spec($col,$row)] == 0} continue
        lassign $spec($col,$row) inst w l nf nets
        set c $cx($col)
        if {$row eq "N"} {
            set cy [expr {$yNt - $w/2.0 + 0.095}] ; set o 0
            set gen sg13_lv_nmos ; set ye $yNt ; set s 1
        } else {
            set cy [expr {$yPb + $w/2.0 - 0.095}] ; set o 180
            set gen sg13_lv_pmos ; set ye $yPb ; set s -1
        }
        dev $inst $gen [list w $w l $l nf $nf conn_gates 1 topc 1 botc 0 viagate 0 doports 0] $c $cy $o
        # every strip on Metal2 from inside the diffusion out past its rail
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [sx $c $nf $l $k]
            rect m2 [expr {$xs-0.1}] [expr {$ye-$s*0.3}] [expr {$xs+0.1}] [expr {$lev($row,rail)+$s*-0.2}]
        }
        # the gate: Metal1 from the bar to a via1
        set yv [expr {$ye + $s*0.6}]
        rect m1 [expr {$c-0.1}] [expr {$ye+$s*0.2}] [expr {$c+0.1}] [expr {$yv+$s*0.15}]
        via 1 $c $yv
        set gv($col,$row) $yv
    }
}
# the gate lines (Metal2) across the channel, via2 onto the gate's track
foreach col $order {
    set c $cx($col)
    set yt [ytrack $gate($col)]
    set ys [list $yt]
    foreach row {P N} { if {[info exists gv($col,$row)]} { lappend ys $gv($col,$row) } }
    set y1 [tcl::mathfunc::min {*}$ys] ; set y2 [tcl::mathfunc::max {*}$ys]
    if {$y2 - $y1 < 0.75} { set y2 [expr {$y1 + 0.75}] }   ;# M2.d: area
    vw m2 $c $y1 $y2 0.2
    via 2 $c $yt
}

# ---- buses (Metal3): the rails across the cell, the other nets' lines across their strips ----------
foreach key [array names bus] {
    lassign [split $key ,] row lv net
    if {$lv eq "rail"} continue
    set xs $bus($key)
    foreach col $order {
        if {[info exists strips($col,$row,$net)]} {
            foreach xs0 $strips($col,$row,$net) {
                if {[lsearch -exact $bus($key) $xs0] >= 0} { via 2 $xs0 $lev($row,$lv) }
            }
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs]-0.145}] ; set x2 [expr {[tcl::mathfunc::max {*}$xs]+0.145}]
    if {$x2 - $x1 < 0.4} { set x1 [expr {($x1+$x2)/2.0-0.2}] ; set x2 [expr {$x1+0.4}] }  ;# M3.d: area
    hw m3 $x1 $x2 $lev($row,$lv)
    lappend busext($row,$lv) [list $x1 $x2 $net]
}
foreach row {P N} net {VDD VSS} {
    foreach xs0 $bus($row,rail,$net) { via 2 $xs0 $lev($row,rail) }
    hw m3 0 $xW $lev($row,rail)
}
# no two nets' lines of one level closer than 0.21 um
foreach key [array names busext] {
    set l [lsort -real -index 0 $busext($key)]
    for {set i 1} {$i < [llength $l]} {incr i} {
        lassign [lindex $l [expr {$i-1}]] a1 a2 an
        lassign [lindex $l $i] b1 b2 bn
        if {$b1 - $a2 < 0.21} { error "buses $an and $bn of $key overlap ($a2, $b1)" }
    }
}

# ---- the Metal4 lines and the tracks -------------------------------------------------------------
foreach net [array names drop] {
    foreach d $drop($net) {
        lassign $d xd col
        set ys {}
        foreach row {P N} {
            if {[info exists strips($col,$row,$net)]} {
                lassign $spec($col,$row) inst
                set y [set lev($row,[levelof $inst $net])]
                via 3 $xd $y
                lappend ys $y
            }
        }
        if {[info exists track($net)]} { lappend ys [ytrack $net] ; via 3 $xd [ytrack $net] }
        if {[lsearch -exact $pins $net] >= 0} { lappend ys $yH }
        vw m4 $xd [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        lappend m4lines [list $xd [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $net]
        set pinx($net) $xd
    }
}
foreach net [array names track] {
    lassign $tspan($net) lo hi
    hw m3 $lo $hi [ytrack $net] 0.3
}

# ---- R1 (rppd, straight, no contact bar) in the bottom band, C1 over the right end ----------------
# R1 turned 90 degrees: its contacts 0.28 um beyond the body's ends, at xRc -+ hR; the Y end on
# the right, at the Y line
set hR [expr {$R1_L/2.0 + 0.28}]
set xRc [expr {$xY - $hR}]
dev R1 rppd [list w $R1_W l $R1_L guard 0 bar 0 vias 0 doports 0] $xRc $yR 90
set xZ0 [expr {$xRc - $hR}]
foreach xe [list $xZ0 $xY] {
    rect m1 [expr {$xe-0.2}] [expr {$yR-0.25}] [expr {$xe+0.2}] [expr {$yR+0.25}]   ;# M1.d: area
}
# Z: up from its end to Metal3, back along the band over R1 to MNR's and MFB's Z line (Metal4 up)
stack 1 3 $xZ0 $yR
set xZ [g [lindex [lsort -real $strips(R,N,Z)] end]]
hw m3 [expr {$xZ0-0.2}] [expr {$xZ+0.145}] $yR 0.3
via 3 $xZ $yR
via 3 $xZ $lev(N,a)
vw m4 $xZ $yR $lev(N,a)
lappend m4lines [list $xZ $yR $lev(N,a) Z]
# Y: the Y line from R1's end up to C1's top plate, via3 onto the Y track
stack 1 4 $xY $yR
via 3 $xY [ytrack Y]
# C1: its Metal5 plate 0.7 um left of the Y line, from just under the VSS rail upwards
set C1_h [expr {$C1_W/2.0 + 0.6}]     ;# half the Metal5 plate
set xC1 [expr {$xY - 0.7 - $C1_h}] ; set yC1 [expr {$yNR - 0.3 + $C1_h}]
dev C1 cap_cmim [list w $C1_W l $C1_W doports 0] $xC1 $yC1 0
# the top plate (TopMetal1, 1.64 um wide tab) out to a TopVia1 on the Y line, via4 0.8 um below it
set yTV [expr {$yC1 + $C1_W/2.0 - 0.2 - 0.82}]
rect m6 [expr {$xC1 + 4.0}] [expr {$yTV-0.82}] [expr {$xY+0.82}] [expr {$yTV+0.82}]
b [expr {$xY-0.31}] [expr {$yTV-0.31}] [expr {$xY+0.31}] [expr {$yTV+0.31}]
sg13g2::via5_draw
rect m5 [expr {$xY-0.31}] [expr {$yTV-0.95}] [expr {$xY+0.31}] [expr {$yTV-0.2}]
via 4 $xY [expr {$yTV-0.8}]
vw m4 $xY $yR [expr {$yTV-0.8}]
lappend m4lines [list $xY $yR [expr {$yTV-0.8}] Y]
# the bottom plate (Metal5) to VSS: a tab along the VSS rail out to the ring, stacked down to it
set xV [expr {$xW - 0.2}]
rect m5 [expr {$xC1}] [expr {$yNR-0.3}] [expr {$xV+0.3}] [expr {$yNR+0.3}]
stack 1 4 $xV $yNR
via 4 $xV $yNR
rect m4 [expr {$xV-0.2}] [expr {$yNR-0.2}] [expr {$xV+0.2}] [expr {$yNR+0.2}]   ;# M4.d: area

# ---- wells and ties -----------------------------------------------------------------------------
# the P row's n-well (VDD) with an n-tap strip under the VDD rail, tied to it in the column gaps
set xPl 1e9 ; set xPr -1e9
foreach col $order {
    if {[llength $spec($col,P)] == 0} continue
    set h [hdiff $spec($col,P)]
    set xPl [expr {min($xPl, $cx($col)-$h)}] ; set xPr [expr {max($xPr, $cx($col)+$h)}]
}
rect nwell [expr {$xPl-0.31}] [expr {$yPb-0.31}] [expr {$xPr+0.31}] [expr {$yPR+0.5}]
tap n [expr {$xPl}] [expr {$yPR-0.15}] [expr {$xPr}] [expr {$yPR+0.15}]
# the N row's p-tap strip (VSS) under the VSS rail, ring to ring
tap p 0 [expr {$yNR-0.15}] $xW [expr {$yNR+0.15}]
foreach xg $gaps {
    stack 1 3 $xg $yPR
    stack 1 3 $xg $yNR
}
# the p-tap ring (VSS) round the cell; the VSS rail meets it on both sides
tap p 0 0 $xW 0.4
tap p 0 [expr {$yH-0.4}] $xW $yH
tap p 0 0 0.4 $yH
tap p [expr {$xW-0.4}] 0 $xW $yH
stack 1 3 0.2 $yNR

# ---- checks of the drawing's own plan -----------------------------------------------------------
# Metal4 lines of different nets at least 0.21 um apart where they overlap in y
for {set i 0} {$i < [llength $m4lines]} {incr i} {
    for {set j [expr {$i+1}]} {$j < [llength $m4lines]} {incr j} {
        lassign [lindex $m4lines $i] xa a1 a2 na
        lassign [lindex $m4lines $j] xb b1 b2 nb
        if {$na ne $nb && abs($xa-$xb) < 0.51 && $a1 < $b2+0.36 && $b1 < $a2+0.36} {
            error "Metal4 lines $na ($xa) and $nb ($xb) too close"
        }
    }
}

# ---- ports and probed nets, labelled on metal ----------------------------------------------------
foreach net $pins { port $net m4 $pinx($net) [expr {$yH-0.2}] }
port CLK m3 0.2 [ytrack CLK]
port VDD m3 0.2 $yPR
port VSS m3 0.2 $yNR
port CKB m3 [expr {[lindex $tspan(CKB) 0]+0.3}] [ytrack CKB]   ;# probed by the block bench
port Y m3 [expr {$xY-0.3}] [ytrack Y]

puts [format "phasegen: size %.3f x %.3f um, %d tracks" $xW $yH $nT]
foreach net $pins { puts [format "phasegen: pin %s Metal4 x %.3f, top edge" $net $pinx($net)] }
puts [format "phasegen: pin CLK Metal3 y %.3f, left edge; VDD Metal3 y %.3f; VSS Metal3 y %.3f" \
          [ytrack CLK] $yPR $yNR]
puts [format "phasegen: centre line x %.3f; TRK and TRKB %.3f and %.3f from it" [expr {$xW/2.0}] \
          [expr {$pinx(TRK)-$xW/2.0}] [expr {$pinx(TRKB)-$xW/2.0}]]
foreach net [lsort [array names track]] { puts "phasegen: track $track($net) $net $tspan($net)" }

finish phasegen
quit -noprompt

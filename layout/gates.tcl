# A row of static CMOS gate columns, shared by the phase generators' layout scripts
# (layout/phasegen.tcl, layout/phasegen_ti.tcl), which `source` it after layout/draw.tcl.
#
# The plan (x = 0 at the ring's left edge, units um, y upwards):
#   top (yH)          the p-tap ring; the pins' Metal4 stubs end at the top edge
#   P row             the PMOS of every gate, gates at the bottom, in one n-well; VDD rail (Metal3)
#                     over an n-tap strip along the row's top
#   channel           Metal3 tracks, one net each (assigned left to right); each column's gate is
#                     one Metal2 line from the P gate to the N gate across the channel (via2 onto
#                     its input track), each output one Metal4 line from the P drain bus to the N
#                     drain bus (via3 onto its track)
#   N row             the NMOS, gates on top; VSS rail (Metal3) over a p-tap strip along its
#                     bottom (y 2.35: the band under it is free for the calling script)
# Each device's source/drain strips (the generator's Metal1/Metal2) are drawn out on Metal2 to the
# row's rail, so that every strip crosses three Metal3 lines of its row: the rail (via2 on the rail
# net's strips) and two bus levels a and b (via2 on the strips of the bus's net).
#
# The calling script sets, before the procedures below:
#   columns     {name P-device N-device gate-net ...}; a device is {inst w l nf strips}, w one
#               finger's width, strips the nets of its source/drain strips left to right ({} for
#               none)
#   level(INST,NET)  b where a strip net lands on the second bus level (default a)
#   m4at(COL)   the x offset from its column's centre of the Metal4 line of the net that leaves
#               COL (default: the strip of that net on its P device nearest the centre, on the
#               right)
#   GAP         diffusion to diffusion between columns; PAD(COL) more room after COL
#   DEVTAG      (optional) each device its own generator cell (see rows_draw)
# and calls, in this order:
#   rows_place                      the columns' centres and strips; sets xLast (the right edge of
#                                   the last diffusion); the script then sets xW (the cell's width)
#   rows_route DROPS PINS EXTRA     the Metal4 lines (DROPS: {net column ...}, the column whose
#                                   line carries each net out of its row), PINS (nets whose line
#                                   goes on up to the top edge: the cell's driver pins) and the
#                                   channel's tracks; EXTRA {net x ...} stretches a net's track to
#                                   x (an edge pin, a part drawn by the script)
#   rows_heights                    the rows' and tracks' heights (lev, yNR ... yH; ytrack NET)
#   rows_draw                       devices, gate lines, buses and rails, Metal4 lines and tracks
#   (the script's own parts)
#   rows_wells                      the n-well and taps, the p-tap ring
#   rows_check                      Metal4 lines of different nets apart (m4lines, to which the
#                                   script may add its own)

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
proc nearest {xs x0} {                ;# the member of xs nearest x0
    set best [lindex $xs 0]
    foreach x $xs { if {abs($x-$x0) < abs($best-$x0)} { set best $x } }
    return $best
}
proc ytrack {net} { global yT0 pitchT track ; expr {$yT0 + $track($net)*$pitchT} }

# ---- placement: the columns' centres and their strips (computed before anything is drawn) -------
proc rows_place {} {
    global columns GAP PAD cx order gate spec gaps strips bus xLast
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
}

# ---- the Metal4 lines of the nets that leave their row, and the channel's tracks ------------------
# drop(NET) = {x col}; the line joins that column's buses of NET in both rows (and the net's track)
proc rows_route {drops pins extra} {
    global m4at cx strips spec bus drop order gate track tspan nT PINS
    set PINS $pins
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
    # the channel: one Metal3 track a net, left-edge first; a net's track spans its gate lines
    # (the columns it drives), its Metal4 drops and its EXTRA points
    foreach col $order { lappend tpins($gate($col)) $cx($col) }
    foreach net [array names drop] {
        if {![info exists tpins($net)]} continue      ;# driver outputs that drive no column: pins only
        foreach d $drop($net) { lappend tpins($net) [lindex $d 0] }
    }
    foreach {net x} $extra { lappend tpins($net) $x }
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
}

# ---- heights (um) --------------------------------------------------------------------------------
proc rows_heights {} {
    global nT yNR yNt yT0 pitchT yPb yPR yH lev
    set yNR  2.35                         ;# VSS rail over the N row's p-tap strip
    set yNt  [expr {$yNR + 3.1}]          ;# top of every N diffusion (the gate side)
    set yT0  [expr {$yNt + 0.95}] ; set pitchT 0.6   ;# channel tracks (Metal3)
    set yPb  [expr {$yT0 + ($nT-1)*$pitchT + 0.95}]  ;# bottom of every P diffusion (the gate side)
    set yPR  [expr {$yPb + 3.1}]          ;# VDD rail over the P row's n-tap strip
    set yH   [expr {$yPR + 1.5}]          ;# the cell's top edge (the ring's outer edge)
    set lev(N,rail) $yNR ; set lev(N,a) [expr {$yNR + 0.65}] ; set lev(N,b) [expr {$yNR + 1.3}]
    set lev(P,rail) $yPR ; set lev(P,a) [expr {$yPR - 0.65}] ; set lev(P,b) [expr {$yPR - 1.3}]
}

# ---- the devices, gate lines, buses, Metal4 lines and tracks ------------------------------------
proc rows_draw {} {
    global order spec cx yNt yPb lev gv gate bus strips busext xW drop track tspan yH m4lines pinx PINS
    global DEVTAG
    # the devices: strips out to the rails, gates out to the channel
    # viagate 0: the generator's gate contact is a Metal1 bar only (its own via1 on a gate of
    # L = 0.4 or 0.45 um comes 0.2 um from the strips: M2.b); each gate leaves on a Metal1 stub to a
    # via1 0.6 um off the diffusion, where the column's Metal2 gate line starts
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
            set gp [list w $w l $l nf $nf conn_gates 1 topc 1 botc 0 viagate 0 doports 0]
            # DEVTAG (set by the calling script): each device's own generator cell, named from a
            # parameter set that holds the device's name. Magic's generator names a cell by a hash
            # of its parameters' values that weighs the last ones most: two devices that differ
            # only in w and nf can get one name, and the later redraws the earlier's cell
            if {[info exists DEVTAG]} { lappend gp tag $inst }
            dev $inst $gen $gp $c $cy $o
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
    # every device's generator cell as asked for (a later device of the same cell name would have
    # redrawn it)
    foreach col $order {
        foreach row {P N} {
            if {[llength $spec($col,$row)] == 0} continue
            lassign $spec($col,$row) inst w l nf
            set par [cellname list property [instance list celldef $inst] parameters]
            foreach {k v} [list w $w l $l nf $nf] {
                if {abs([dict get $par $k] - $v) > 1e-6} {
                    error "device $inst: its generator cell has $k [dict get $par $k], not $v"
                }
            }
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
    # buses (Metal3): the rails across the cell, the other nets' lines across their strips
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
    # the Metal4 lines and the tracks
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
            if {[lsearch -exact $PINS $net] >= 0} { lappend ys $yH }
            vw m4 $xd [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            lappend m4lines [list $xd [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $net]
            set pinx($net) $xd
        }
    }
    foreach net [array names track] {
        lassign $tspan($net) lo hi
        hw m3 $lo $hi [ytrack $net] 0.3
    }
}

# ---- wells and ties -----------------------------------------------------------------------------
proc rows_wells {} {
    global order spec cx yPb yPR yNR yH xW gaps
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
}

# ---- checks of the drawing's own plan -----------------------------------------------------------
# Metal4 lines of different nets at least 0.21 um apart where they overlap in y
proc rows_check {} {
    global m4lines
    for {set i 0} {$i < [llength $m4lines]} {incr i} {
        for {set j [expr {$i+1}]} {$j < [llength $m4lines]} {incr j} {
            lassign [lindex $m4lines $i] xa a1 a2 na
            lassign [lindex $m4lines $j] xb b1 b2 nb
            if {$na ne $nb && abs($xa-$xb) < 0.51 && $a1 < $b2+0.36 && $b1 < $a2+0.36} {
                error "Metal4 lines $na ($xa) and $nb ($xb) too close"
            }
        }
    }
}

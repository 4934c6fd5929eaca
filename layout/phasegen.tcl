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
#   (the rows and channel below are drawn by the gate-column procedures of layout/gates.tcl, which
#   layout/phasegen_ti.tcl shares)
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

# ---- helpers: rectangles, wires, the kit's vias, the kit's generators; the gate columns ---------
source layout/draw.tcl
source layout/gates.tcl

# ---- the cell ---------------------------------------------------------------------------------
cellname rename (UNNAMED) phasegen
load phasegen
snap internal
units internal  ;# the kit's via procedures read box sizes in internal units

# ---- the gate columns (layout/gates.tcl): placement, the Metal4 lines and tracks, heights ---------
rows_place
set xY  [g [expr {$xLast + 1.0}]]     ;# the Y line: R1's Y end, the Y track's end, C1's top plate
set xW  [g [expr {$xY + 1.3}]]        ;# the cell's width (the ring's outer right edge)
# each net that leaves its row, at one column; CLK comes in from the left edge, Y goes on to the Y
# line at the right
set drops {CKB I1 DA IL1 DB IL2 DC IL3 CKD IL4 P1 I2 P2 I3 PON I4 TB T1 TBB I16 TRK I15 TRKB I17
           D1 I5 D2B I6 GON G2 AT I13 YY I12 YB I11 Y FB Y R}
set pins {PON GON TRK TRKB}
rows_route $drops $pins [list CLK 0.0 Y $xY]
set yR   1.3                          ;# R1's centre line (its EXTBlock 0.31 um from the ring's pSD)
rows_heights
rows_draw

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

# ---- wells and ties, the ring; the checks of the drawing's own plan --------------------------------
rows_wells
rows_check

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

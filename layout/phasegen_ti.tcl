# phasegen_ti: the drawn phase generator of the time-interleaved pair (IHP SG13G2, Magic with the
# kit's device generators), one a channel.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/phasegen_ti.tcl       (run from the project's root: `make layout`)
#
# Writes build/layout/phasegen_ti.gds (and .mag).
#
# Plan (the architecture, section 12); x = 0 at the ring's left edge, units um, y upwards. In the
# pair, channel A's phasegen_ti sits under its core left of the centre line and B's is A mirrored,
# with MCLK coming up the centre line: MCLK's pin is on the right edge (towards the centre line),
# CLK's on the left edge, both on Metal3; PON, GON, TRK and TRKB leave upwards on Metal4 stubs to
# the top edge, as phasegen's. The rows, the channel, the rails and the ring are phasegen's, drawn by
# the same procedures (layout/gates.tcl): the P row over the channel over the N row, VDD and VSS
# rails on Metal3 over their tap strips, a p-tap ring.
# Columns, left to right: the delay line DL1..DL4 on CLK and the stretch NOR (S1, S2) at the left,
# by CLK's pin; the PON path I2, I3, I4, the GON taps I5, I6 and the GON NOR (G1, G2); the
# one-pulse state: SS's NAND (SS1, SS2), the latch Q (Q1, Q2) and QB (R1, R2: R2 is the reset, gate
# CLK), EN's NAND3 (E1..E3) and its inverter; then MCLK's gates at the right: MB's inverter (B),
# TRK's retiming NAND (K2, K1) and its driver I15, TRKB's driver I17 and predriver I16, and the
# retiming gate of the sampling path (T2, T1) last, by MCLK's pin: from MCLK's pin to TRKB's
# Metal4 line is 29 um (T1, I16, I17 in a row), and TRK's and TRKB's pins stand side by side.
#
# Pins (um; the cell is 108.78 x 14.35, its bounding box the p-tap ring's outer edge, origin at its
# lower left corner). The script prints them ("phasegen_ti: pin ..." in
# build/layout/phasegen_ti.log):
#   PON   Metal4 stub 0.3 wide at x 19.470, up to the top edge (y 14.35)
#   GON   Metal4 stub 0.3 wide at x 32.540, up to the top edge
#   TRK   Metal4 stub 0.3 wide at x 68.340, up to the top edge
#   TRKB  Metal4 stub 0.3 wide at x 79.780, up to the top edge
#   CLK   Metal3 track 0.3 wide at y 6.400, from the left edge (x 0)
#   MCLK  Metal3 track 0.3 wide at y 7.000, from the right edge (x 108.78) to x 53.365
#   VDD   Metal3 rail 0.4 wide at y 12.850, edge to edge (as phasegen's: 1.5 under the top edge)
#   VSS   Metal3 rail 0.4 wide at y 2.350, edge to edge (as phasegen's), and the p-tap ring (Metal1)
# Nothing inside the cell is probed by a bench (blk_phasegen_ti reads ports only), so only the
# ports are labelled.

# ---- sizes (from xschem/phasegen_ti.sch; reasons there) -----------------------------------------
# Every finger at most 2.5 um wide, so both rows are 2.5 um of diffusion high; the schematic's ng
# follows the drawing. A column: {name, P device {inst w l nf strips}, N device {...}, gate net};
# w is one finger's width; strips lists the nets of the source/drain strips left to right.
set columns {
    DL1 {MPL1 2.0 0.4  1 {VDD DA}}                       {MNL1 0.5 0.4  1 {VSS DA}}           CLK
    DL2 {MPL2 2.0 0.4  1 {VDD DB}}                       {MNL2 0.5 0.4  1 {VSS DB}}           DA
    DL3 {MPL3 2.0 0.3  1 {VDD DC}}                       {MNL3 0.5 0.3  1 {VSS DC}}           DB
    DL4 {MPL4 2.0 0.13 2 {VDD CKL VDD}}                  {MNL4 2.0 0.13 1 {VSS CKL}}          DC
    S1  {MPS1 2.0 0.13 2 {VDD NS VDD}}                   {MNS1 2.0 0.13 3 {VSS SB VSS SB}}    CLK
    S2  {MPS2 2.0 0.13 2 {NS SB NS}}                     {MNS2 1.0 0.13 1 {SB VSS}}           CKL
    I2  {MP2  1.0 0.18 1 {VDD P1}}                       {MN2  0.5 0.25 1 {VSS P1}}           SB
    I3  {MP3  2.4 0.13 1 {VDD P2}}                       {MN3  1.2 0.13 1 {VSS P2}}           P1
    I4  {MP4  2.0 0.13 3 {VDD PON VDD PON}}              {MN4  1.5 0.13 2 {VSS PON VSS}}      P2
    I5  {MP5  1.5 0.13 2 {VDD D1 VDD}}                   {MN5  1.5 0.13 1 {VSS D1}}           P2
    I6  {MP6  2.5 0.13 2 {VDD D2B VDD}}                  {MN6  2.5 0.13 1 {VSS D2B}}          D1
    G1  {MPG1 2.5 0.13 8 {VDD NG VDD NG VDD NG VDD NG VDD}} {MNG1 2.5 0.13 2 {VSS GON VSS}}   SB
    G2  {MPG2 2.5 0.13 8 {NG GON NG GON NG GON NG GON NG}}  {MNG2 2.5 0.13 2 {VSS GON VSS}}   D2B
    SS1 {MPS3 1.0 0.13 1 {VDD SS}}                       {MNS3 1.0 0.13 1 {SS NSS}}           GON
    SS2 {MPS4 1.0 0.13 1 {SS VDD}}                       {MNS4 1.0 0.13 1 {NSS VSS}}          MB
    Q1  {MPQ1 1.0 0.13 1 {VDD Q}}                        {MNQ1 1.0 0.13 1 {Q NQ}}             SS
    Q2  {MPQ2 1.0 0.13 1 {Q VDD}}                        {MNQ2 1.0 0.13 1 {NQ VSS}}           QB
    R1  {MPR2 1.0 0.13 1 {VDD QB}}                       {MNR1 1.0 0.13 1 {QB NR}}            Q
    R2  {MPR1 1.0 0.13 1 {QB VDD}}                       {MNR2 1.0 0.13 1 {NR VSS}}           CLK
    E1  {MPE1 1.5 0.13 1 {VDD ENB}}                      {MNE1 2.0 0.13 1 {ENB NE1}}          GON
    E2  {MPE2 1.5 0.13 1 {ENB VDD}}                      {MNE2 2.0 0.13 1 {NE1 NE2}}          QB
    E3  {MPE3 1.5 0.13 1 {VDD ENB}}                      {MNE3 2.0 0.13 1 {NE2 VSS}}          CLK
    EN  {MPEN 2.5 0.13 3 {VDD EN VDD EN}}                {MNEN 2.5 0.13 2 {VSS EN VSS}}       ENB
    B   {MPB  1.0 0.13 1 {VDD MB}}                       {MNB  0.5 0.13 1 {VSS MB}}           MCLK
    K2  {MPK2 2.0 0.13 1 {VDD TK}}                       {MNK2 2.5 0.13 5 {NK VSS NK VSS NK VSS}} EN
    K1  {MPK1 2.5 0.13 10 {VDD TK VDD TK VDD TK VDD TK VDD TK VDD}} {MNK1 2.5 0.13 5 {NK TK NK TK NK TK}} MCLK
    I15 {MP15 2.5 0.13 5 {VDD TRK VDD TRK VDD TRK}}              {MN15 2.5 0.13 13 {VSS TRK VSS TRK VSS TRK VSS TRK VSS TRK VSS TRK VSS TRK}} TK
    I17 {MP17 2.5 0.18 26 {VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD TRKB VDD}} {MN17 2.5 0.13 6 {VSS TRKB VSS TRKB VSS TRKB VSS}} TBB
    I16 {MP16 2.5 0.13 6 {VDD TBB VDD TBB VDD TBB VDD}}  {MN16 2.5 0.13 13 {VSS TBB VSS TBB VSS TBB VSS TBB VSS TBB VSS TBB VSS TBB}} TB
    T2  {MPT2 2.0 0.13 1 {VDD TB}}                       {MNT2 2.5 0.13 6 {VSS NT VSS NT VSS NT VSS}} EN
    T1  {MPT1 2.5 0.18 13 {VDD TB VDD TB VDD TB VDD TB VDD TB VDD TB VDD TB}} {MNT1 2.5 0.13 6 {NT TB NT TB NT TB NT}} MCLK
}
# bus level of a net on a device where it is not level a (the default); rails are VDD and VSS.
# A net inside a row keeps one level in every column it joins.
set level(MPS2,SB) b ; set level(MPG2,GON) b
set level(MNS3,SS) b ; set level(MNQ1,Q) b ; set level(MNR1,QB) b
set level(MNE1,ENB) b ; set level(MNE2,NE2) b ; set level(MNE3,NE2) b
set level(MNK1,TK) b ; set level(MNT1,TB) b
# the Metal4 line of a net that leaves its row: its x, as an offset from its column's centre (a
# strip of that net, inside both rows' buses where it joins them); the others take the strip of
# their P device nearest the centre on its right
set m4at(G2) -0.51   ;# GON on an MPG2 GON strip, inside MNG1..MNG2's bus
set GAP 0.8          ;# diffusion to diffusion between columns (the implants stay apart)
set DEVTAG 1         ;# each device its own generator cell (layout/gates.tcl, rows_draw: Magic's cell names collide here)

# ---- helpers: rectangles, wires, the kit's vias, the kit's generators; the gate columns ---------
source layout/draw.tcl
source layout/gates.tcl

# ---- the cell ---------------------------------------------------------------------------------
cellname rename (UNNAMED) phasegen_ti
load phasegen_ti
snap internal
units internal  ;# the kit's via procedures read box sizes in internal units

# ---- the gate columns (layout/gates.tcl): placement, the Metal4 lines and tracks, heights ---------
rows_place
set xW  [g [expr {$xLast + 1.3}]]     ;# the cell's width (the ring's outer right edge)
# each net that leaves its row, at one column; CLK comes in from the left edge, MCLK from the
# right edge (its track ends at the ring's outer edge)
set drops {DA DL1 DB DL2 DC DL3 CKL DL4 SB S2 P1 I2 P2 I3 PON I4 D1 I5 D2B I6 GON G2
           SS SS1 Q Q1 QB R1 ENB E1 EN EN MB B TK K1 TRK I15 TRKB I17 TBB I16 TB T1}
set pins {PON GON TRK TRKB}
rows_route $drops $pins [list CLK 0.0 MCLK [expr {$xW - 0.2}]]
rows_heights
rows_draw

# ---- wells and ties, the ring; the checks of the drawing's own plan --------------------------------
rows_wells
rows_check

# ---- ports, labelled on metal --------------------------------------------------------------------
foreach net $pins { port $net m4 $pinx($net) [expr {$yH-0.2}] }
port CLK m3 0.2 [ytrack CLK]
port MCLK m3 [expr {$xW-0.2}] [ytrack MCLK]
port VDD m3 0.2 $yPR
port VSS m3 0.2 $yNR

puts [format "phasegen_ti: size %.3f x %.3f um, %d tracks" $xW $yH $nT]
foreach net $pins { puts [format "phasegen_ti: pin %s Metal4 x %.3f, top edge" $net $pinx($net)] }
puts [format "phasegen_ti: pin CLK Metal3 y %.3f, left edge; MCLK Metal3 y %.3f, right edge (x %.3f)" \
          [ytrack CLK] [ytrack MCLK] $xW]
puts [format "phasegen_ti: VDD Metal3 y %.3f, VSS Metal3 y %.3f, edge to edge" $yPR $yNR]
puts [format "phasegen_ti: MCLK's track from x %.3f; TB, TBB from x %.3f, %.3f" [lindex $tspan(MCLK) 0] \
          [lindex $tspan(TB) 0] [lindex $tspan(TBB) 0]]
foreach net [lsort [array names track]] { puts "phasegen_ti: track $track($net) $net $tspan($net)" }

finish phasegen_ti
quit -noprompt

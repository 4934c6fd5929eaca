* anaswitch_hold_ti: the time-interleaved pair, two channels of the track-and-hold at 160 MS/s in
* all from one input (the architecture, section 12). IHP SG13G2, 1.2 V. Hand-written over the leaf
* cells: two th_core, four bootswitch, two phasegen_ti, one bias.
* Its uses: the top of the pair's benches until the pair is drawn (benches/pair.inc), and later the
* connectivity that the drawn pair's lvs checks (the wiring estimates and well diodes left out, as
* the channel's Makefile rule does for spice/anaswitch_hold.spice). Written as that channel's top
* is: the kit's n-well diode on each floating well, and the kit's cparasitic for the wiring between
* blocks, estimated from section 12's floorplan. Nothing here has been drawn or extracted yet.
*
*   MCLK  160 MHz sampling clock, 0 to VDD, duty 45 to 55 %: each channel's switch opens on an
*         MCLK fall inside that channel's window (phasegen_ti retimes it: TRK, TRKB)
*   CLKA, CLKB  the window clocks, each high for one MCLK period (A on even periods, B on odd),
*         rising 0.1 to 0.3 ns after an MCLK rise; a channel's power-on window is its clock's
*         high time; both low = the pair stopped and powered down (MCLK may run or stop)
*   INP, INN  differential input, 0.5 Vpp differential around 0.15 V common mode; INP feeds both
*         outer switches (A's and B's +), INN both inner ones (A's and B's -)
*   IREF  bias current sunk from this pin (50 uA nominal); one bias makes VBP for both cores
*   OUTPA, OUTNA, OUTPB, OUTNB  each channel's held outputs, valid from 5.0 ns after its window
*         clock rises until its GON falls; each drives 1 pF
*
* No ideal element inside or between the blocks. Channel X (A, B) has its nets PON_X, GON_X, TRK_X,
* TRKB_X (from its phasegen_ti), VGP_X, VGN_X (its held nodes), WP_X, WN_X (its followers' wells)
* and TOPP_X, TOPN_X (its switches' boost wells); VBP is shared. The benches probe these nets through
* the hierarchy (v(xdut.trk_a), ...); the drawn pair will label the same names in its top cell.
.subckt anaswitch_hold_ti VDD VSS MCLK CLKA CLKB INP INN IREF OUTPA OUTNA OUTPB OUTNB
* ---- channel A (left half): bootswitch+ outer, th_core, bootswitch- inner, phasegen_ti under it
xpga   VDD VSS CLKA MCLK PON_A GON_A TRK_A TRKB_A phasegen_ti
xswpa  VDD VSS TRK_A TRKB_A INP VGP_A TOPP_A bootswitch
xswna  VDD VSS TRK_A TRKB_A INN VGN_A TOPN_A bootswitch
xcorea VDD VSS VBP PON_A GON_A VGP_A VGN_A OUTPA OUTNA WP_A WN_A th_core
* ---- channel B (right half): A mirrored about the centre line, so its - switch is inner too
xpgb   VDD VSS CLKB MCLK PON_B GON_B TRK_B TRKB_B phasegen_ti
xswpb  VDD VSS TRK_B TRKB_B INP VGP_B TOPP_B bootswitch
xswnb  VDD VSS TRK_B TRKB_B INN VGN_B TOPN_B bootswitch
xcoreb VDD VSS VBP PON_B GON_B VGP_B VGN_B OUTPB OUTNB WP_B WN_B th_core
* ---- one bias at the bottom centre, VBP to both cores
xbias  VDD VSS IREF VBP bias
* ---- the floating wells' junctions to the substrate (the kit's voltage-dependent n-well diode
* ddnwpsub, area w*l and perimeter 2(w+l)): the kit's MOS model and its Magic extraction both leave
* them out, so they hang here on the wells brought out as ports. Each channel is the drawn channel,
* so the sizes are those of spice/anaswitch_hold.spice, which derives them from the drawn NWell:
* th_core's WP (MF+ a and b islands and MR+: A = 153.03 um2, P = 88.18 um) gives w = 40.29 um,
* l = 3.798 um, WN its mirror image the same; bootswitch's TOP (one 4.35 x 2.62 um rectangle)
* gives w = 4.35 um, l = 2.62 um.
xdwpa  WP_A   VSS ddnwpsub w=40.29u l=3.798u
xdwna  WN_A   VSS ddnwpsub w=40.29u l=3.798u
xdtpa  TOPP_A VSS ddnwpsub w=4.35u l=2.62u
xdtna  TOPN_A VSS ddnwpsub w=4.35u l=2.62u
xdwpb  WP_B   VSS ddnwpsub w=40.29u l=3.798u
xdwnb  WN_B   VSS ddnwpsub w=40.29u l=3.798u
xdtpb  TOPP_B VSS ddnwpsub w=4.35u l=2.62u
xdtnb  TOPN_B VSS ddnwpsub w=4.35u l=2.62u
* ---- wiring between blocks, estimated at about 0.2 fF/um on Metal2/Metal3 over substrate (the
* figure of spice/anaswitch_hold.spice's estimates), from section 12's floorplan: each channel as the
* drawn channel (about 167 um wide, core row at y = 90 um, switches' IN pins on their outer edges
* at about 9 um over the row's bottom), A on the left with its right edge at the centre line, B its
* mirror image. A channel's own nets keep the channel's estimates, since its placement inside the
* half is the channel's.
xw_pona   PON_A  VSS cparasitic c=15f   $ A's phasegen_ti to its core's four PMOS gates, ~70 um (as the channel)
xw_gona   GON_A  VSS cparasitic c=15f   $ to its core's two NMOS gates, ~70 um (as the channel)
xw_trka   TRK_A  VSS cparasitic c=20f   $ to both of A's switches, ~100 um (as the channel)
xw_trkba  TRKB_A VSS cparasitic c=20f   $ the same path as TRK_A, equal lengths to both switches (as the channel)
xw_vgpa   VGP_A  VSS cparasitic c=5f    $ switch to the core's held node, kept short, ~25 um (as the channel)
xw_vgna   VGN_A  VSS cparasitic c=5f    $ as VGP_A
xw_outpa  OUTPA VSS cparasitic c=10f   $ A's core to its pin on the top edge over A, ~50 um (as the channel)
xw_outna  OUTNA VSS cparasitic c=10f   $ as OUTPA
xw_clka   CLKA  VSS cparasitic c=10f   $ A's window clock pin on the left edge to its phasegen_ti, ~50 um (as the channel's CLK)
xw_ponb   PON_B  VSS cparasitic c=15f   $ B mirrors A: as PON_A
xw_gonb   GON_B  VSS cparasitic c=15f   $ as GON_A
xw_trkb   TRK_B  VSS cparasitic c=20f   $ as TRK_A
xw_trkbb  TRKB_B VSS cparasitic c=20f   $ as TRKB_A
xw_vgpb   VGP_B  VSS cparasitic c=5f    $ as VGP_A
xw_vgnb   VGN_B  VSS cparasitic c=5f    $ as VGN_A
xw_outpb  OUTPB VSS cparasitic c=10f   $ as OUTPA, on the top edge over B
xw_outnb  OUTNB VSS cparasitic c=10f   $ as OUTNA
xw_clkb   CLKB  VSS cparasitic c=10f   $ B's window clock pin on the right edge, as CLKA
* The shared nets, each as a trunk and two mirror-image branches (in this schematic one node, so
* the branches are equal by construction; the drawn pair's extraction will show their real match):
xw_mclk   MCLK  VSS cparasitic c=14f   $ MCLK trunk from its pin at the bottom centre up the centre line, past the bias, to the phasegen_ti row (~70 um), VSS beside it
xw_mclka  MCLK  VSS cparasitic c=12f   $ MCLK branch to A's phasegen_ti: ~50 um across to its inner edge and a ~10 um riser to its pin
xw_mclkb  MCLK  VSS cparasitic c=12f   $ MCLK branch to B's phasegen_ti, the mirror image of A's
xw_vbpa   VBP   VSS cparasitic c=20f   $ VBP from the bias at the bottom centre up ~15 um to A's channel lane and ~85 um across to A's core (~100 um)
xw_vbpb   VBP   VSS cparasitic c=20f   $ VBP to B's core, the mirror image of A's strap
xw_inp    INP   VSS cparasitic c=2f    $ INP from its pin on the top edge at the centre line to where its straps part, ~10 um
xw_inpa   INP   VSS cparasitic c=39f   $ INP strap to A's outer switch: ~160 um along the top over A to the left edge, ~35 um down to the IN pin (~195 um)
xw_inpb   INP   VSS cparasitic c=39f   $ INP strap to B's outer switch, the mirror image of A's
xw_inn    INN   VSS cparasitic c=8f    $ INN from its pin on the top edge beside INP down the centre line to the switches' IN height, ~40 um
xw_inna   INN   VSS cparasitic c=2f    $ INN strap to A's inner switch, whose IN pin faces the centre line: ~10 um
xw_innb   INN   VSS cparasitic c=2f    $ INN strap to B's inner switch, the mirror image of A's
.ends anaswitch_hold_ti

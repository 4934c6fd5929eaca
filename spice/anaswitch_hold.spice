* anaswitch_hold: power-switchable differential track-and-hold, IHP SG13G2, 1.2 V.
* The top level, hand-written over the four xschem leaf cells (netlisted into build/xschem/).
* Its uses: the connectivity that the drawn macro's lvs checks (`make extract` writes
* build/lvs/anaswitch_hold.spice from it, less the wiring estimates and diodes), and the top of
* the schematic view (`make schematic-view`). The row benches in CI simulate the drawn macro's
* extracted top cell instead (benches/dut.inc), with the straps as drawn (100.9 fF of wiring
* capacitance in all, 78.9 fF of it on VDD) in place of the estimates below.
*
*   CLK  80 MS/s clock, 0 to VDD; the power-on window is its high time. CLK low = powered down.
*   INP, INN  differential input, 0.5 Vpp differential around 0.15 V common mode
*   IREF  bias current sunk from this pin (50 uA nominal); VBP is made from it
*   OUTP, OUTN  held outputs, valid from 5.0 ns after CLK rises until GON falls (0.4 ns or more
*         after CLK falls); each drives 1 pF
*
* No ideal element inside or between the blocks. The capacitors below are the kit's parasitic
* capacitor (cparasitic) standing for the estimated wiring between blocks, from the floorplan of
* the architecture: phase generator beside the core, one switch on each side of it.
.subckt anaswitch_hold VDD VSS CLK INP INN IREF OUTP OUTN
xpg    VDD VSS CLK PON GON TRK TRKB phasegen
xswp   VDD VSS TRK TRKB INP VGP TOPP bootswitch
xswn   VDD VSS TRK TRKB INN VGN TOPN bootswitch
xcore  VDD VSS VBP PON GON VGP VGN OUTP OUTN WP WN th_core
* The n-well junctions of the followers' floating wells to the substrate. The kit's MOS model and
* its Magic extraction both leave them out, so they hang here on th_core's well ports, as the kit's
* voltage-dependent n-well diode ddnwpsub (area w*l, perimeter 2(w+l)).
* Sized from the drawn NWell of each side (layout/th_core.tcl, build/layout/th_core.gds): WP is the
* islands of MF+ a and b (11.21 x 5.62 um: 63.00 um2, 33.66 um each) and of MR+ (4.81 x 5.62 um:
* 27.03 um2, 20.86 um), A = 153.03 um2 and P = 88.18 um; WN the mirror image, the same. w + l = P/2
* = 44.09 um and w l = A give w = (44.09 + sqrt(44.09^2 - 4 x 153.03))/2 = 40.29 um, l = 3.798 um:
* area and perimeter both kept exact (57.9 fF at 0 V, 42.1 fF at 1 V reverse: a scratch ngspice ac
* run of ddnwpsub alone at tt, 27 C; not in the repository).
xdwp   WP VSS ddnwpsub w=40.29u l=3.798u
xdwn   WN VSS ddnwpsub w=40.29u l=3.798u
* The boost PMOS well of each switch (TOP, a port of bootswitch) likewise: the drawn NWell of TOP
* (layout/bootswitch.tcl, build/layout/bootswitch.gds) is one rectangle 4.35 x 2.62 um, A = 11.397
* um2 and P = 13.94 um; w + l = P/2 = 6.97 um and w l = A give w = (6.97 + sqrt(6.97^2 - 4 x
* 11.397))/2 = 4.35 um, l = 2.62 um (a rectangle's own sides): area and perimeter exact.
xdtp   TOPP VSS ddnwpsub w=4.35u l=2.62u
xdtn   TOPN VSS ddnwpsub w=4.35u l=2.62u
xbias  VDD VSS IREF VBP bias
* wiring between blocks, estimated at about 0.2 fF/um on Metal2/Metal3 over substrate
xw_pon   PON  VSS cparasitic c=15f      $ phase generator to the core's four PMOS gates, ~70 um
xw_gon   GON  VSS cparasitic c=15f      $ phase generator to the core's two NMOS gates, ~70 um
xw_trk   TRK  VSS cparasitic c=20f      $ phase generator to both switches, ~100 um
xw_trkb  TRKB VSS cparasitic c=20f      $ phase generator to both switches, ~100 um
xw_vgp   VGP  VSS cparasitic c=5f       $ switch to the core's held node, kept short, ~25 um
xw_vgn   VGN  VSS cparasitic c=5f       $ as VGP
xw_vbp   VBP  VSS cparasitic c=10f      $ bias to the core's current-source gates, ~50 um
xw_inp   INP  VSS cparasitic c=10f      $ input pin to its switch, ~50 um
xw_inn   INN  VSS cparasitic c=10f      $ as INP
xw_outp  OUTP VSS cparasitic c=10f      $ core to the output pin, ~50 um
xw_outn  OUTN VSS cparasitic c=10f      $ as OUTP
xw_clk   CLK  VSS cparasitic c=10f      $ clock pin to the phase generator, ~50 um
.ends anaswitch_hold

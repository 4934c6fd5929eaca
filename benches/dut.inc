* The IP under test with the common conditions of the specification's limits, shared by the
* row benches. Each bench drives clks (0 to vdd, 100 ps 10-90 % edges), inps and inns, its own
* VDD source and the IREF sink; this file adds the rest:
*   clock and inputs through 50 ohm, 1 pF kit MIM load on each output (w = l = 25.77 um:
*   1.5 fF/um^2 area and 0.04 fF/um fringe give 1.000 pF at typical), 1 Mohm beside the IREF sink.
* The level above the leaves is the drawn macro's top cell, extracted with the leaves as instances
* (`make extract`: layout/extract_top.tcl, scripts/top_netlist.py): its straps' capacitance and
* coupling, and the kit's n-well diode on each floating well sized from the drawn wells; the leaves
* themselves are the cells that signoff supplies. (The schematic view, `make schematic-view`, runs
* the benches in a copy whose line below names the hand-written top, spice/anaswitch_hold.spice.)
.include $ROOT/build/extracted_own/anaswitch_hold_top.spice
rclk clks CLK 50
rinp inps INP 50
rinn inns INN 50
xdut VDD 0 CLK INP INN IREF OUTP OUTN anaswitch_hold
xclp OUTP 0 cap_cmim w=25.77u l=25.77u
xcln OUTN 0 cap_cmim w=25.77u l=25.77u
rref IREF 0 1meg

* The time-interleaved pair under test with the common conditions of its rows (the architecture,
* section 12), shared by the pair's four decks (pair_sfdr, pair_settle, pair_function, pair_power).
*   clocks  MCLK 160 MHz (tm = 6.25 ns), 50 % duty; CLKA high for one MCLK period on even periods,
*           rising dla = 0.30 ns after MCLK's rise; CLKB likewise on odd periods, dlb = 0.25 ns after
*           (the late end, 50 ps apart); all 0 to VDD with 100 ps 10-90 % edges (tr = 125 ps ramps),
*           through 50 ohm. A deck drives the sources mclks, clkas, clkbs itself (stops, long
*           windows and the early end are its own); the parameters below are the common ones.
*   inputs  inps, inns through 50 ohm; 0.15 V common mode, full scale 0.5 Vpp differential
*           (+-0.125 V a side); the calibration levels +-0.2165 V differential (DR24: sqrt(3)/2 of
*           the 0.25 V peak)
*   loads   1 pF kit MIM on each of the four outputs (w = l = 25.77 um, as benches/dut.inc)
*   bias    the deck's IREF sink (50 uA) with 1 Mohm beside it
*   held    each channel's held differential output, V(OUTPX)-V(OUTNX), read 5.0 ns after its
*           window clock's rising 50 % point
* The level above the leaves is the drawn pair's top cell, extracted with the leaves as instances
* (`make extract`: layout/extract_top.tcl, scripts/top_netlist.py): its straps' capacitance and
* coupling, and the kit's n-well diode on each channel's WP, WN and both switches' TOP sized from
* the drawn wells; the leaves are the cells that signoff supplies. (The hand-written pair,
* spice/anaswitch_hold_ti.spice with its wiring estimated, is the schematic view's top.)
.include $ROOT/build/extracted_own/anaswitch_hold_ti_top.spice
.param tm=6.25n tr=125p pwm={tm/2-tr} pww={tm-tr} dla=0.30n dlb=0.25n
+ cm=0.15 amp=0.125 cal=0.2165 tread=5n
rmclk mclks MCLK 50
rclka clkas CLKA 50
rclkb clkbs CLKB 50
rinp inps INP 50
rinn inns INN 50
xdut VDD 0 MCLK CLKA CLKB INP INN IREF OUTPA OUTNA OUTPB OUTNB anaswitch_hold_ti
xclpa OUTPA 0 cap_cmim w=25.77u l=25.77u
xclna OUTNA 0 cap_cmim w=25.77u l=25.77u
xclpb OUTPB 0 cap_cmim w=25.77u l=25.77u
xclnb OUTNB 0 cap_cmim w=25.77u l=25.77u
rref IREF 0 1meg

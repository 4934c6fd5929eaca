* th_core block conditions, shared by the block benches blk_th_core (nets only) and
* blk_th_core_devices (device figures, schematic only): th_core with its bias, driven by its drawn
* neighbours (design review, third round: no ideal switch or stand-in phase stands in for them).
* VDD and IREF ramp in 20 ns with CLK low (cold start), first window at 800 ns.
*   Windows (t0 = CLK's 50 % rise, ns): 800 (-FS, 50 ns high), 856.25 (+FS, 50 ns), 912.5 (-FS,
*   50 ns), then eight 80 MS/s cycles from 968.75 (+FS, -FS, ...). CLK comes through 50 ohm with
*   100 ps 10-90 % edges; phasegen makes PON, GON, TRK and TRKB from it, so every edge is the
*   phase generator's own at the run's corner (PON about 0.7 ns after CLK at typical, GON falling
*   0.5 to 0.9 ns after CLK falls); the two bootstrapped switches sample the inputs, which come
*   through 50 ohm. FS: 0.275 V on one input, 0.025 V on the other (+-0.25 V differential).
*   IREF: 50 uA sink with 1 Mohm beside it. Load: 1 pF cap_cmim from each OUT to VSS.
*   The floating wells WP, WN (th_core) and TOPP, TOPN (the switches' boost wells) are ports, each
*   with the kit's n-well diode ddnwpsub sized from its drawn well (build/extracted_own/wells.spice,
*   made by `make extract` from the GDS with scripts/well_area.py), as at the top level.

** supply and reference
vdd VDD 0 pwl 0 0 20n {vdd}
iref IREF 0 pwl 0 0 20n 50u
rref IREF 0 1meg

** CLK, 0 to VDD through 50 ohm with 100 ps 10-90 % edges (125 ps ramps), its 50 % rises at the
** windows' t0; the drawn neighbours make the phases from it (levels change 3 ns before each window)
vclk clks 0 pwl 0 0 799.9375n 0 800.0625n {vdd} 849.9375n {vdd} 850.0625n 0 856.1875n 0
+ 856.3125n {vdd} 906.1875n {vdd} 906.3125n 0 912.4375n 0 912.5625n {vdd} 962.4375n {vdd}
+ 962.5625n 0 968.6875n 0 968.8125n {vdd} 974.9375n {vdd} 975.0625n 0 981.1875n 0 981.3125n {vdd}
+ 987.4375n {vdd} 987.5625n 0 993.6875n 0 993.8125n {vdd} 999.9375n {vdd} 1000.0625n 0
+ 1006.1875n 0 1006.3125n {vdd} 1012.4375n {vdd} 1012.5625n 0 1018.6875n 0 1018.8125n {vdd}
+ 1024.9375n {vdd} 1025.0625n 0 1031.1875n 0 1031.3125n {vdd} 1037.4375n {vdd} 1037.5625n 0
+ 1043.6875n 0 1043.8125n {vdd} 1049.9375n {vdd} 1050.0625n 0 1056.1875n 0 1056.3125n {vdd}
+ 1062.4375n {vdd} 1062.5625n 0
rclk clks CLK 50
vinp inp_s 0 pwl 0.000n 0.275 797.000n 0.275 797.100n 0.025 853.250n 0.025 853.350n 0.275
+ 909.500n 0.275 909.600n 0.025 965.750n 0.025 965.850n 0.275 978.250n 0.275 978.350n 0.025
+ 990.750n 0.025 990.850n 0.275 1003.250n 0.275 1003.350n 0.025 1015.750n 0.025 1015.850n 0.275
+ 1028.250n 0.275 1028.350n 0.025 1040.750n 0.025 1040.850n 0.275 1053.250n 0.275 1053.350n
+ 0.025
vinn inn_s 0 pwl 0.000n 0.275 797.000n 0.275 797.100n 0.275 853.250n 0.275 853.350n 0.025
+ 909.500n 0.025 909.600n 0.275 965.750n 0.275 965.850n 0.025 978.250n 0.025 978.350n 0.275
+ 990.750n 0.275 990.850n 0.025 1003.250n 0.025 1003.350n 0.275 1015.750n 0.275 1015.850n 0.025
+ 1028.250n 0.025 1028.350n 0.275 1040.750n 0.275 1040.850n 0.025 1053.250n 0.025 1053.350n
+ 0.275
rsp inp_s INP 50
rsn inn_s INN 50

** the drawn neighbours: phasegen makes PON, GON, TRK and TRKB from CLK; the two bootstrapped
** switches sample INP and INN onto VGP and VGN (their boost wells TOPP and TOPN, and WP and WN, get
** the kit's n-well diode below, as at the top level)
** The neighbours are their own extractions (make extract); a configuration that lists one of them
** as a cell simulates its own copy of it in their place.
.include $ROOT/build/extracted_own/phasegen.spice
.include $ROOT/build/extracted_own/bootswitch.spice
.include $ROOT/build/extracted_own/bias.spice
xpg VDD 0 CLK PON GON TRK TRKB phasegen
xswp VDD 0 TRK TRKB INP VGP TOPP bootswitch
xswn VDD 0 TRK TRKB INN VGN TOPN bootswitch
xdut VDD 0 VBP PON GON VGP VGN OUTP OUTN WP WN th_core
.include $ROOT/build/extracted_own/wells.spice
xdwp WP 0 ddnwpsub w={well_wp_w} l={well_wp_l}
xdwn WN 0 ddnwpsub w={well_wn_w} l={well_wn_l}
xdtp TOPP 0 ddnwpsub w={well_top_w} l={well_top_l}
xdtn TOPN 0 ddnwpsub w={well_top_w} l={well_top_l}
xbias VDD 0 IREF VBP bias

** loads: 1 pF kit MIM per output
xclp OUTP 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcln OUTN 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

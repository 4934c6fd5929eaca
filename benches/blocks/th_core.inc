* th_core block conditions, shared by the block benches blk_th_core (nets only) and
* blk_th_core_devices (device figures, schematic only): th_core with its bias, driven by stand-ins.
* VDD and IREF ramp in 20 ns with CLK low (cold start), first window at 800 ns.
*   Windows (t0 = CLK rise, ns): 800 (-FS, 50 ns high), 856.25 (+FS, 50 ns), 912.5 (-FS, 50 ns),
*   then eight 80 MS/s cycles from 968.75 (+FS, -FS, ...). PON rises at t0+0.2 and falls at
*   t0+high+0.2; GON rises at t0+0.3 and falls at t0+high+0.1; the sampling switch (bench stand-in:
*   50 ohm source, ideal switch of 30 ohm) tracks from t0+0.3 to t0+2.2; edges 50 ps, PON and GON
*   through 100 ohm. FS: VG 0.275 V on one side, 0.025 V on the other (+-0.25 V differential).
*   IREF: 50 uA sink with 1 Mohm beside it. Load: 1 pF cap_cmim from each OUT to VSS.
*   The wells WP and WN are ports of th_core, with the kit's n-well diode on each, as at the top level.

** supply and reference
vdd VDD 0 pwl 0 0 20n {vdd}
iref IREF 0 pwl 0 0 20n 50u
rref IREF 0 1meg

** phases (bench stand-in for phasegen) and inputs (levels change 3 ns before each window)
vpon pon_s 0 pwl 0.000n 0 800.200n 0 800.250n {vdd} 850.200n {vdd} 850.250n 0 856.450n 0
+ 856.500n {vdd} 906.450n {vdd} 906.500n 0 912.700n 0 912.750n {vdd} 962.700n {vdd} 962.750n 0
+ 968.950n 0 969.000n {vdd} 975.200n {vdd} 975.250n 0 981.450n 0 981.500n {vdd} 987.700n {vdd}
+ 987.750n 0 993.950n 0 994.000n {vdd} 1000.200n {vdd} 1000.250n 0 1006.450n 0 1006.500n {vdd}
+ 1012.700n {vdd} 1012.750n 0 1018.950n 0 1019.000n {vdd} 1025.200n {vdd} 1025.250n 0 1031.450n
+ 0 1031.500n {vdd} 1037.700n {vdd} 1037.750n 0 1043.950n 0 1044.000n {vdd} 1050.200n {vdd}
+ 1050.250n 0 1056.450n 0 1056.500n {vdd} 1062.700n {vdd} 1062.750n 0
vgon gon_s 0 pwl 0.000n 0 800.300n 0 800.350n {vdd} 850.100n {vdd} 850.150n 0 856.550n 0
+ 856.600n {vdd} 906.350n {vdd} 906.400n 0 912.800n 0 912.850n {vdd} 962.600n {vdd} 962.650n 0
+ 969.050n 0 969.100n {vdd} 975.100n {vdd} 975.150n 0 981.550n 0 981.600n {vdd} 987.600n {vdd}
+ 987.650n 0 994.050n 0 994.100n {vdd} 1000.100n {vdd} 1000.150n 0 1006.550n 0 1006.600n {vdd}
+ 1012.600n {vdd} 1012.650n 0 1019.050n 0 1019.100n {vdd} 1025.100n {vdd} 1025.150n 0 1031.550n
+ 0 1031.600n {vdd} 1037.600n {vdd} 1037.650n 0 1044.050n 0 1044.100n {vdd} 1050.100n {vdd}
+ 1050.150n 0 1056.550n 0 1056.600n {vdd} 1062.600n {vdd} 1062.650n 0
vtrk trk 0 pwl 0.000n 0 800.300n 0 800.350n 1 802.200n 1 802.250n 0 856.550n 0 856.600n 1
+ 858.450n 1 858.500n 0 912.800n 0 912.850n 1 914.700n 1 914.750n 0 969.050n 0 969.100n 1
+ 970.950n 1 971.000n 0 981.550n 0 981.600n 1 983.450n 1 983.500n 0 994.050n 0 994.100n 1
+ 995.950n 1 996.000n 0 1006.550n 0 1006.600n 1 1008.450n 1 1008.500n 0 1019.050n 0 1019.100n 1
+ 1020.950n 1 1021.000n 0 1031.550n 0 1031.600n 1 1033.450n 1 1033.500n 0 1044.050n 0 1044.100n
+ 1 1045.950n 1 1046.000n 0 1056.550n 0 1056.600n 1 1058.450n 1 1058.500n 0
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
rpon pon_s PON 100
rgon gon_s GON 100

** sampling-switch stand-ins
rsp inp_s inp 50
rsn inn_s inn 50
ssp inp VGP trk 0 swm
ssn inn VGN trk 0 swm
.model swm sw vt=0.5 vh=0.01 ron=30 roff=1e13

** the cells
xdut VDD 0 VBP PON GON VGP VGN OUTP OUTN WP WN th_core
* the wells' junctions to the substrate, as the top level hangs them (spice/anaswitch_hold.spice):
* the drawn NWell of each side, A = 153.03 um2 and P = 88.18 um (MF's two islands 63.00 um2 and
* 33.66 um each, MR's 27.03 um2 and 20.86 um); w + l = P/2 and w l = A: w = 40.29 um, l = 3.798 um
xdwp WP 0 ddnwpsub w=40.29u l=3.798u
xdwn WN 0 ddnwpsub w=40.29u l=3.798u
xbias VDD 0 IREF VBP bias

** loads: 1 pF kit MIM per output
xclp OUTP 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcln OUTN 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

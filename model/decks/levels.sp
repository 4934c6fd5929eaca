* model levels: the whole IP at DC differential levels, for the model's static fit (model/fit.py)
*
* A block run of the model benches (model/bench.py runs it at the bench's corner through the
* header and the netlist of the run, one ngspice thread). Common conditions of the specification's
* limits (benches/dut.inc: 50 ohm sources, 1 pF kit MIM loads, IREF 50 uA with 1 Mohm beside it).
*   burst A  27 cycles at 80 MS/s from t = 2 ns: 3 lead-in cycles at 0 V, then 24 levels +-k/12 of
*            the full scale (k = 12, 6, 9, 3, 11, 1, 7, 4, 10, 2, 8, 5), each followed by its
*            negative (odd-symmetric pairs: they set the even terms apart from the odd ones)
*   stop     400 ns with CLK low (powered down; the fit takes VBP's recovery time from the whole run)
*   burst B  4 cycles at 80 MS/s: +FS, -FS, 0, +FS/2 (the first is the bias step after a long stop)
*   burst C  6 cycles at 20 MS/s, the same 6.25 ns high time: -FS, +FS, 0, -FS/2, +FS/2, 0
* Each level is set 3 ns before its CLK rise, while the IP is powered down. CLK edges 125 ps
* (100 ps 10-90 %). The run writes every node that the fit reads to levels_wave.txt (wrdata: pairs
* of time and value, 11 digits); the fit finds the CLK rises (50 % of VDD), the held outputs 5.0 ns
* after them, the phases' edges (PON, GON, TRK), the held nodes and the windows' waveforms there.
.include header.spice
.include cells.spice
.param cm=0.15
.include $ROOT/benches/dut.inc
vdd VDD 0 {vdd}
iref IREF 0 50u
vclk clks 0 pwl(
+ 0 0 2.0000n 0 2.1250n {vdd} 8.2500n {vdd} 8.3750n 0 14.5000n 0 14.6250n {vdd} 20.7500n {vdd} 20.8750n 0
+ 27.0000n 0 27.1250n {vdd} 33.2500n {vdd} 33.3750n 0 39.5000n 0 39.6250n {vdd} 45.7500n {vdd} 45.8750n 0 52.0000n 0 52.1250n {vdd} 58.2500n {vdd} 58.3750n 0
+ 64.5000n 0 64.6250n {vdd} 70.7500n {vdd} 70.8750n 0 77.0000n 0 77.1250n {vdd} 83.2500n {vdd} 83.3750n 0 89.5000n 0 89.6250n {vdd} 95.7500n {vdd} 95.8750n 0
+ 102.0000n 0 102.1250n {vdd} 108.2500n {vdd} 108.3750n 0 114.5000n 0 114.6250n {vdd} 120.7500n {vdd} 120.8750n 0 127.0000n 0 127.1250n {vdd} 133.2500n {vdd} 133.3750n 0
+ 139.5000n 0 139.6250n {vdd} 145.7500n {vdd} 145.8750n 0 152.0000n 0 152.1250n {vdd} 158.2500n {vdd} 158.3750n 0 164.5000n 0 164.6250n {vdd} 170.7500n {vdd} 170.8750n 0
+ 177.0000n 0 177.1250n {vdd} 183.2500n {vdd} 183.3750n 0 189.5000n 0 189.6250n {vdd} 195.7500n {vdd} 195.8750n 0 202.0000n 0 202.1250n {vdd} 208.2500n {vdd} 208.3750n 0
+ 214.5000n 0 214.6250n {vdd} 220.7500n {vdd} 220.8750n 0 227.0000n 0 227.1250n {vdd} 233.2500n {vdd} 233.3750n 0 239.5000n 0 239.6250n {vdd} 245.7500n {vdd} 245.8750n 0
+ 252.0000n 0 252.1250n {vdd} 258.2500n {vdd} 258.3750n 0 264.5000n 0 264.6250n {vdd} 270.7500n {vdd} 270.8750n 0 277.0000n 0 277.1250n {vdd} 283.2500n {vdd} 283.3750n 0
+ 289.5000n 0 289.6250n {vdd} 295.7500n {vdd} 295.8750n 0 302.0000n 0 302.1250n {vdd} 308.2500n {vdd} 308.3750n 0 314.5000n 0 314.6250n {vdd} 320.7500n {vdd} 320.8750n 0
+ 327.0000n 0 327.1250n {vdd} 333.2500n {vdd} 333.3750n 0 739.5000n 0 739.6250n {vdd} 745.7500n {vdd} 745.8750n 0 752.0000n 0 752.1250n {vdd} 758.2500n {vdd} 758.3750n 0
+ 764.5000n 0 764.6250n {vdd} 770.7500n {vdd} 770.8750n 0 777.0000n 0 777.1250n {vdd} 783.2500n {vdd} 783.3750n 0 827.0000n 0 827.1250n {vdd} 833.2500n {vdd} 833.3750n 0
+ 877.0000n 0 877.1250n {vdd} 883.2500n {vdd} 883.3750n 0 927.0000n 0 927.1250n {vdd} 933.2500n {vdd} 933.3750n 0 977.0000n 0 977.1250n {vdd} 983.2500n {vdd} 983.3750n 0
+ 1027.0000n 0 1027.1250n {vdd} 1033.2500n {vdd} 1033.3750n 0 1077.0000n 0 1077.1250n {vdd} 1083.2500n {vdd} 1083.3750n 0)
vinp inps 0 pwl(
+ 0 {cm+(0.000000)/2} 11.5000n {cm+(0.000000)/2} 12.0000n {cm+(0.000000)/2} 24.0000n {cm+(0.000000)/2} 24.5000n {cm+(0.000000)/2}
+ 36.5000n {cm+(0.000000)/2} 37.0000n {cm+(0.250000)/2} 49.0000n {cm+(0.250000)/2} 49.5000n {cm+(-0.250000)/2} 61.5000n {cm+(-0.250000)/2} 62.0000n {cm+(0.125000)/2}
+ 74.0000n {cm+(0.125000)/2} 74.5000n {cm+(-0.125000)/2} 86.5000n {cm+(-0.125000)/2} 87.0000n {cm+(0.187500)/2} 99.0000n {cm+(0.187500)/2} 99.5000n {cm+(-0.187500)/2}
+ 111.5000n {cm+(-0.187500)/2} 112.0000n {cm+(0.062500)/2} 124.0000n {cm+(0.062500)/2} 124.5000n {cm+(-0.062500)/2} 136.5000n {cm+(-0.062500)/2} 137.0000n {cm+(0.229167)/2}
+ 149.0000n {cm+(0.229167)/2} 149.5000n {cm+(-0.229167)/2} 161.5000n {cm+(-0.229167)/2} 162.0000n {cm+(0.020833)/2} 174.0000n {cm+(0.020833)/2} 174.5000n {cm+(-0.020833)/2}
+ 186.5000n {cm+(-0.020833)/2} 187.0000n {cm+(0.145833)/2} 199.0000n {cm+(0.145833)/2} 199.5000n {cm+(-0.145833)/2} 211.5000n {cm+(-0.145833)/2} 212.0000n {cm+(0.083333)/2}
+ 224.0000n {cm+(0.083333)/2} 224.5000n {cm+(-0.083333)/2} 236.5000n {cm+(-0.083333)/2} 237.0000n {cm+(0.208333)/2} 249.0000n {cm+(0.208333)/2} 249.5000n {cm+(-0.208333)/2}
+ 261.5000n {cm+(-0.208333)/2} 262.0000n {cm+(0.041667)/2} 274.0000n {cm+(0.041667)/2} 274.5000n {cm+(-0.041667)/2} 286.5000n {cm+(-0.041667)/2} 287.0000n {cm+(0.166667)/2}
+ 299.0000n {cm+(0.166667)/2} 299.5000n {cm+(-0.166667)/2} 311.5000n {cm+(-0.166667)/2} 312.0000n {cm+(0.104167)/2} 324.0000n {cm+(0.104167)/2} 324.5000n {cm+(-0.104167)/2}
+ 736.5000n {cm+(-0.104167)/2} 737.0000n {cm+(0.250000)/2} 749.0000n {cm+(0.250000)/2} 749.5000n {cm+(-0.250000)/2} 761.5000n {cm+(-0.250000)/2} 762.0000n {cm+(0.000000)/2}
+ 774.0000n {cm+(0.000000)/2} 774.5000n {cm+(0.125000)/2} 824.0000n {cm+(0.125000)/2} 824.5000n {cm+(-0.250000)/2} 874.0000n {cm+(-0.250000)/2} 874.5000n {cm+(0.250000)/2}
+ 924.0000n {cm+(0.250000)/2} 924.5000n {cm+(0.000000)/2} 974.0000n {cm+(0.000000)/2} 974.5000n {cm+(-0.125000)/2} 1024.0000n {cm+(-0.125000)/2} 1024.5000n {cm+(0.125000)/2}
+ 1074.0000n {cm+(0.125000)/2} 1074.5000n {cm+(0.000000)/2})
vinn inns 0 pwl(
+ 0 {cm-(0.000000)/2} 11.5000n {cm-(0.000000)/2} 12.0000n {cm-(0.000000)/2} 24.0000n {cm-(0.000000)/2} 24.5000n {cm-(0.000000)/2}
+ 36.5000n {cm-(0.000000)/2} 37.0000n {cm-(0.250000)/2} 49.0000n {cm-(0.250000)/2} 49.5000n {cm-(-0.250000)/2} 61.5000n {cm-(-0.250000)/2} 62.0000n {cm-(0.125000)/2}
+ 74.0000n {cm-(0.125000)/2} 74.5000n {cm-(-0.125000)/2} 86.5000n {cm-(-0.125000)/2} 87.0000n {cm-(0.187500)/2} 99.0000n {cm-(0.187500)/2} 99.5000n {cm-(-0.187500)/2}
+ 111.5000n {cm-(-0.187500)/2} 112.0000n {cm-(0.062500)/2} 124.0000n {cm-(0.062500)/2} 124.5000n {cm-(-0.062500)/2} 136.5000n {cm-(-0.062500)/2} 137.0000n {cm-(0.229167)/2}
+ 149.0000n {cm-(0.229167)/2} 149.5000n {cm-(-0.229167)/2} 161.5000n {cm-(-0.229167)/2} 162.0000n {cm-(0.020833)/2} 174.0000n {cm-(0.020833)/2} 174.5000n {cm-(-0.020833)/2}
+ 186.5000n {cm-(-0.020833)/2} 187.0000n {cm-(0.145833)/2} 199.0000n {cm-(0.145833)/2} 199.5000n {cm-(-0.145833)/2} 211.5000n {cm-(-0.145833)/2} 212.0000n {cm-(0.083333)/2}
+ 224.0000n {cm-(0.083333)/2} 224.5000n {cm-(-0.083333)/2} 236.5000n {cm-(-0.083333)/2} 237.0000n {cm-(0.208333)/2} 249.0000n {cm-(0.208333)/2} 249.5000n {cm-(-0.208333)/2}
+ 261.5000n {cm-(-0.208333)/2} 262.0000n {cm-(0.041667)/2} 274.0000n {cm-(0.041667)/2} 274.5000n {cm-(-0.041667)/2} 286.5000n {cm-(-0.041667)/2} 287.0000n {cm-(0.166667)/2}
+ 299.0000n {cm-(0.166667)/2} 299.5000n {cm-(-0.166667)/2} 311.5000n {cm-(-0.166667)/2} 312.0000n {cm-(0.104167)/2} 324.0000n {cm-(0.104167)/2} 324.5000n {cm-(-0.104167)/2}
+ 736.5000n {cm-(-0.104167)/2} 737.0000n {cm-(0.250000)/2} 749.0000n {cm-(0.250000)/2} 749.5000n {cm-(-0.250000)/2} 761.5000n {cm-(-0.250000)/2} 762.0000n {cm-(0.000000)/2}
+ 774.0000n {cm-(0.000000)/2} 774.5000n {cm-(0.125000)/2} 824.0000n {cm-(0.125000)/2} 824.5000n {cm-(-0.250000)/2} 874.0000n {cm-(-0.250000)/2} 874.5000n {cm-(0.250000)/2}
+ 924.0000n {cm-(0.250000)/2} 924.5000n {cm-(0.000000)/2} 974.0000n {cm-(0.000000)/2} 974.5000n {cm-(-0.125000)/2} 1024.0000n {cm-(-0.125000)/2} 1024.5000n {cm-(0.125000)/2}
+ 1074.0000n {cm-(0.125000)/2} 1074.5000n {cm-(0.000000)/2})
.control
set num_threads=1
save v(clks) v(inps) v(inns) v(OUTP) v(OUTN) v(VDD) v(xdut.PON) v(xdut.GON) v(xdut.TRK) v(xdut.VGP) v(xdut.VGN) v(xdut.VBP)
* the last CLK rise is at 1077 ns; the run ends with its powered-down half
tran 10p 1089.5n
wrdata levels_wave.txt v(clks) v(inps) v(inns) v(OUTP) v(OUTN) v(VDD) v(xdut.PON) v(xdut.GON) v(xdut.TRK) v(xdut.VGP) v(xdut.VGN) v(xdut.VBP)
.endc
.end

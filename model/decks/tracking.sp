* model tracking: the whole IP on a sine near the sfdr row's, for the model's tracking terms (model/fit.py)
*
* A block run of the model benches (model/bench.py runs it at the bench's corner through the
* header and the netlist of the run, one ngspice thread). Common conditions of the specification's
* limits (benches/dut.inc). A record of its own, never the sfdr row's: 38.75 MHz full-scale
* differential sine (0.15 V +- 0.125 V a side, antiphase), 31 cycles in 64 samples at 80 MS/s
* (bin 31, near but not at the row's 38.125 MHz), 4 lead-in cycles from the operating point with
* CLK low, as benches/sfdr.sp. The run writes the nodes that the fit reads to tracking_wave.txt
* (wrdata, 11 digits); the fit takes the held outputs 5.0 ns after each CLK rise (50 %).
* Tolerances ten times tighter than the configuration's (after the header, so they win): the
* terms fitted here are a few microvolts, which reltol 1e-4 does not resolve.
.include header.spice
.options reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-16
.include cells.spice
.param T=12.5n tr=125p pw={6.25n-tr} td=2n fin=38.75meg cm=0.15 amp=0.125
.include $ROOT/benches/dut.inc
vdd VDD 0 {vdd}
iref IREF 0 50u
vclk clks 0 pulse(0 {vdd} {td} {tr} {tr} {pw} {T})
vinp inps 0 sin({cm} {amp} {fin})
vinn inns 0 sin({cm} {-amp} {fin})
.control
set num_threads=1
save v(clks) v(inps) v(inns) v(OUTP) v(OUTN) v(VDD) v(xdut.VGP) v(xdut.VGN) v(xdut.VBP)
* CLK rises at td + k T; sample 67 is held at 2 ns + 62.5 ps + 67 T + 5 ns = 844.56 ns
tran 10p 845n
wrdata tracking_wave.txt v(clks) v(inps) v(inns) v(OUTP) v(OUTN) v(VDD) v(xdut.VGP) v(xdut.VGN) v(xdut.VBP)
.endc
.end

* model supply: the whole IP with a tone on VDD, for the model's supply coupling (model/fit.py)
*
* A block run of the model benches (model/bench.py runs it at the bench's corner through the
* header and the netlist of the run, one ngspice thread). Common conditions of the specification's
* limits (benches/dut.inc). Both inputs at the common mode 0.15 V (no signal), 20 mV 10 MHz on
* VDD at the pin (the supply row's tone), 80 MS/s: 4 lead-in cycles from the operating point with
* CLK low, then 16 held samples (the tone on bin 2). The run writes the nodes that the fit reads
* to supply_wave.txt (wrdata, 11 digits); the fit takes each side's held output and VDD 5.0 ns
* after each CLK rise (50 %) and fits the coupling per side.
.include header.spice
.include cells.spice
.param T=12.5n tr=125p pw={6.25n-tr} td=2n cm=0.15 ftone=10meg atone=20m
.include $ROOT/benches/dut.inc
vdd VDD 0 sin({vdd} {atone} {ftone})
iref IREF 0 50u
vclk clks 0 pulse(0 {vdd} {td} {tr} {tr} {pw} {T})
vinp inps 0 {cm}
vinn inns 0 {cm}
.control
set num_threads=1
save v(clks) v(inps) v(inns) v(OUTP) v(OUTN) v(VDD) v(xdut.VBP)
* sample 19 is held at 2 ns + 62.5 ps + 19 T + 5 ns = 244.56 ns
tran 10p 245n
wrdata supply_wave.txt v(clks) v(inps) v(inns) v(OUTP) v(OUTN) v(VDD) v(xdut.VBP)
.endc
.end

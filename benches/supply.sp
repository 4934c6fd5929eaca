* supply: rejection of a tone on VDD at the held differential output (row supply_spur)
*
* VDD carries a 20 mV amplitude, 10 MHz tone at the pin. 80 MS/s with a full-scale 36.25 MHz
* differential input: 29 input cycles and 8 tone cycles in a 64-point record. From the operating
* point with CLK low, 4 lead-in cycles, then 64 held samples V(OUTP)-V(OUTN) at 5.0 ns after each
* CLK rising 50 % point, with V(VDD) at the same instants, written to held.txt;
* scripts/measure.py prints rejection_db = tone amplitude on VDD over its amplitude (bin 8) on the
* held output. The row takes the worst of 10 mismatch seeds at slow_cold and fast_hot.
* Common conditions of the specification's limits (benches/dut.inc).
.lib cornerMOSlv.lib mos_tt
.param T=12.5n tr=125p pw={6.25n-tr} td=2n fin=36.25meg cm=0.15 amp=0.125
.include $ROOT/benches/dut.inc
vdd VDD 0 sin({vdd} 20m 10meg)
iref IREF 0 50u
vclk clks 0 pulse(0 {vdd} {td} {tr} {tr} {pw} {T})
vinp inps 0 sin({cm} {amp} {fin})
vinn inns 0 sin({cm} {-amp} {fin})
.control
set num_threads=1
save v(OUTP) v(OUTN) v(VDD)
* td = 2 ns, T = 12.5 ns: sample k (4..67) at td + 62.5 ps + k T + 5 ns
tran 10p 845.5n
let vout_d = v(OUTP) - v(OUTN)
echo "# supply bench: held differential output (V) and VDD (V) at the same instant, 64 lines" > held.txt
let k = 4
while k < 68
  let th = 2e-9 + 62.5e-12 + k*12.5e-9 + 5e-9
  meas tran vh find vout_d at=$&th
  meas tran vs find v(VDD) at=$&th
  echo "$&vh $&vs" >> held.txt
  let k = k + 1
end
.endc
.end

* offset: input-referred differential offset, untrimmed (row offset_sigma, 40 mismatch seeds),
* and the gain (the project's row gain)
*
* 80 MS/s with DC differential inputs of +0.1 V and -0.1 V around 0.15 V on alternate cycles,
* each set while the IP is powered down (3 ns before its CLK rise). From the operating point with
* CLK low: 4 lead-in cycles and 2 measured ones. Each held V(OUTP)-V(OUTN), 5.0 ns after its CLK
* rising 50 % point, goes with its input to offset.txt; scripts/measure.py takes the last +0.1 V
* and -0.1 V samples: gain = their difference over 0.2 V, offset_mv = their mean over the gain.
* The gain is also the project's own row gain (at least 0.94 at every corner, no mismatch).
* Common conditions of the specification's limits (benches/dut.inc).
.lib cornerMOSlv.lib mos_tt
.param T=12.5n tr=125p pw={6.25n-tr} td=2n cm=0.15 d=0.1
.include $ROOT/benches/dut.inc
vdd VDD 0 {vdd}
iref IREF 0 50u
vclk clks 0 pulse(0 {vdd} {td} {tr} {tr} {pw} {T})
* +0.1 V on even cycles, -0.1 V on odd ones; edges 3 ns before each CLK rise
vinp inps 0 pulse({cm+d/2} {cm-d/2} {td+T-3n} 0.5n 0.5n {T-0.5n} {2*T})
vinn inns 0 pulse({cm-d/2} {cm+d/2} {td+T-3n} 0.5n 0.5n {T-0.5n} {2*T})
.control
set num_threads=1
save v(OUTP) v(OUTN) v(inps) v(inns)
* td = 2 ns, T = 12.5 ns: sample k (0..5) at td + 62.5 ps + k T + 5 ns
tran 10p 77n
let vout_d = v(OUTP) - v(OUTN)
let vin_d = v(inps) - v(inns)
echo "# offset bench: input (V) and held output (V), differential, cycles 0 to 5" > offset.txt
let k = 0
while k < 6
  let th = 2e-9 + 62.5e-12 + k*12.5e-9 + 5e-9
  meas tran vin find vin_d at=$&th
  meas tran vh find vout_d at=$&th
  echo "$&vin $&vh" >> offset.txt
  let k = k + 1
end
.endc
.end

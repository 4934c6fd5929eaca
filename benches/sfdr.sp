* sfdr: SFDR of the held differential output (rows sfdr and sfdr_mismatch)
*
* 80 MS/s, 38.125 MHz full-scale differential sine (0.15 V +- 0.125 V a side, antiphase): 61
* cycles in 128 samples, a coherent record. From the operating point with CLK low, 4 lead-in
* cycles, then 128 held samples V(OUTP)-V(OUTN), each 5.0 ns after its CLK rising 50 % point,
* written to held.txt; scripts/measure.py prints sfdr_db (signal bin 61 over the largest other
* bin, DC left out), hd2_dbc (bin 6) and hd3_dbc (bin 55). Common conditions of the
* specification's limits (benches/dut.inc). The project's own row sfdr_mismatch runs this bench
* with 5 mismatch seeds at fast_hot: the nominal record is odd-symmetric, so only mismatch shows HD2.
* The deck prints mcs_vsd_min_v, the least VDD - V(OUT) of either side at the held instants: the
* source-to-drain voltage of MCS, from nets only (the extracted core renumbers its devices); MCS's
* margin is this minus its vdss, which the schematic block bench blk_th_core_devices prints.
.lib cornerMOSlv.lib mos_tt
.param T=12.5n tr=125p pw={6.25n-tr} td=2n fin=38.125meg cm=0.15 amp=0.125
.include $ROOT/benches/dut.inc
vdd VDD 0 {vdd}
iref IREF 0 50u
vclk clks 0 pulse(0 {vdd} {td} {tr} {tr} {pw} {T})
vinp inps 0 sin({cm} {amp} {fin})
vinn inns 0 sin({cm} {-amp} {fin})
.control
set num_threads=1
save v(OUTP) v(OUTN) v(VDD)
* td = 2 ns, T = 12.5 ns: sample k (4..131) at td + 62.5 ps + k T + 5 ns
tran 10p 1.6455u
let vout_d = v(OUTP) - v(OUTN)
echo "# sfdr bench: 128 held differential outputs (V), one a line, from cycle 4" > held.txt
let vsd_min = 10
let k = 4
while k < 132
  let th = 2e-9 + 62.5e-12 + k*12.5e-9 + 5e-9
  meas tran vh find vout_d at=$&th
  echo "$&vh" >> held.txt
  meas tran vdd_h find v(VDD) at=$&th
  meas tran op_h find v(OUTP) at=$&th
  meas tran on_h find v(OUTN) at=$&th
  let sp = vdd_h - op_h
  let sn = vdd_h - on_h
  if sp < vsd_min
    let vsd_min = sp
  end
  if sn < vsd_min
    let vsd_min = sn
  end
  let k = k + 1
end
let mcs_vsd_min_v = vsd_min
print mcs_vsd_min_v
.endc
.end

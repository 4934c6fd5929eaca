* function: the whole IP at 80 MS/s from a cold power-up (rows function_typical and function)
*
* VDD and the IREF sink ramp from zero over 200 ns with CLK low; the first power-on window opens
* at 1.5 us, after VBP has settled (its wait follows C_VBP x VSG / IREF). 16 differential input
* levels over the full scale (-0.25 V to +0.25 V in steps of 1/30 V) in scrambled order, one a
* cycle, each set while the IP is powered down (3 ns before its CLK rise): 8 cycles, a 1 us stop
* with CLK low, 8 cycles. Common conditions of the specification's limits (benches/dut.inc).
* Each held V(OUTP)-V(OUTN), 5.0 ns after its CLK rising 50 % point, goes with its input to
* function_samples.txt; scripts/measure.py prints max_error_mv (largest
* |(held - mean held) - (input - mean input)|), gain and the first sample after the stop.
* The deck prints mcs_vsd_min_v, the least VDD - V(OUT) of either side at the held instants: the
* source-to-drain voltage of MCS, from nets only (the extracted core renumbers its devices); MCS's
* margin is this minus its vdss, which the schematic block bench blk_th_core_devices prints.
.lib cornerMOSlv.lib mos_tt
.param T=12.5n tr=125p pw={6.25n-tr} tA=1.5u tB={tA+8*T+1u} cm=0.15 fs=0.25 st={1/30}
* level j of 0..15 is -fs + j*st; the order below is 7 0 12 3 15 9 1 10 | 5 14 2 11 6 13 4 8
.param d0={-fs+7*st} d1={-fs+0*st} d2={-fs+12*st} d3={-fs+3*st} d4={-fs+15*st} d5={-fs+9*st}
+ d6={-fs+1*st} d7={-fs+10*st} d8={-fs+5*st} d9={-fs+14*st} d10={-fs+2*st} d11={-fs+11*st}
+ d12={-fs+6*st} d13={-fs+13*st} d14={-fs+4*st} d15={-fs+8*st}
.include $ROOT/benches/dut.inc
vdd VDD 0 pwl(0 0 200n {vdd})
iref IREF 0 pwl(0 0 200n 50u)
* CLK: two bursts of 8 pulses in series; 100 ps 10-90 % edges are 125 ps ramps
vclk1 clks clkm pulse(0 {vdd} {tA} {tr} {tr} {pw} {T} 8)
vclk2 clkm 0 pulse(0 {vdd} {tB} {tr} {tr} {pw} {T} 8)
* inputs: level s is set over 0.5 ns from 3 ns before the CLK rise of sample s
vinp inps 0 pwl(0 {cm+d0/2}
+ {tA+1*T-3n} {cm+d0/2} {tA+1*T-2.5n} {cm+d1/2}  {tA+2*T-3n} {cm+d1/2} {tA+2*T-2.5n} {cm+d2/2}
+ {tA+3*T-3n} {cm+d2/2} {tA+3*T-2.5n} {cm+d3/2}  {tA+4*T-3n} {cm+d3/2} {tA+4*T-2.5n} {cm+d4/2}
+ {tA+5*T-3n} {cm+d4/2} {tA+5*T-2.5n} {cm+d5/2}  {tA+6*T-3n} {cm+d5/2} {tA+6*T-2.5n} {cm+d6/2}
+ {tA+7*T-3n} {cm+d6/2} {tA+7*T-2.5n} {cm+d7/2}  {tB-3n} {cm+d7/2} {tB-2.5n} {cm+d8/2}
+ {tB+1*T-3n} {cm+d8/2} {tB+1*T-2.5n} {cm+d9/2}  {tB+2*T-3n} {cm+d9/2} {tB+2*T-2.5n} {cm+d10/2}
+ {tB+3*T-3n} {cm+d10/2} {tB+3*T-2.5n} {cm+d11/2}  {tB+4*T-3n} {cm+d11/2} {tB+4*T-2.5n} {cm+d12/2}
+ {tB+5*T-3n} {cm+d12/2} {tB+5*T-2.5n} {cm+d13/2}  {tB+6*T-3n} {cm+d13/2} {tB+6*T-2.5n} {cm+d14/2}
+ {tB+7*T-3n} {cm+d14/2} {tB+7*T-2.5n} {cm+d15/2})
vinn inns 0 pwl(0 {cm-d0/2}
+ {tA+1*T-3n} {cm-d0/2} {tA+1*T-2.5n} {cm-d1/2}  {tA+2*T-3n} {cm-d1/2} {tA+2*T-2.5n} {cm-d2/2}
+ {tA+3*T-3n} {cm-d2/2} {tA+3*T-2.5n} {cm-d3/2}  {tA+4*T-3n} {cm-d3/2} {tA+4*T-2.5n} {cm-d4/2}
+ {tA+5*T-3n} {cm-d4/2} {tA+5*T-2.5n} {cm-d5/2}  {tA+6*T-3n} {cm-d5/2} {tA+6*T-2.5n} {cm-d6/2}
+ {tA+7*T-3n} {cm-d6/2} {tA+7*T-2.5n} {cm-d7/2}  {tB-3n} {cm-d7/2} {tB-2.5n} {cm-d8/2}
+ {tB+1*T-3n} {cm-d8/2} {tB+1*T-2.5n} {cm-d9/2}  {tB+2*T-3n} {cm-d9/2} {tB+2*T-2.5n} {cm-d10/2}
+ {tB+3*T-3n} {cm-d10/2} {tB+3*T-2.5n} {cm-d11/2}  {tB+4*T-3n} {cm-d11/2} {tB+4*T-2.5n} {cm-d12/2}
+ {tB+5*T-3n} {cm-d12/2} {tB+5*T-2.5n} {cm-d13/2}  {tB+6*T-3n} {cm-d13/2} {tB+6*T-2.5n} {cm-d14/2}
+ {tB+7*T-3n} {cm-d14/2} {tB+7*T-2.5n} {cm-d15/2})
.control
set num_threads=1
save v(OUTP) v(OUTN) v(inps) v(inns) v(VDD) v(xdut.VBP)
* tA = 1.5 us, T = 12.5 ns, tB = tA + 8 T + 1 us = 2.6 us; the run ends after burst 2
* Step ceiling: 10 ps (TSTEP) from 5 ns before each burst to 16 ns after burst 1's last CLK fall
* and to the end; in the power-up wait (0 to 1.495 us) and the stop (1.61 to 2.595 us), where
* nothing switches, ngspice's own step control alone (nostepsizelimit: a ceiling of TSTOP/50).
* Each 'stop when time' is a breakpoint where the run pauses; 'resume' goes on with the ceiling
* that nostepsizelimit gives at that moment (ngspice reads it again on each resume). The pauses
* print "simulation interrupted", which is not an error. Compared with the 10 ps ceiling
* throughout (extracted, each corner once): max_error_mv, gain and mcs_vsd_min_v the same to every
* digit printed; first_after_stop_error_mv 3.0806 against 3.0807 at fast_hot. 28 s CPU a run
* against 257 s (typical, ngspice alone).
set nostepsizelimit
stop when time = 1.495u
stop when time = 1.61u
stop when time = 2.595u
tran 10p 2.705u
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume
let vout_d = v(OUTP) - v(OUTN)
let vin_d = v(inps) - v(inns)
let vsd_min = 10
echo "# function bench: input (V) and held output (V), differential, in time order" > function_samples.txt
let s = 0
while s < 16
  if s < 8
    let t50 = 1.5e-6 + s*12.5e-9 + 62.5e-12
  else
    let t50 = 2.6e-6 + (s-8)*12.5e-9 + 62.5e-12
  end
  let th = t50 + 5e-9
  meas tran vin find vin_d at=$&th
  meas tran vh find vout_d at=$&th
  echo "$&vin $&vh" >> function_samples.txt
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
  let s = s + 1
end
let mcs_vsd_min_v = vsd_min
print mcs_vsd_min_v
* VBP before the first window, against its value just before the stop ends
meas tran vbp_first find v(xdut.VBP) at=1.499e-6
meas tran vbp_late find v(xdut.VBP) at=2.599e-6
let vbp_start_err_mv = (vbp_first - vbp_late)*1e3
print vbp_start_err_mv
.endc
.end

* power: mean VDD power at 80 MS/s and at 20 MS/s with the same 6.25 ns high time
* (rows power_80msps and power_20msps)
*
* Full-scale 38.125 MHz differential input throughout. From the operating point with CLK low:
* 20 cycles at 80 MS/s (4 lead-in, 16 measured), then 10 cycles at 20 MS/s (2 lead-in, 8
* measured), then CLK low for 200 ns. Power is the mean of -V(VDD) I(vdd) over the measured
* cycles; the IREF branch is fed from VDD, so it is included. The idle current is the mean VDD
* current over the last 50 ns with CLK low, from the transient (not an operating point).
* Common conditions of the specification's limits (benches/dut.inc).
.lib cornerMOSlv.lib mos_tt
.param T=12.5n T20=50n tr=125p pw={6.25n-tr} td=2n t2={td+20*T} fin=38.125meg cm=0.15 amp=0.125
.include $ROOT/benches/dut.inc
vdd VDD 0 {vdd}
iref IREF 0 50u
vclk1 clks c1 pulse(0 {vdd} {td} {tr} {tr} {pw} {T} 20)
vclk2 c1 0 pulse(0 {vdd} {t2} {tr} {tr} {pw} {T20} 10)
vinp inps 0 sin({cm} {amp} {fin})
vinn inns 0 sin({cm} {-amp} {fin})
.control
set num_threads=1
save v(VDD) i(vdd)
* td = 2 ns: 80 MS/s cycles 4..19 span 52..252 ns; 20 MS/s cycles 2..9 span 352..752 ns
* Step ceiling: 10 ps (TSTEP) through the 80 MS/s cycles and in each 20 MS/s cycle from 0.6 ns
* before its CLK rise (50 % point at 252.0625 ns + k 50 ns) to 20 ns after it; from there to
* 0.6 ns before the next rise, and from 20 ns after the last rise to the end (the idle current's
* stretch), ngspice's own step control alone (nostepsizelimit: a ceiling of TSTOP/50), where
* the IP is powered down and its outputs are back at VDD. Each 'stop when time' is a breakpoint
* where the run pauses; 'resume' goes on with the ceiling that nostepsizelimit gives at that
* moment. The pauses print "simulation interrupted", which is not an error. A ceiling lifted
* from 9.5 ns after each rise moved p20_mw to 0.23645 (design notes C2).
let k = 0
while k < 10
  let ta = 252.0625e-9 + k*50e-9 + 20e-9
  let tb = 252.0625e-9 + (k+1)*50e-9 - 0.6e-9
  stop when time = $&ta
  if k < 9
    stop when time = $&tb
  end
  let k = k + 1
end
tran 10p 952n
let k = 0
while k < 9
  set nostepsizelimit
  resume
  unset nostepsizelimit
  resume
  let k = k + 1
end
set nostepsizelimit
resume
let pvdd = -v(VDD)*i(vdd)
meas tran p80 avg pvdd from=52n to=252n
meas tran p20 avg pvdd from=352n to=752n
meas tran iidle avg i(vdd) from=902n to=952n
let p80_mw = p80*1e3
let p20_mw = p20*1e3
let idle_ua = -iidle*1e6
print p80_mw p20_mw idle_ua
.endc
.end

* pair_power: mean VDD power of the pair at 160 MS/s (row pair_power; the architecture, section 12)
*
* Conditions of benches/pair.inc: MCLK 160 MHz from t = td, CLKA on even MCLK periods (0.30 ns
* after MCLK's rise), CLKB on odd ones (0.25 ns after), a full-scale 76.25 MHz differential sine
* (0.15 V +- 0.125 V a side, antiphase) throughout. From the operating point with every clock low:
* 4 MCLK periods of lead-in (two windows a channel), then 32 periods (200 ns, 16 windows a channel)
* measured. power_mw is the mean of -V(VDD) I(vdd) over those whole periods; the IREF branch is
* fed from VDD, so it is included.
* The step: ngspice's truncation-error control below a ceiling of tmaxc = 200 ps (the .csparam
* below), the same figure as a 10 ps ceiling to 0.02 % (docs/design-notes.md, Q1).
.lib cornerMOSlv.lib mos_tt
.include $ROOT/benches/pair.inc
.param td=1n fin=76.25meg tstop={td+36*tm} tmaxp=200p
.csparam tdc={td}
.csparam tmc={tm}
.csparam tstopc={tstop}
.csparam tmaxc={tmaxp}
vdd VDD 0 {vdd}
iref IREF 0 50u
vmclk mclks 0 pulse(0 {vdd} {td} {tr} {tr} {pwm} {tm})
vclka clkas 0 pulse(0 {vdd} {td+dla} {tr} {tr} {pww} {2*tm})
vclkb clkbs 0 pulse(0 {vdd} {td+tm+dlb} {tr} {tr} {pww} {2*tm})
vinp inps 0 sin({cm} {amp} {fin})
vinn inns 0 sin({cm} {-amp} {fin})
.control
set num_threads=1
save v(VDD) i(vdd)
tran 10p $&tstopc 0 $&tmaxc
let pvdd = -v(VDD)*i(vdd)
let t1 = tdc + 4*tmc
let t2 = tdc + 36*tmc
meas tran pavg avg pvdd from=$&t1 to=$&t2
let power_mw = pavg*1e3
print power_mw
.endc
.end

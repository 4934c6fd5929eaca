* settle: settling after a full-scale differential step, each direction in its own window
* (row settling)
*
* From the operating point with CLK low: 3 cycles at 80 MS/s with -FS in (-0.25 V differential),
* then window 1: +FS in, CLK high for 50 ns; CLK low for 6.25 ns; 2 cycles at +FS; then window 2:
* -FS in, CLK high for 50 ns. Each input step is made while the IP is powered down, 3 ns before
* the window's CLK rise. Common conditions of the specification's limits (benches/dut.inc).
* For each window: held = V(OUTP)-V(OUTN) at 5.0 ns after the CLK rising 50 % point, final = the
* same at the end of the 50 ns power-on window (the CLK falling 50 % point); settle.txt gets both,
* and scripts/measure.py prints error_mv = the worse |held - final|. settle_wave.txt gets each
* window's differential output on a 10 ps grid from its CLK rising 50 % point (power-on) to its end,
* and scripts/measure.py prints t_settle_1mv_ns: the time from power-on after which the output
* stays within 1 mV of that window's final value, the worse of the two windows.
* The deck also prints the VBP kick (largest |VBP - VBP before the window| inside it), the VBP
* drift from 5 ns to 50 ns, and the worst forward bias of MF's source (OUT) over its n-well
* (W) over the whole run, both edges, both sides.
.lib cornerMOSlv.lib mos_tt
.param T=12.5n tr=125p pw={6.25n-tr} td=2n t1={td+3*T} t2={t1+50n+6.25n} t3={t2+2*T}
+ cm=0.15 fs=0.25
.include $ROOT/benches/dut.inc
vdd VDD 0 {vdd}
iref IREF 0 50u
* CLK: 3 lead-in cycles, window 1 (50 ns high), 2 cycles, window 2 (50 ns high), in series
vclk1 clks c1 pulse(0 {vdd} {td} {tr} {tr} {pw} {T} 3)
vclk2 c1 c2 pulse(0 {vdd} {t1} {tr} {tr} {50n-tr} 100n 1)
vclk3 c2 c3 pulse(0 {vdd} {t2} {tr} {tr} {pw} {T} 2)
vclk4 c3 0 pulse(0 {vdd} {t3} {tr} {tr} {50n-tr} 100n 1)
* inputs: -FS, +FS from 3 ns before window 1, -FS from 3 ns before window 2
vinp inps 0 pwl(0 {cm-fs/2} {t1-3n} {cm-fs/2} {t1-2.5n} {cm+fs/2} {t3-3n} {cm+fs/2} {t3-2.5n} {cm-fs/2})
vinn inns 0 pwl(0 {cm+fs/2} {t1-3n} {cm+fs/2} {t1-2.5n} {cm-fs/2} {t3-3n} {cm-fs/2} {t3-2.5n} {cm+fs/2})
.control
set num_threads=1
save v(OUTP) v(OUTN) v(xdut.VBP) v(xdut.WP) v(xdut.WN)
* td = 2 ns, T = 12.5 ns: t1 = 39.5 ns, t2 = 95.75 ns, t3 = 120.75 ns; the run ends at t3 + 52 ns
tran 10p 172.75n
let vout_d = v(OUTP) - v(OUTN)
echo "# settle bench: direction (1 up, -1 down), held at 5 ns (V), final at 50 ns (V)" > settle.txt
let kick = 0
let drift = 0
foreach w 1 2
  if $w = 1
    let tw = 39.5e-9
    let dir = 1
  else
    let tw = 120.75e-9
    let dir = -1
  end
  let t5 = tw + 62.5e-12 + 5e-9
  let t50 = tw + 62.5e-12 + 50e-9
  let tb = tw - 0.5e-9
  meas tran vh find vout_d at=$&t5
  meas tran vf find vout_d at=$&t50
  echo "$&dir $&vh $&vf" >> settle.txt
  meas tran vbp0 find v(xdut.VBP) at=$&tb
  meas tran vbpmax max v(xdut.VBP) from=$&tw to=$&t50
  meas tran vbpmin min v(xdut.VBP) from=$&tw to=$&t50
  meas tran vbp5 find v(xdut.VBP) at=$&t5
  meas tran vbp50 find v(xdut.VBP) at=$&t50
  let k1 = abs(vbpmax - vbp0)
  let k2 = abs(vbp0 - vbpmin)
  if k1 > kick
    let kick = k1
  end
  if k2 > kick
    let kick = k2
  end
  let d = abs(vbp5 - vbp50)
  if d > drift
    let drift = d
  end
end
let vbp_kick_mv = kick*1e3
let vbp_drift_mv = drift*1e3
let fwdp = v(OUTP) - v(xdut.WP)
let fwdn = v(OUTN) - v(xdut.WN)
let well_fwd = vecmax(fwdp)
if vecmax(fwdn) > well_fwd
  let well_fwd = vecmax(fwdn)
end
let well_fwd_mv = well_fwd*1e3
print vbp_kick_mv vbp_drift_mv well_fwd_mv
* each window's output on the 10 ps grid of the run, time from its CLK rising 50 % point
linearize vout_d
let tstep = time[1] - time[0]
echo "# settle bench: direction (1 up, -1 down), time from power-on (ns), V(OUTP)-V(OUTN) (V)" > settle_wave.txt
* window 1 (up) from t1 = 39.5 ns, window 2 (down) from t3 = 120.75 ns, each from its CLK 50 % point
foreach w 1 2
  if $w = 1
    let ton = 39.5e-9 + 62.5e-12
    let dir = 1
  else
    let ton = 120.75e-9 + 62.5e-12
    let dir = -1
  end
  let k = ceil(ton / tstep)
  let kend = floor((ton + 50e-9) / tstep)
  while k <= kend
    let tk = (time[k] - ton) * 1e9
    let vk = vout_d[k]
    echo "$&dir $&tk $&vk" >> settle_wave.txt
    let k = k + 1
  end
end
.endc
.end

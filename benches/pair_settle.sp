* pair_settle: settling of each channel of the pair after a full-scale differential step, each
* channel and direction in its own long window (row pair_settling; the architecture, section 12)
*
* As benches/settle.sp does for the channel: one window a direction, held = V(OUTPX)-V(OUTNX)
* 5.0 ns after the window clock's rising 50 % point, final = the same at the end of a window held
* high for 50 ns (the clock's falling 50 % point). Conditions of benches/pair.inc; MCLK runs at
* 160 MHz throughout, so each long window also sees MCLK's later edges (one TRK pulse a window).
* MCLK period p starts at td + p tm; from the operating point with every clock low:
*   p 0..3    A B A B at 160 MS/s, input at -FS (-0.25 V differential), the lead-in
*             (input to +FS over 0.5 ns from 5.5 ns after period 3's MCLK rise, after B's read)
*   p 4..11   A's long window, +FS: A up (B low)
*   p 12..19  B's long window, +FS: B up (B's own last sample was at -FS; A low)
*   p 20      both low; input to -FS over 0.5 ns from 1.0 ns into it, after B's final read
*   p 21..28  A's long window, -FS: A down
*   p 29..36  B's long window, -FS: B down
* The long windows keep their clock's delay from the MCLK rise (A 0.30 ns, B 0.25 ns); which
* parity of period a long window starts on does not enter phasegen_ti, which sees only CLK and MCLK.
* pair_settle.txt gets "channel direction held final" for the four windows; scripts/pair.py
* settle prints error_mv (the largest |held - final|) and each. The deck prints vbp_kick_mv: the
* largest |VBP - VBP 0.5 ns before the window's clock rises| inside any of the four windows.
* The step: ngspice's truncation-error control below a ceiling of tmaxc = 50 ps (the .csparam
* below), the same figures as a 10 ps ceiling (docs/design-notes.md, Q1).
.lib cornerMOSlv.lib mos_tt
.include $ROOT/benches/pair.inc
.param td=1n pwl50={8*tm-tr} ts1={td+3*tm+5.5n} ts2={td+20*tm+1.0n} tstop=233n tmaxp=50p
.csparam tdc={td}
.csparam tmc={tm}
.csparam trc={tr}
.csparam dlac={dla}
.csparam dlbc={dlb}
.csparam treadc={tread}
.csparam tstopc={tstop}
.csparam tmaxc={tmaxp}
vdd VDD 0 {vdd}
iref IREF 0 50u
vmclk mclks 0 pulse(0 {vdd} {td} {tr} {tr} {pwm} {tm})
* CLKA: the two lead-in windows, then the long windows from periods 4 and 21, in series
vclka1 clkas ca1 pulse(0 {vdd} {td+dla} {tr} {tr} {pww} {2*tm} 2)
vclka2 ca1 ca2 pulse(0 {vdd} {td+4*tm+dla} {tr} {tr} {pwl50} 1u 1)
vclka3 ca2 0 pulse(0 {vdd} {td+21*tm+dla} {tr} {tr} {pwl50} 1u 1)
* CLKB: the two lead-in windows, then the long windows from periods 12 and 29
vclkb1 clkbs cb1 pulse(0 {vdd} {td+tm+dlb} {tr} {tr} {pww} {2*tm} 2)
vclkb2 cb1 cb2 pulse(0 {vdd} {td+12*tm+dlb} {tr} {tr} {pwl50} 1u 1)
vclkb3 cb2 0 pulse(0 {vdd} {td+29*tm+dlb} {tr} {tr} {pwl50} 1u 1)
vinp inps 0 pwl(0 {cm-amp} {ts1} {cm-amp} {ts1+0.5n} {cm+amp} {ts2} {cm+amp} {ts2+0.5n} {cm-amp})
vinn inns 0 pwl(0 {cm+amp} {ts1} {cm+amp} {ts1+0.5n} {cm-amp} {ts2} {cm-amp} {ts2+0.5n} {cm+amp})
.control
set num_threads=1
save v(OUTPA) v(OUTNA) v(OUTPB) v(OUTNB) v(xdut.vbp)
tran 10p $&tstopc 0 $&tmaxc
let vda = v(OUTPA) - v(OUTNA)
let vdb = v(OUTPB) - v(OUTNB)
echo "# pair_settle bench: channel (0 A, 1 B), direction (1 up, -1 down), held at 5 ns (V), final at 50 ns (V)" > pair_settle.txt
let kick = 0
foreach win 1 2 3 4
  if $win = 1
    let p = 4
    let ch = 0
    let dir = 1
  end
  if $win = 2
    let p = 12
    let ch = 1
    let dir = 1
  end
  if $win = 3
    let p = 21
    let ch = 0
    let dir = -1
  end
  if $win = 4
    let p = 29
    let ch = 1
    let dir = -1
  end
  if ch eq 0
    let tw = tdc + p*tmc + dlac
  else
    let tw = tdc + p*tmc + dlbc
  end
  let t5 = tw + trc/2 + treadc
  let t50 = tw + trc/2 + 8*tmc
  let tb = tw - 0.5e-9
  if ch eq 0
    meas tran vh find vda at=$&t5
    meas tran vf find vda at=$&t50
  else
    meas tran vh find vdb at=$&t5
    meas tran vf find vdb at=$&t50
  end
  echo "$&ch $&dir $&vh $&vf" >> pair_settle.txt
  meas tran vbp0 find v(xdut.vbp) at=$&tb
  meas tran vbpmax max v(xdut.vbp) from=$&tw to=$&t50
  meas tran vbpmin min v(xdut.vbp) from=$&tw to=$&t50
  let k1 = abs(vbpmax - vbp0)
  let k2 = abs(vbp0 - vbpmin)
  if k1 > kick
    let kick = k1
  end
  if k2 > kick
    let kick = k2
  end
end
let vbp_kick_mv = kick*1e3
print vbp_kick_mv
.endc
.end

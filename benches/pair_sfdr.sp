* pair_sfdr: SFDR of the time-interleaved pair after calibration, and its skew (rows pair_sfdr,
* pair_sfdr_mismatch, pair_skew; the architecture, section 12; design review DR21, DR24)
*
* One transient carries both parts, so that the calibration and the record see the same netlist
* and mismatch draw. Conditions of benches/pair.inc: MCLK 160 MHz from t = td, CLKA high on even
* MCLK periods (0.30 ns after MCLK's rise), CLKB on odd ones (0.25 ns after), 50 ohm, 100 ps edges.
* Window w is MCLK period w: A's when w is even, B's when odd. From the operating point with every
* clock low:
*   windows 0, 1    lead-in (A, B), input at +0.2165 V differential around 0.15 V
*   windows 2, 3    calibration at +0.2165 V (DR24: sqrt(3)/2 of the 0.25 V peak)
*   windows 4, 5    lead-in at -0.2165 V
*   windows 6, 7    calibration at -0.2165 V
*   windows 8, 9    lead-in of the sine
*   windows 10..137 the record: 128 samples at 160 MS/s (64 a channel, A B A B ...) of a 76.25 MHz
*                   full-scale sine (61 cycles in 128 samples; 0.15 V +- 0.125 V a side, antiphase)
* A lead-in window before each part, one a channel, since a channel's held value remembers its
* previous sample: with a throw-away stand-in of phasegen_ti, the first window after a 0.46 V move
* of the channel's input read 0.86 mV off, and a calibration window right after the other level
* moved the calibrated offsets by about 0.45 mV (docs/design-notes.md, Q2).
* The input moves only between a held read and the next channel's track: over 0.5 ns from 5.5 ns
* after the MCLK rise of windows 3 and 7 (B's read is at 5.31 ns, A's next track starts after CLKA
* rises at 6.55 ns); the sine starts at the second of these, from zero phase.
* Each window's held V(OUTPX)-V(OUTNX), 5.0 ns after its window clock's rising 50 % point, goes
* to pair_held.txt as "window part held" (part 1 and -1 the calibration levels, 0 the record);
* scripts/pair.py sfdr takes each channel's offset and gain from its calibration windows, corrects
* its record samples and prints sfdr_db, sfdr_raw_db, skew_ps, the offsets, gains, each channel's
* HD3, image_dbc and fs2_dbc.
* The step: ngspice's truncation-error control below a ceiling of tmaxc = 50 ps (the .csparam
* below), held against a run at a 10 ps ceiling (docs/design-notes.md, Q1).
.lib cornerMOSlv.lib mos_tt
.include $ROOT/benches/pair.inc
.param td=1n fin=76.25meg ts1={td+3*tm+5.5n} ts2={td+7*tm+5.5n} tstop=863n tmaxp=50p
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
vclka clkas 0 pulse(0 {vdd} {td+dla} {tr} {tr} {pww} {2*tm})
vclkb clkbs 0 pulse(0 {vdd} {td+tm+dlb} {tr} {tr} {pww} {2*tm})
* inputs: the calibration levels (a PWL to the common mode at ts2) in series with the sine from ts2
vinp1 inps inp2 pwl(0 {cm+cal/2} {ts1} {cm+cal/2} {ts1+0.5n} {cm-cal/2} {ts2} {cm-cal/2} {ts2+0.5n} {cm})
vinp2 inp2 0 sin(0 {amp} {fin} {ts2})
vinn1 inns inn2 pwl(0 {cm-cal/2} {ts1} {cm-cal/2} {ts1+0.5n} {cm+cal/2} {ts2} {cm+cal/2} {ts2+0.5n} {cm})
vinn2 inn2 0 sin(0 {-amp} {fin} {ts2})
.control
set num_threads=1
save v(OUTPA) v(OUTNA) v(OUTPB) v(OUTNB)
tran 10p $&tstopc 0 $&tmaxc
let vda = v(OUTPA) - v(OUTNA)
let vdb = v(OUTPB) - v(OUTNB)
echo "# pair_sfdr bench: window (A even, B odd), part (1: calibration at +0.2165 V, -1: at -0.2165 V, 0: the record), held (V)" > pair_held.txt
* windows 4, 5 and 8, 9 are lead-in: not read
let w = 2
while w < 138
  let part = 0
  if w lt 4
    let part = 1
  end
  if w ge 6 and w lt 8
    let part = -1
  end
  if (w lt 4) or (w ge 6 and w lt 8) or (w ge 10)
    if w - 2*floor(w/2) eq 0
      let th = tdc + w*tmc + dlac + trc/2 + treadc
      meas tran vh find vda at=$&th
    else
      let th = tdc + w*tmc + dlbc + trc/2 + treadc
      meas tran vh find vdb at=$&th
    end
    echo "$&w $&part $&vh" >> pair_held.txt
  end
  let w = w + 1
end
.endc
.end

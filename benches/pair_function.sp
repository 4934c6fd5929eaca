* pair_function: the whole pair from a cold power-up, through stops and restarts (rows
* pair_function_typical, pair_function, pair_trk_pulses, pair_stopped_current; the architecture,
* section 12; design review DR25)
*
* VDD and the IREF sink ramp from zero over 200 ns with every clock low; MCLK starts at tA = 1.5 us,
* after VBP has settled (as benches/function.sp). CLKA and CLKB at the early end: each rises
* 0.1 ns after its MCLK rise; otherwise the conditions of benches/pair.inc. MCLK period p starts at
* tA + p tm; window w (0..31) alternates A, B in three bursts:
*   burst 1  p 0..11     6 windows a channel
*   stop 1   p 12..171   1 us, CLKA and CLKB low, MCLK running
*   burst 2  p 172..181  5 windows a channel; MCLK stops low after p 181
*   stop 2   p 182..341  1 us, CLKA, CLKB and MCLK low
*   burst 3  p 342..351  5 windows a channel; MCLK restarts with p 342's rise, 0.1 ns before CLKA's
* Each channel sees 16 differential levels over the full scale (-0.25 V to +0.25 V in steps of
* 1/30 V) in scrambled order (A's as benches/function.sp, B's the reverse), each set while that
* channel is powered down. Each window's input (at the source, V(inps)-V(inns)) and held output
* (5.0 ns after its clock's rising 50 % point) go to pair_function.txt as
* "burst channel input held pulses", pulses being the rising edges of the channel's TRK (through
* VDD/2 of the corner) over its own MCLK period and the next (TRK_A, TRK_B: the nets between
* each phasegen_ti and its switches). pair_stops.txt gets "kind pulses_a pulses_b current_ua"
* for the stretches while stopped: kind 0 from t = 0 to each channel's first window, 1 and 2 the
* stops (each channel's from the end of its last window's count to its next window); the
* current is the mean VDD current over the stretch's last 200 ns (32 whole MCLK periods, ending
* one period before the next burst), from the transient. scripts/pair.py function prints
* max_error_mv (the channel's function row, scripts/measure.py's function_errors, the larger of
* the two channels), trk_pulses_bad and stopped_current_ua (stops 1 and 2, the larger).
* The step: ngspice's truncation-error control below a ceiling of tmaxc = 200 ps (the .csparam
* below): the stops and the power-up are most of the run (docs/design-notes.md, Q1).
.lib cornerMOSlv.lib mos_tt
.include $ROOT/benches/pair.inc
.param tA=1.5u dlf=0.1n fs=0.25 st={1/30} tstop={tA+353*tm} tmaxp=200p
.csparam tac={tA}
.csparam tmc={tm}
.csparam trc={tr}
.csparam dlfc={dlf}
.csparam treadc={tread}
.csparam tstopc={tstop}
.csparam tmaxc={tmaxp}
.csparam vddc={vdd}
vdd VDD 0 pwl(0 0 200n {vdd})
iref IREF 0 pwl(0 0 200n 50u)
* MCLK: periods 0..181, then 342 to the end, in series
vmclk1 mclks mc1 pulse(0 {vdd} {tA} {tr} {tr} {pwm} {tm} 182)
vmclk2 mc1 0 pulse(0 {vdd} {tA+342*tm} {tr} {tr} {pwm} {tm} 11)
* CLKA on periods 0, 2 .. 10; 172 .. 180; 342 .. 350; CLKB one period later each
vclka1 clkas ca1 pulse(0 {vdd} {tA+dlf} {tr} {tr} {pww} {2*tm} 6)
vclka2 ca1 ca2 pulse(0 {vdd} {tA+172*tm+dlf} {tr} {tr} {pww} {2*tm} 5)
vclka3 ca2 0 pulse(0 {vdd} {tA+342*tm+dlf} {tr} {tr} {pww} {2*tm} 5)
vclkb1 clkbs cb1 pulse(0 {vdd} {tA+tm+dlf} {tr} {tr} {pww} {2*tm} 6)
vclkb2 cb1 cb2 pulse(0 {vdd} {tA+173*tm+dlf} {tr} {tr} {pww} {2*tm} 5)
vclkb3 cb2 0 pulse(0 {vdd} {tA+343*tm+dlf} {tr} {tr} {pww} {2*tm} 5)
* level j of 0..15 is -fs + j*st; A's order 7 0 12 3 15 9 1 10 5 14 2 11 6 13 4 8, B's the reverse
.param la0={-fs+7*st} la1={-fs+0*st} la2={-fs+12*st} la3={-fs+3*st} la4={-fs+15*st} la5={-fs+9*st} la6={-fs+1*st} la7={-fs+10*st}
+ la8={-fs+5*st} la9={-fs+14*st} la10={-fs+2*st} la11={-fs+11*st} la12={-fs+6*st} la13={-fs+13*st} la14={-fs+4*st} la15={-fs+8*st}
+ lb0={-fs+8*st} lb1={-fs+4*st} lb2={-fs+13*st} lb3={-fs+6*st} lb4={-fs+11*st} lb5={-fs+2*st} lb6={-fs+14*st} lb7={-fs+5*st}
+ lb8={-fs+10*st} lb9={-fs+1*st} lb10={-fs+9*st} lb11={-fs+15*st} lb12={-fs+3*st} lb13={-fs+12*st} lb14={-fs+0*st} lb15={-fs+7*st}
* inputs: window w's level set over 0.5 ns from 5.3 ns after the previous window's MCLK rise (after
* that window's read at 5.16 ns), or from 3 ns before a burst's first window
vinp inps 0 pwl(0 {cm+la0/2}
+ {tA+0*tm+5.3n} {cm+la0/2} {tA+0*tm+5.8n} {cm+lb0/2}
+ {tA+1*tm+5.3n} {cm+lb0/2} {tA+1*tm+5.8n} {cm+la1/2}
+ {tA+2*tm+5.3n} {cm+la1/2} {tA+2*tm+5.8n} {cm+lb1/2}
+ {tA+3*tm+5.3n} {cm+lb1/2} {tA+3*tm+5.8n} {cm+la2/2}
+ {tA+4*tm+5.3n} {cm+la2/2} {tA+4*tm+5.8n} {cm+lb2/2}
+ {tA+5*tm+5.3n} {cm+lb2/2} {tA+5*tm+5.8n} {cm+la3/2}
+ {tA+6*tm+5.3n} {cm+la3/2} {tA+6*tm+5.8n} {cm+lb3/2}
+ {tA+7*tm+5.3n} {cm+lb3/2} {tA+7*tm+5.8n} {cm+la4/2}
+ {tA+8*tm+5.3n} {cm+la4/2} {tA+8*tm+5.8n} {cm+lb4/2}
+ {tA+9*tm+5.3n} {cm+lb4/2} {tA+9*tm+5.8n} {cm+la5/2}
+ {tA+10*tm+5.3n} {cm+la5/2} {tA+10*tm+5.8n} {cm+lb5/2}
+ {tA+172*tm-3n} {cm+lb5/2} {tA+172*tm-2.5n} {cm+la6/2}
+ {tA+172*tm+5.3n} {cm+la6/2} {tA+172*tm+5.8n} {cm+lb6/2}
+ {tA+173*tm+5.3n} {cm+lb6/2} {tA+173*tm+5.8n} {cm+la7/2}
+ {tA+174*tm+5.3n} {cm+la7/2} {tA+174*tm+5.8n} {cm+lb7/2}
+ {tA+175*tm+5.3n} {cm+lb7/2} {tA+175*tm+5.8n} {cm+la8/2}
+ {tA+176*tm+5.3n} {cm+la8/2} {tA+176*tm+5.8n} {cm+lb8/2}
+ {tA+177*tm+5.3n} {cm+lb8/2} {tA+177*tm+5.8n} {cm+la9/2}
+ {tA+178*tm+5.3n} {cm+la9/2} {tA+178*tm+5.8n} {cm+lb9/2}
+ {tA+179*tm+5.3n} {cm+lb9/2} {tA+179*tm+5.8n} {cm+la10/2}
+ {tA+180*tm+5.3n} {cm+la10/2} {tA+180*tm+5.8n} {cm+lb10/2}
+ {tA+342*tm-3n} {cm+lb10/2} {tA+342*tm-2.5n} {cm+la11/2}
+ {tA+342*tm+5.3n} {cm+la11/2} {tA+342*tm+5.8n} {cm+lb11/2}
+ {tA+343*tm+5.3n} {cm+lb11/2} {tA+343*tm+5.8n} {cm+la12/2}
+ {tA+344*tm+5.3n} {cm+la12/2} {tA+344*tm+5.8n} {cm+lb12/2}
+ {tA+345*tm+5.3n} {cm+lb12/2} {tA+345*tm+5.8n} {cm+la13/2}
+ {tA+346*tm+5.3n} {cm+la13/2} {tA+346*tm+5.8n} {cm+lb13/2}
+ {tA+347*tm+5.3n} {cm+lb13/2} {tA+347*tm+5.8n} {cm+la14/2}
+ {tA+348*tm+5.3n} {cm+la14/2} {tA+348*tm+5.8n} {cm+lb14/2}
+ {tA+349*tm+5.3n} {cm+lb14/2} {tA+349*tm+5.8n} {cm+la15/2}
+ {tA+350*tm+5.3n} {cm+la15/2} {tA+350*tm+5.8n} {cm+lb15/2})
vinn inns 0 pwl(0 {cm-la0/2}
+ {tA+0*tm+5.3n} {cm-la0/2} {tA+0*tm+5.8n} {cm-lb0/2}
+ {tA+1*tm+5.3n} {cm-lb0/2} {tA+1*tm+5.8n} {cm-la1/2}
+ {tA+2*tm+5.3n} {cm-la1/2} {tA+2*tm+5.8n} {cm-lb1/2}
+ {tA+3*tm+5.3n} {cm-lb1/2} {tA+3*tm+5.8n} {cm-la2/2}
+ {tA+4*tm+5.3n} {cm-la2/2} {tA+4*tm+5.8n} {cm-lb2/2}
+ {tA+5*tm+5.3n} {cm-lb2/2} {tA+5*tm+5.8n} {cm-la3/2}
+ {tA+6*tm+5.3n} {cm-la3/2} {tA+6*tm+5.8n} {cm-lb3/2}
+ {tA+7*tm+5.3n} {cm-lb3/2} {tA+7*tm+5.8n} {cm-la4/2}
+ {tA+8*tm+5.3n} {cm-la4/2} {tA+8*tm+5.8n} {cm-lb4/2}
+ {tA+9*tm+5.3n} {cm-lb4/2} {tA+9*tm+5.8n} {cm-la5/2}
+ {tA+10*tm+5.3n} {cm-la5/2} {tA+10*tm+5.8n} {cm-lb5/2}
+ {tA+172*tm-3n} {cm-lb5/2} {tA+172*tm-2.5n} {cm-la6/2}
+ {tA+172*tm+5.3n} {cm-la6/2} {tA+172*tm+5.8n} {cm-lb6/2}
+ {tA+173*tm+5.3n} {cm-lb6/2} {tA+173*tm+5.8n} {cm-la7/2}
+ {tA+174*tm+5.3n} {cm-la7/2} {tA+174*tm+5.8n} {cm-lb7/2}
+ {tA+175*tm+5.3n} {cm-lb7/2} {tA+175*tm+5.8n} {cm-la8/2}
+ {tA+176*tm+5.3n} {cm-la8/2} {tA+176*tm+5.8n} {cm-lb8/2}
+ {tA+177*tm+5.3n} {cm-lb8/2} {tA+177*tm+5.8n} {cm-la9/2}
+ {tA+178*tm+5.3n} {cm-la9/2} {tA+178*tm+5.8n} {cm-lb9/2}
+ {tA+179*tm+5.3n} {cm-lb9/2} {tA+179*tm+5.8n} {cm-la10/2}
+ {tA+180*tm+5.3n} {cm-la10/2} {tA+180*tm+5.8n} {cm-lb10/2}
+ {tA+342*tm-3n} {cm-lb10/2} {tA+342*tm-2.5n} {cm-la11/2}
+ {tA+342*tm+5.3n} {cm-la11/2} {tA+342*tm+5.8n} {cm-lb11/2}
+ {tA+343*tm+5.3n} {cm-lb11/2} {tA+343*tm+5.8n} {cm-la12/2}
+ {tA+344*tm+5.3n} {cm-la12/2} {tA+344*tm+5.8n} {cm-lb12/2}
+ {tA+345*tm+5.3n} {cm-lb12/2} {tA+345*tm+5.8n} {cm-la13/2}
+ {tA+346*tm+5.3n} {cm-la13/2} {tA+346*tm+5.8n} {cm-lb13/2}
+ {tA+347*tm+5.3n} {cm-lb13/2} {tA+347*tm+5.8n} {cm-la14/2}
+ {tA+348*tm+5.3n} {cm-la14/2} {tA+348*tm+5.8n} {cm-lb14/2}
+ {tA+349*tm+5.3n} {cm-lb14/2} {tA+349*tm+5.8n} {cm-la15/2}
+ {tA+350*tm+5.3n} {cm-la15/2} {tA+350*tm+5.8n} {cm-lb15/2})
.control
set num_threads=1
save v(OUTPA) v(OUTNA) v(OUTPB) v(OUTNB) v(inps) v(inns) v(xdut.trk_a) v(xdut.trk_b) i(vdd)
tran 10p $&tstopc 0 $&tmaxc
let vda = v(OUTPA) - v(OUTNA)
let vdb = v(OUTPB) - v(OUTNB)
let vin_d = v(inps) - v(inns)
* rising edges of each TRK through VDD/2: redge_X[i] = 1 where TRK_X crosses between time[i]
* and time[i+1]; tedge = time[i+1]
let nt = length(time)
let hi_a = v(xdut.trk_a) gt vddc/2
let hi_b = v(xdut.trk_b) gt vddc/2
let redge_a = (hi_a[1,nt-1] - hi_a[0,nt-2]) gt 0
let redge_b = (hi_b[1,nt-1] - hi_b[0,nt-2]) gt 0
let tedge = time[1,nt-1]
let nedge = length(tedge)
echo "# pair_function bench: burst, channel (0 A, 1 B), input (V), held (V), rising TRK edges in the window" > pair_function.txt
let w = 0
while w < 32
  let burst = 1
  let pw0 = w
  if w ge 12
    let burst = 2
    let pw0 = 160 + w
  end
  if w ge 22
    let burst = 3
    let pw0 = 320 + w
  end
  let ch = w - 2*floor(w/2)
  let th = tac + pw0*tmc + dlfc + trc/2 + treadc
  let t1 = tac + pw0*tmc
  let t2 = t1 + 2*tmc
  let inwin = (tedge ge t1) and (tedge lt t2)
  meas tran vin find vin_d at=$&th
  if ch eq 0
    meas tran vh find vda at=$&th
    let npulse = floor(mean(redge_a*inwin)*nedge + 0.5)
  else
    meas tran vh find vdb at=$&th
    let npulse = floor(mean(redge_b*inwin)*nedge + 0.5)
  end
  echo "$&burst $&ch $&vin $&vh $&npulse" >> pair_function.txt
  let w = w + 1
end
echo "# pair_function bench: stretches while stopped: kind (0 power-up, 1 stop with MCLK running, 2 with MCLK stopped), rising edges of TRK_A, of TRK_B, mean VDD current over the last 200 ns (uA)" > pair_stops.txt
foreach kind 0 1 2
  if $kind = 0
    let sa = 0
    let sb = 0
    let se = tac
  end
  if $kind = 1
    let sa = tac + 12*tmc
    let sb = tac + 13*tmc
    let se = tac + 172*tmc
  end
  if $kind = 2
    let sa = tac + 182*tmc
    let sb = tac + 183*tmc
    let se = tac + 342*tmc
  end
  let inwin = (tedge ge sa) and (tedge lt se)
  let npa = floor(mean(redge_a*inwin)*nedge + 0.5)
  let inwin = (tedge ge sb) and (tedge lt se + tmc)
  let npb = floor(mean(redge_b*inwin)*nedge + 0.5)
  let i1 = se - 33*tmc
  let i2 = se - tmc
  meas tran iavg avg i(vdd) from=$&i1 to=$&i2
  let cur = -iavg*1e6
  echo "$kind $&npa $&npb $&cur" >> pair_stops.txt
end
.endc
.end

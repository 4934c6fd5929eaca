blk_phasegen_ti: block bench of the pair's phase generators: the two channels' sampling instants
* Measures two phasegen_ti (A and B: the pair's two channels; xschem/phasegen_ti.sch, or its
* extracted layout where the configuration names one), each driving a drawn bootswitch pair loaded
* as in the pair, from one MCLK; figures printed as "name = number". Row phasegen_ti_skew of
* signoff/phasegen_ti.toml reads g_skew_ps.
* Clocks (0 to VDD, each through 50 ohm with 100 ps 10-90 % edges: 125 ps linear ramps):
*   MCLK   one source for both instances, 160 MHz (T = 6.25 ns), 45 % duty (high 2.8125 ns between
*          its 50 % points: the shortest track, design review DR22); its 50 % rises at
*          tm(k) = 4 + 6.25 k ns, k = 0 to 9 (low before 4 ns); the pair's MCLK wiring (the
*          centre-line trunk and its two mirror-image branches) as 40 fF of the kit's cparasitic
*          on the node after the 50 ohm
*   CLKA   high from tm(k) + 0.30 ns to tm(k+1) + 0.30 ns for k = 1, 3, 5 (windows A0, A1, A2)
*   CLKB   high from tm(k) + 0.25 ns to tm(k+1) + 0.25 ns for k = 2, 4, 6 (windows B0, B1, B2)
*          (the late end of the window clocks, 50 ps apart: the architecture, section 12)
*   Before the first window (from 0) and after the last (48.0 to 60.25 ns) both window clocks are
*   low with MCLK running: the stopped pair.
* Power-up: the two phase generators' supplies ramp from 0 to vdd in 2 ns with CLKA, CLKB and
*   MCLK low (their one-pulse state must come up reset). The switches and the th_core fixtures are
*   powered from the start, as after a long stop: the operating point has each switch's boost
*   capacitor charged, its bottom plate BOT, G and X at VSS (.ic). (Ramping them too left the
*   bottom plates discharging through MCB for tens of ns, which moved the first windows' G level.)
*   A0 and B0 are warm-up windows (their TRK pulses and phases are checked, their G falls are not in
*   the skew): from A1 on, every window follows one of its own channel 12.5 ns earlier.
* Loads, as in the pair: each phasegen_ti drives its own channel's two bootswitches (the + and -
*   sides: the project's own extraction of the drawn switch, build/extracted_own/bootswitch.spice),
*   with the kit's n-well diode on each switch's TOP at the drawn well's size; each switch's VG
*   carries th_core's input side as kit devices (benches/blocks/core_side.inc: Cs with SPD2 on
*   GON, the follower and replica, SPD1 and MWP on PON, MCS and MRCS from VBP, 1 pF on OUT, the
*   well's diode), so PON and GON carry th_core's gates (SPD1+-, MWP+- and SPD2+-) as in the
*   IP. The wiring from phasegen_ti to th_core and the switches: the kit's cparasitic at the
*   hand-written top's estimates (PON 15 fF, GON 15 fF, TRK and TRKB 20 fF; VG 5 fF). VBP from a
*   kit PMOS diode (16/0.4 um, ng 4) fed by the 50 uA reference (1 Mohm beside it): MCS's bias at
*   the ratio 4.5.
*   One shared differential input through 50 ohm per side, held at full scale: IN+ 0.275 V, IN-
*   0.025 V (both channels sample the same levels, so a level-dependent G edge is common to them).
*   Supplies: each phasegen_ti its own (VDDA, VDDB), the switches VDD, the th_core fixtures VDDF.
* Figures (times at 50 % of VDD unless said; each window's events after its own clock edges):
*   g_skew_ps        the row's figure: |(t_s(later) - t_s(earlier)) - 6.25 ns| over the pairs of
*                    consecutive sampling instants A1-B1, B1-A2 and A2-B2, the worst; a channel's
*                    sampling instant t_s is the mean of its two switches' G falls through 0.6 V
*                    (the switch opens as G falls: MPD1 and MPD2, gated by TRKB, pull it down;
*                    design review DR23)
*   g_skew_ab_ps     the mean of (t_s(B) - t_s(A)) - 6.25 ns over A1-B1 and A2-B2 (B late: positive)
*   gpm_ps           the largest |G+ fall - G- fall| within a channel, over all six windows (the
*                    switches of one channel at the two input levels)
*   t_d_ns           MCLK's fall (50 %, on the MCLK node) to the sampling instant, the mean over the
*                    six windows
*   d_on_ns          CLK's rise (at the cell pin) to PON's rise, the largest over all windows
*   pon_lead_ns      PON's rise to the sampling instant, the least over all windows (>= 1.6 ns at
*                    the slowest corner and crossing: design review DR22)
*   t_gon_fall_ns    CLK's fall (at the pin) to GON's fall, the least (>= 0.4 ns: DR15)
*   gon_after_pon_ps, gon_before_pon_ps  GON's rise after PON's, PON's fall after GON's, the least
*   thr_gap_rise_ps  GON above 0.3 VDD minus PON above 0.7 VDD; thr_gap_fall_ps: PON below 0.7 VDD
*                    minus GON below 0.3 VDD; the least over all windows (positive: SPD1, a PMOS
*                    with gate PON, and SPD2, an NMOS with gate GON, never conduct together)
*   trk_pulses_bad   windows (CLK high, from the clock sources' times) without exactly one TRK rise
*                    through VDD/2, plus TRK rises while CLK is low (the power-up, the stops with
*                    MCLK running, the GON tails), both channels; counted and printed before the
*                    timing measures, which a window without its pulse leaves without events
*   trk_low_max_v    TRK's largest value before each channel's first window and from 1 ns after
*                    each window's MCLK fall to that channel's next window (or the end): a glitch
*                    under VDD/2, which trk_pulses_bad does not count
*   trk_in_gon       1 if in every window TRK rises after GON rises and falls before GON falls
*   trk_after_gon_ps TRK's rise after GON's rise, the least
*   trkb_skew_ps     TRKB's rise minus TRK's fall at the sampling edge, the least (positive: TRK
*                    turns MG off through MPU before TRKB pulls G down, as the switch expects)
*   trkb_lag_ps      TRKB's fall minus TRK's rise at the track's start, the least
*   trk_width_ns     TRK's high time, the least
*   idle_ua          one phasegen_ti's mean supply current with its CLK low and MCLK running, over
*                    one MCLK period after the last window (54 to 60.25 ns), the larger of the two
*                    instances
*   top_dip_mv       how far a + switch's TOP (the boost capacitor's top plate) falls below VDD in
*                    the 0.5 ns after MCLK's fall, the larger of windows A2 and B2 (negative: it
*                    stays above; the switch expects MG off before TRKB pulls G down, TOP dipping
*                    less than 0.1 V)
*   trk_tr_ps, trk_tf_ps, trkb_tr_ps, trkb_tf_ps  10-90 % edges of TRK and TRKB in window A2
* Probes nets only: the ports, and each switch's G, BOT and X (labelled in bootswitch's layout).
.lib cornerMOSlv.lib mos_tt

.param tper=6.25n
vdd  VDD  0 {vdd}
vddf VDDF 0 {vdd}
vdda VDDA 0 pwl 0 0 2n {vdd}
vddb VDDB 0 pwl 0 0 2n {vdd}
vss  VSS  0 0

* ---- MCLK: one source, 50 ohm, 45 % duty; the pair's MCLK wiring ----
vmclk MCLKS 0 pulse(0 {vdd} 3.9375n 125p 125p 2.6875n {tper})
rmclk MCLKS MCLK 50
xwmclk MCLK VSS cparasitic c=40f
* ---- the window clocks, each through 50 ohm ----
vclka CLKAS 0 pwl(0 0 10.4875n 0 10.6125n {vdd} 16.7375n {vdd} 16.8625n 0 22.9875n 0
+ 23.1125n {vdd} 29.2375n {vdd} 29.3625n 0 35.4875n 0 35.6125n {vdd} 41.7375n {vdd} 41.8625n 0)
rclka CLKAS CLKA 50
vclkb CLKBS 0 pwl(0 0 16.6875n 0 16.8125n {vdd} 22.9375n {vdd} 23.0625n 0 29.1875n 0
+ 29.3125n {vdd} 35.4375n {vdd} 35.5625n 0 41.6875n 0 41.8125n {vdd} 47.9375n {vdd} 48.0625n 0)
rclkb CLKBS CLKB 50

* ---- the two phase generators ----
xpga VDDA VSS CLKA MCLK PONA GONA TRKA TRKBA phasegen_ti
xpgb VDDB VSS CLKB MCLK PONB GONB TRKB TRKBB phasegen_ti
xwpona PONA VSS cparasitic c=15f
xwgona GONA VSS cparasitic c=15f
xwtrka TRKA VSS cparasitic c=20f
xwtrkba TRKBA VSS cparasitic c=20f
xwponb PONB VSS cparasitic c=15f
xwgonb GONB VSS cparasitic c=15f
xwtrkb TRKB VSS cparasitic c=20f
xwtrkbb TRKBB VSS cparasitic c=20f

* ---- the shared differential input, 50 ohm per side ----
vinp INPS 0 0.275
vinn INNS 0 0.025
rinp INPS INP 50
rinn INNS INN 50

* ---- each channel's drawn switches, + and - ----
.include $ROOT/build/extracted_own/bootswitch.spice
xswap VDD VSS TRKA TRKBA INP VGPA TOPPA bootswitch
xswan VDD VSS TRKA TRKBA INN VGNA TOPNA bootswitch
xswbp VDD VSS TRKB TRKBB INP VGPB TOPPB bootswitch
xswbn VDD VSS TRKB TRKBB INN VGNB TOPNB bootswitch
* (core_side.inc includes the drawn wells' diode sizes, build/extracted_own/wells.spice)
.include $ROOT/benches/blocks/core_side.inc
xdtpa TOPPA VSS ddnwpsub w={well_top_w} l={well_top_l}
xdtna TOPNA VSS ddnwpsub w={well_top_w} l={well_top_l}
xdtpb TOPPB VSS ddnwpsub w={well_top_w} l={well_top_l}
xdtnb TOPNB VSS ddnwpsub w={well_top_w} l={well_top_l}

* ---- th_core's input side on each VG ----
xcpa VDDF VSS VBP PONA GONA VGPA OUTPA WPA core_side
xcna VDDF VSS VBP PONA GONA VGNA OUTNA WNA core_side
xcpb VDDF VSS VBP PONB GONB VGPB OUTPB WPB core_side
xcnb VDDF VSS VBP PONB GONB VGNB OUTNB WNB core_side
xwvgpa VGPA VSS cparasitic c=5f
xwvgna VGNA VSS cparasitic c=5f
xwvgpb VGPB VSS cparasitic c=5f
xwvgnb VGNB VSS cparasitic c=5f
* MCS's bias: a kit PMOS diode fed by the reference
xmd VBP VBP VDDF VDDF sg13_lv_pmos w=16u l=0.4u ng=4 m=1
iref VBP 0 50u
rref VBP 0 1meg
* the switches as after a long stop: boost capacitor charged, its bottom plate and G at VSS
.ic v(xswap.bot)=0 v(xswan.bot)=0 v(xswbp.bot)=0 v(xswbn.bot)=0
.ic v(xswap.g)=0 v(xswan.g)=0 v(xswbp.g)=0 v(xswbn.g)=0
.ic v(xswap.x)=0 v(xswan.x)=0 v(xswbp.x)=0 v(xswbn.x)=0

.control
set num_threads=1
let tper = 6.25n
save v(mclk) v(clka) v(clkb) v(pona) v(gona) v(trka) v(trkba) v(ponb) v(gonb) v(trkb) v(trkbb)
+ v(xswap.g) v(xswan.g) v(xswbp.g) v(xswbn.g) v(toppa) v(toppb) v(vdd) i(vdda) i(vddb)
tran 5p 60.25n 0 10p

meas tran vsup find v(vdd) at=3n
let vh = 0.5*vsup
let v1 = 0.1*vsup
let v3 = 0.3*vsup
let v7 = 0.7*vsup
let v9 = 0.9*vsup

* TRK pulses first, from the clocks' nominal times (a window without its pulse leaves the timing
* measures below without their events; this count and its print come before them).
* Window j (A0 B0 A1 B1 A2 B2): MCLK rises at tm(1+j) = 4 + 6.25 (1+j) ns, CLK high from tm(1+j)
* + 0.30 ns (A) or 0.25 ns (B) for 6.25 ns; TRK rises through VDD/2, counted inside each window
* and while CLK is low.
let wr = vector(6)
let wf = vector(6)
let j = 0
while j < 6
  let wr[j] = 4n + (1 + j)*tper + 0.3n - 0.05n*(j % 2)
  let wf[j] = wr[j] + tper
  let j = j + 1
end
let n = length(time)
let tt = time[1,n-1]
let ha = v(trka) gt vh
let hb = v(trkb) gt vh
let ra = ha[1,n-1] & (ha[0,n-2] eq 0)
let rb = hb[1,n-1] & (hb[0,n-2] eq 0)
let ca = v(clka)
let cb = v(clkb)
let la = ca[1,n-1] lt vh
let lb = cb[1,n-1] lt vh
let low_pulses = (mean(ra & la) + mean(rb & lb))*(n-1)
let bad_windows = 0
let j = 0
while j < 6
  let inw = (tt ge wr[j]) & (tt lt wf[j])
  if (j % 2) eq 0
    let cnt = mean(ra & inw)*(n-1)
  else
    let cnt = mean(rb & inw)*(n-1)
  end
  let bad_windows = bad_windows + (abs(cnt - 1) gt 0.5)
  let j = j + 1
end
let trk_pulses_bad = bad_windows + low_pulses
* TRK glitches under VDD/2 while CLK is low: the power-up and first stop, and from 1 ns after each
* window's MCLK fall to that channel's next window (or the end)
let gl = vector(8)
meas tran gla1 max v(trka) from=2.5n to=10.55n
meas tran glb1 max v(trkb) from=2.5n to=16.75n
let gl[6] = gla1
let gl[7] = glb1
let j = 0
while j < 6
  let t1 = 4n + (1 + j)*tper + 2.8125n + 1n
  let t2 = wr[j] + 2*tper
  if t2 gt 60.25n
    let t2 = 60.25n
  end
  if (j % 2) eq 0
    meas tran glx max v(trka) from=$&t1 to=$&t2
  else
    meas tran glx max v(trkb) from=$&t1 to=$&t2
  end
  let gl[j] = glx
  let j = j + 1
end
let trk_low_max_v = vecmax(gl)
print trk_pulses_bad trk_low_max_v

* per window (j = 0, 1, 2 for A and B): clock edges at the pins, phases, sampling instants
let tsa = vector(3)
let tsb = vector(3)
let gpm = vector(6)
let don = vector(6)
let lead = vector(6)
let gfall = vector(6)
let gap_on = vector(6)
let gap_off = vector(6)
let tgr = vector(6)
let tgf = vector(6)
let ingon = vector(6)
let tafter = vector(6)
let tskew = vector(6)
let tlag = vector(6)
let twidth = vector(6)
let tdel = vector(6)
let clkr = vector(6)
let clkf = vector(6)
let j = 0
while j < 6
  * window j: A0 B0 A1 B1 A2 B2; its MCLK rise tm(1 + j)
  let tm = 4n + (1 + j)*tper
  let tdr = tm - 0.5n
  let tdm = tm + 1.5n
  let tdf = tm + tper - 0.5n
  if (j % 2) eq 0
    meas tran tcr when v(clka)=$&vh rise=1 td=$&tdr
    meas tran tcf when v(clka)=$&vh fall=1 td=$&tdf
    meas tran tpr when v(pona)=$&vh rise=1 td=$&tdr
    meas tran tpf when v(pona)=$&vh fall=1 td=$&tdm
    meas tran tnr when v(gona)=$&vh rise=1 td=$&tdr
    meas tran tnf when v(gona)=$&vh fall=1 td=$&tdm
    meas tran tp7r when v(pona)=$&v7 rise=1 td=$&tdr
    meas tran tn3r when v(gona)=$&v3 rise=1 td=$&tdr
    meas tran tp7f when v(pona)=$&v7 fall=1 td=$&tdm
    meas tran tn3f when v(gona)=$&v3 fall=1 td=$&tdm
    meas tran ttr when v(trka)=$&vh rise=1 td=$&tdr
    meas tran ttf when v(trka)=$&vh fall=1 td=$&tdr
    meas tran tbf when v(trkba)=$&vh fall=1 td=$&tdr
    meas tran tbr when v(trkba)=$&vh rise=1 td=$&tdr
    meas tran tgp when v(xswap.g)=0.6 fall=1 td=$&tdm
    meas tran tgn when v(xswan.g)=0.6 fall=1 td=$&tdm
  else
    meas tran tcr when v(clkb)=$&vh rise=1 td=$&tdr
    meas tran tcf when v(clkb)=$&vh fall=1 td=$&tdf
    meas tran tpr when v(ponb)=$&vh rise=1 td=$&tdr
    meas tran tpf when v(ponb)=$&vh fall=1 td=$&tdm
    meas tran tnr when v(gonb)=$&vh rise=1 td=$&tdr
    meas tran tnf when v(gonb)=$&vh fall=1 td=$&tdm
    meas tran tp7r when v(ponb)=$&v7 rise=1 td=$&tdr
    meas tran tn3r when v(gonb)=$&v3 rise=1 td=$&tdr
    meas tran tp7f when v(ponb)=$&v7 fall=1 td=$&tdm
    meas tran tn3f when v(gonb)=$&v3 fall=1 td=$&tdm
    meas tran ttr when v(trkb)=$&vh rise=1 td=$&tdr
    meas tran ttf when v(trkb)=$&vh fall=1 td=$&tdr
    meas tran tbf when v(trkbb)=$&vh fall=1 td=$&tdr
    meas tran tbr when v(trkbb)=$&vh rise=1 td=$&tdr
    meas tran tgp when v(xswbp.g)=0.6 fall=1 td=$&tdm
    meas tran tgn when v(xswbn.g)=0.6 fall=1 td=$&tdm
  end
  meas tran tmf when v(mclk)=$&vh fall=1 td=$&tm
  let ts = (tgp + tgn)/2
  if (j % 2) eq 0
    let tsa[j/2] = ts
  else
    let tsb[(j-1)/2] = ts
  end
  let clkr[j] = tcr
  let clkf[j] = tcf
  let gpm[j] = abs(tgp - tgn)
  let don[j] = tpr - tcr
  let lead[j] = ts - tpr
  let gfall[j] = tnf - tcf
  let tgr[j] = tnr - tpr
  let tgf[j] = tpf - tnf
  let gap_on[j] = tn3r - tp7r
  let gap_off[j] = tp7f - tn3f
  let ingon[j] = (ttr ge tnr) & (ttf lt tnf)
  let tafter[j] = ttr - tnr
  let tskew[j] = tbr - ttf
  let tlag[j] = tbf - ttr
  let twidth[j] = ttf - ttr
  let tdel[j] = ts - tmf
  let j = j + 1
end

* the skew: consecutive sampling instants against the MCLK period
let dab = vector(3)
let dab[0] = tsb[1] - tsa[1] - tper
let dab[1] = tsa[2] - tsb[1] - tper
let dab[2] = tsb[2] - tsa[2] - tper
let g_skew_ps = vecmax(abs(dab))*1e12
let g_skew_ab_ps = (dab[0] + dab[2])/2*1e12

* the supplies with CLK low and MCLK running
meas tran ia avg i(vdda) from=54n to=60.25n
meas tran ib avg i(vddb) from=54n to=60.25n
let idle_ua = -((ia lt ib)*ia + (ia ge ib)*ib)*1e6

* the boost capacitor's top plate at the sampling edge (windows A2 and B2): how far it falls below
* VDD within 0.5 ns after MCLK's fall (MCT brings it from IN + VDD to VDD; MG still on as TRKB pulls
* G down would pull it lower)
meas tran tpamin min v(toppa) from=38.0625n to=38.5625n
meas tran tpbmin min v(toppb) from=44.3125n to=44.8125n
let dipa = vsup - tpamin
let dipb = vsup - tpbmin
let top_dip_mv = ((dipa gt dipb)*dipa + (dipa le dipb)*dipb)*1e3

* edges in window A2
meas tran trk_tr trig v(trka) val=$&v1 rise=1 td=35.3n targ v(trka) val=$&v9 rise=1 td=35.3n
meas tran trk_tf trig v(trka) val=$&v9 fall=1 td=35.3n targ v(trka) val=$&v1 fall=1 td=35.3n
meas tran trkb_tr trig v(trkba) val=$&v1 rise=1 td=35.3n targ v(trkba) val=$&v9 rise=1 td=35.3n
meas tran trkb_tf trig v(trkba) val=$&v9 fall=1 td=35.3n targ v(trkba) val=$&v1 fall=1 td=35.3n

let gpm_ps = vecmax(gpm)*1e12
let t_d_ns = mean(tdel)*1e9
let d_on_ns = vecmax(don)*1e9
let pon_lead_ns = vecmin(lead)*1e9
let t_gon_fall_ns = vecmin(gfall)*1e9
let gon_after_pon_ps = vecmin(tgr)*1e12
let gon_before_pon_ps = vecmin(tgf)*1e12
let thr_gap_rise_ps = vecmin(gap_on)*1e12
let thr_gap_fall_ps = vecmin(gap_off)*1e12
let trk_in_gon = vecmin(ingon)
let trk_after_gon_ps = vecmin(tafter)*1e12
let trkb_skew_ps = vecmin(tskew)*1e12
let trkb_lag_ps = vecmin(tlag)*1e12
let trk_width_ns = vecmin(twidth)*1e9
let trk_tr_ps = trk_tr*1e12
let trk_tf_ps = trk_tf*1e12
let trkb_tr_ps = trkb_tr*1e12
let trkb_tf_ps = trkb_tf*1e12
print g_skew_ps g_skew_ab_ps gpm_ps t_d_ns
print d_on_ns pon_lead_ns t_gon_fall_ns gon_after_pon_ps gon_before_pon_ps thr_gap_rise_ps thr_gap_fall_ps
print trk_in_gon trk_after_gon_ps trkb_skew_ps trkb_lag_ps trk_width_ns
print idle_ua top_dip_mv trk_tr_ps trk_tf_ps trkb_tr_ps trkb_tf_ps
.endc
.end

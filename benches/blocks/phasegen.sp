phasegen block bench: phase timing at 80 MS/s and 20 MS/s, edges, idle current
* Measures the non-overlapping phase generator alone (xschem/phasegen.sch, or its extracted layout
*   where the configuration names one) into its next stages.
* CLK: 0 to VDD through 50 ohm, 100 ps 10-90 % edges (125 ps linear ramps), high 6.25 ns between
*   its 50 % points. 2 ns low, four cycles at 80 MS/s (period 12.5 ns, rises at 2, 14.5, 27, 39.5 ns),
*   then one cycle at 20 MS/s (43.75 ns low, rise at 89.5 ns), then one long high window of 50 ns
*   (rise at 139.5 ns, as in the settle bench), end at 200 ns.
* Figures of the third 80 MS/s cycle (CLK rise at 27 ns) unless named ...20 (the 20 MS/s cycle) or
*   ...50 (the 50 ns window). Times from the 50 % points of CLK at the cell pin (after the 50 ohm).
* d0_ns: CLK rise to PON rise (the delay in the settling budget); d0a_ns: CLK rise to the first tap
*   (CKB = NOT A falling). t_trk_ns: CLK rise to TRK fall (the sampling instant); trk_width_ns: TRK's
*   high time (the track window). t_gon_fall_ns: CLK fall to GON fall, the least of the 80 MS/s
*   cycle, the 20 MS/s cycle and the 50 ns window (row gon_after_clk: the held output is valid until
*   GON falls and the ADC captures on CLK's fall, design review DR15); t_gon_fall80/20/50_ns each.
*   pon_width_err_ps: PON's high time minus CLK's (both PON edges are delayed alike), in the 80 MS/s
*   cycle; ..20_ps and ..50_ps in the others; pon_width_abs_err_ps: the largest of the three in
*   magnitude (row blk_phasegen of signoff/phasegen.toml: the window equals the high time).
*   trkb_skew_ps: TRKB rise minus TRK fall. trk_in_gon: 1 if TRK rises at or after
*   GON, falls before it, and stays below 0.1 VDD from 1 ns after its fall to the next CLK rise and to the end
*   of the 50 ns window. Edges: 10-90 % rise (_tr) and fall (_tf) into the loads below.
* Loads: each output drives the gates of its next stage, kit devices with their sources, drains
*   and bodies on the rails (xschem/th_core.sch, xschem/bootswitch.sch): PON the PMOS SPD1+- (1/0.3)
*   and MWP+- (2/0.13); GON the NMOS SPD2+- (40/0.13, 8 fingers); TRK, for each of the two
*   bootswitches, MPC (NMOS 8/0.13), MPU (PMOS 2/0.13) and MPS (NMOS 1/0.13); TRKB, for each,
*   MCB (NMOS 0.5/0.5), MPD2 (NMOS 4/0.13), MPK1 (PMOS 1/0.13) and MNK1 (NMOS 0.5/0.13). The
*   wiring between the blocks is the kit's cparasitic at the hand-written top's estimates
*   (spice/anaswitch_hold.spice: PON 15 fF, GON 15 fF, TRK and TRKB 20 fF), until the macro's
*   drawn straps replace them.
* idle_ua: mean supply current from 60 to 88 ns, CLK low for 14 ns already (leakage only);
*   high_ua: the same from 170 to 188 ns, late in the 50 ns window (CLK high: leakage only too).
* Threshold gaps: PON above 0.7 VDD before GON above 0.3 VDD (rise), GON below 0.3 VDD before PON
*   below 0.7 VDD (fall): SPD1 (PMOS, gate PON) and SPD2 (NMOS, gate GON) never conduct together.
* Nets only: CLK, PON, GON, TRK, TRKB and the cell's inner CKB and Y, which the layout labels.
.lib cornerMOSlv.lib mos_tt

vdd VDD 0 {vdd}
vss VSS 0 0
* CLK source: 50 ohm, 125 ps ramps (100 ps 10-90 %); 50 % width = 6.25 ns
vclk CLKS 0 PWL(0 0 2n 0 2.125n {vdd} 8.25n {vdd} 8.375n 0
+ 14.5n 0 14.625n {vdd} 20.75n {vdd} 20.875n 0
+ 27n 0 27.125n {vdd} 33.25n {vdd} 33.375n 0
+ 39.5n 0 39.625n {vdd} 45.75n {vdd} 45.875n 0
+ 89.5n 0 89.625n {vdd} 95.75n {vdd} 95.875n 0
+ 139.5n 0 139.625n {vdd} 189.5n {vdd} 189.625n 0 200n 0)
rclk CLKS CLK 50

xdut VDD VSS CLK PON GON TRK TRKB phasegen

* loads: the next stages' gates (th_core: SPD1+-, MWP+- on PON, SPD2+- on GON)
xlspd1p VDD PON VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xlspd1n VDD PON VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xlmwpp  VDD PON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlmwpn  VDD PON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlspd2p VSS GON VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
xlspd2n VSS GON VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
* (bootswitch+ and bootswitch-: MPC, MPU, MPS on TRK)
xlmpcp  VSS TRK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xlmpcn  VSS TRK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xlmpup  VDD TRK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlmpun  VDD TRK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlmpsp  VSS TRK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlmpsn  VSS TRK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* (MCB, MPD2, MPK1, MNK1 on TRKB)
xlmcbp  VSS TRKB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
xlmcbn  VSS TRKB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
xlmpd2p VSS TRKB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xlmpd2n VSS TRKB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xlmpk1p VDD TRKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlmpk1n VDD TRKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlmnk1p VSS TRKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlmnk1n VSS TRKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* the wiring between the blocks: the hand-written top's estimates (spice/anaswitch_hold.spice)
xwpon  PON  VSS cparasitic c=15f
xwgon  GON  VSS cparasitic c=15f
xwtrk  TRK  VSS cparasitic c=20f
xwtrkb TRKB VSS cparasitic c=20f

.control
set num_threads=1
save v(clk) v(pon) v(gon) v(trk) v(trkb) v(xdut.ckb) v(xdut.y) v(vdd) vdd#branch
* Step ceiling: 5 ps (TMAX) but in two stretches with CLK low where nothing switches and nothing
* is read: from 50 ns to 59.5 ns (after the fourth cycle's power-down, before idle_ua's span) and
* from 100 ns to 139 ns (after the 20 MS/s cycle); there ngspice's own step control alone. The
* ceiling is set and lifted at 'stop when time' pauses: on each 'resume' ngspice takes the
* ceiling again from the tran line, TSTEP when no TMAX is given, TSTOP/50 under nostepsizelimit
* (so TSTEP is 5 ps, the old TMAX). The pauses print "simulation interrupted", which is not an
* error. Lifted also from 145 ns to 169.5 ns inside the 50 ns window, it moved high_ua by 2 %
* (design notes C3).
stop when time = 50n
stop when time = 59.5n
stop when time = 100n
stop when time = 139n
tran 5p 200n
let k = 0
while k < 2
  set nostepsizelimit
  resume
  unset nostepsizelimit
  resume
  let k = k + 1
end

meas tran vsup find v(vdd) at=1n
let vh = 0.5*vsup
let v1 = 0.1*vsup
let v3 = 0.3*vsup
let v7 = 0.7*vsup
let v9 = 0.9*vsup

* third cycle at 80 MS/s
meas tran tclk_r when v(clk)=$&vh rise=1 td=26n
meas tran tclk_f when v(clk)=$&vh fall=1 td=26n
meas tran ta_r when v(xdut.ckb)=$&vh fall=1 td=26n
meas tran tpon_r when v(pon)=$&vh rise=1 td=26n
meas tran tpon_f when v(pon)=$&vh fall=1 td=26n
meas tran tgon_r when v(gon)=$&vh rise=1 td=26n
meas tran tgon_f when v(gon)=$&vh fall=1 td=26n
meas tran ttrk_r when v(trk)=$&vh rise=1 td=26n
meas tran ttrk_f when v(trk)=$&vh fall=1 td=26n
meas tran ttrkb_r when v(trkb)=$&vh rise=1 td=26n
meas tran tpon7_r when v(pon)=$&v7 rise=1 td=26n
meas tran tgon3_r when v(gon)=$&v3 rise=1 td=26n
meas tran tpon7_f when v(pon)=$&v7 fall=1 td=26n
meas tran tgon3_f when v(gon)=$&v3 fall=1 td=26n
* 10-90 % edges
meas tran pon_tr trig v(pon) val=$&v1 rise=1 td=26n targ v(pon) val=$&v9 rise=1 td=26n
meas tran pon_tf trig v(pon) val=$&v9 fall=1 td=26n targ v(pon) val=$&v1 fall=1 td=26n
meas tran gon_tr trig v(gon) val=$&v1 rise=1 td=26n targ v(gon) val=$&v9 rise=1 td=26n
meas tran gon_tf trig v(gon) val=$&v9 fall=1 td=26n targ v(gon) val=$&v1 fall=1 td=26n
meas tran trk_tr trig v(trk) val=$&v1 rise=1 td=26n targ v(trk) val=$&v9 rise=1 td=26n
meas tran trk_tf trig v(trk) val=$&v9 fall=1 td=26n targ v(trk) val=$&v1 fall=1 td=26n
meas tran trkb_tr trig v(trkb) val=$&v1 rise=1 td=26n targ v(trkb) val=$&v9 rise=1 td=26n
meas tran trkb_tf trig v(trkb) val=$&v9 fall=1 td=26n targ v(trkb) val=$&v1 fall=1 td=26n
* TRK outside its pulse: its largest value from 1 ns after its fall to the next CLK rise, across
* CLK's fall and GON's fall (a glitch check: YY resets while GON is still high)
let t_trk_quiet = ttrk_f + 1n
meas tran trk_out_max max v(trk) from=$&t_trk_quiet to=39.5n
* the 20 MS/s cycle (after 43.75 ns low)
meas tran tclk_r20 when v(clk)=$&vh rise=1 td=88n
meas tran tclk_f20 when v(clk)=$&vh fall=1 td=88n
meas tran tpon_r20 when v(pon)=$&vh rise=1 td=88n
meas tran tpon_f20 when v(pon)=$&vh fall=1 td=88n
meas tran tgon_f20 when v(gon)=$&vh fall=1 td=88n
meas tran ttrk_f20 when v(trk)=$&vh fall=1 td=88n
* the 50 ns window: sampling instant and TRK held low to its end
meas tran tclk_r50 when v(clk)=$&vh rise=1 td=138n
meas tran ttrk_f50 when v(trk)=$&vh fall=1 td=138n
meas tran tclk_f50 when v(clk)=$&vh fall=1 td=138n
meas tran tgon_f50 when v(gon)=$&vh fall=1 td=138n
meas tran tpon_r50 when v(pon)=$&vh rise=1 td=138n
meas tran tpon_f50 when v(pon)=$&vh fall=1 td=138n
meas tran trk_max50 max v(trk) from=143n to=189.5n
* supply: idle (CLK low) and the mean over one 80 MS/s period
meas tran iidle avg vdd#branch from=60n to=88n
meas tran ihigh avg vdd#branch from=170n to=188n
meas tran i80 avg vdd#branch from=26.9n to=39.4n

let d0a_ns = (ta_r - tclk_r)*1e9
let d0_ns = (tpon_r - tclk_r)*1e9
let pon_width_err_ps = ((tpon_f - tpon_r) - (tclk_f - tclk_r))*1e12
let pon_width_err20_ps = ((tpon_f20 - tpon_r20) - (tclk_f20 - tclk_r20))*1e12
let pon_width_err50_ps = ((tpon_f50 - tpon_r50) - (tclk_f50 - tclk_r50))*1e12
let pon_width_abs_err_ps = max(abs(pon_width_err_ps), max(abs(pon_width_err20_ps), abs(pon_width_err50_ps)))
let gon_after_pon_ps = (tgon_r - tpon_r)*1e12
let gon_before_pon_ps = (tpon_f - tgon_f)*1e12
let thr_gap_rise_ps = (tgon3_r - tpon7_r)*1e12
let thr_gap_fall_ps = (tpon7_f - tgon3_f)*1e12
let t_trk_ns = (ttrk_f - tclk_r)*1e9
let t_trk20_ns = (ttrk_f20 - tclk_r20)*1e9
let t_trk50_ns = (ttrk_f50 - tclk_r50)*1e9
let trk_after_gon_ps = (ttrk_r - tgon_r)*1e12
let trk_before_gon_ns = (tgon_f - ttrk_f)*1e9
let trkb_skew_ps = (ttrkb_r - ttrk_f)*1e12
let trk_in_gon = (ttrk_r ge tgon_r) & (ttrk_f lt tgon_f) & (trk_out_max lt 0.1*vsup) & (trk_max50 lt 0.1*vsup)
let t_gon_fall80_ns = (tgon_f - tclk_f)*1e9
let t_gon_fall20_ns = (tgon_f20 - tclk_f20)*1e9
let t_gon_fall50_ns = (tgon_f50 - tclk_f50)*1e9
let t_gon_fall_ns = min(t_gon_fall80_ns, min(t_gon_fall20_ns, t_gon_fall50_ns))
let trk_width_ns = (ttrk_f - ttrk_r)*1e9
let pon_tr_ps = pon_tr*1e12
let pon_tf_ps = pon_tf*1e12
let gon_tr_ps = gon_tr*1e12
let gon_tf_ps = gon_tf*1e12
let trk_tr_ps = trk_tr*1e12
let trk_tf_ps = trk_tf*1e12
let trkb_tr_ps = trkb_tr*1e12
let trkb_tf_ps = trkb_tf*1e12
let idle_ua = -iidle*1e6
let high_ua = -ihigh*1e6
let p80_uw = -i80*vsup*1e6
print d0a_ns d0_ns pon_width_err_ps pon_width_err20_ps gon_after_pon_ps gon_before_pon_ps
print thr_gap_rise_ps thr_gap_fall_ps t_trk_ns t_trk20_ns t_trk50_ns trk_after_gon_ps
print trk_before_gon_ns trkb_skew_ps trk_in_gon t_gon_fall_ns idle_ua high_ua p80_uw
print t_gon_fall80_ns t_gon_fall20_ns t_gon_fall50_ns trk_width_ns
print pon_width_err50_ps pon_width_abs_err_ps
print pon_tr_ps pon_tf_ps gon_tr_ps gon_tf_ps trk_tr_ps trk_tf_ps trkb_tr_ps trkb_tf_ps
.endc
.end

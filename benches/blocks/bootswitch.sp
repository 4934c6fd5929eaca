* blk_bootswitch: block bench of the bootstrapped NMOS sampling switch, a differential pair
*
* Measures (the switch extracted from its layout in signoff's runs, its schematic with --schematic;
* one corner a run; figures printed as "name = number"; row bootswitch_sfdr of signoff/bootswitch.toml
* reads sfdr_db):
*   ron_ohm_025/_150/_275  switch resistance IN -> VG at IN = 0.025 / 0.15 / 0.275 V, by a small
*                          transient: a third instance xr, IN a DC level stepped during hold, VG held
*                          5 mV above IN by a source; R = 5 mV / current, 2.0 ns after the start of
*                          periods 2, 3 and 4, 1.06 ns into the track (the gate boosted as in operation)
*   sfdr_db, hd2_dbc, hd3_dbc  128-point DFT (in this .control block) of the held differential VG at
*                          5 ns, 38.125 MHz full scale (61 cycles in 128 samples at 80 MS/s); the
*                          record is written to held.txt, one value (V) a line
*   sfdr_trk_db, hd3_trk_dbc   the same on VG at 2.1 ns, still tracking (the switch's tracking alone)
*   afund_mv               amplitude of the held differential fundamental
*   ped_p_mv_mean/_sd, ped_d_mv_mean/_sd  pedestal: held VG at 5 ns minus the IN pin at the sampling
*                          instant (TRK's 50 % fall in period 10, t_trk_f_ns after each period's start),
*                          side p and differential
*   vgate_max_v            peak of the boosted gate (both sides)
*   vgs_max_v, vgd_max_v, vds_max_v, vgb_max_v  largest |gate-source|, |gate-drain|, |drain-source|,
*                          |gate-bulk| of any device over the record, both sides, from its nets;
*                          ..._dev names the device (table in the .control block); vgs_over_rating_mv
*                          is vgs_max_v minus the kit's 1.65 V VGS rating (negative: within it)
*   jfwd_max_v, jfwd_max_dev   largest forward bias of a source/drain-to-bulk junction
*   cap_max_v              largest voltage across CB or CK; wsub_fwd_v: forward bias of the TOP n-well's
*                          junction to the substrate (VSS - TOP)
*   worst_pair_v, worst_pair_over_vdd_mv  the largest of vgs, vgd, vds and cap_max_v, and that minus
*                          VDD; worst_sub_v: the largest of G and TOP over the p-substrate (VSS)
*   ton_ps, toff_ps        TRK half-rise to Vgs(MS) at 90 % of its track value; TRK half-fall to
*                          Vgs(MS) below 0.3 V (period 10, side p)
*   vcb_loss_mv            VDD minus the boost cap voltage at the end of the last hold (recharge)
*   i_tail_na              the pair's supply current in the last 0.5 ns of the last hold (recharge tail)
*   p_uw                   the pair's supply power over the record
*   i_pd_na, pd_leak_na, pd_g_mv  powered-down instance (TRK low, IN at 0 V through 50 ohm, VG held at
*                          VDD): its supply current, the switch leakage into IN, its gate voltage
*   t_trk_r_ns, t_trk_f_ns, t_trkb_f_ns, t_trkb_r_ns  TRK's and TRKB's 50 % points after the start of
*                          period 10 (TRKB's fall: the mean of its 90 % and 10 % points, as below);
*                          trk_tr_ps, trk_tf_ps, trkb_tr_ps, trkb_tf_ps their 10-90 % edges;
*                          t_pon_r_ns, t_pon_f_ns, t_gon_r_ns, t_gon_f_ns the loads' PON and GON
* Conditions: IN+/IN- 0.15 V +- 0.125 V antiphase through 50 ohm. TRK and TRKB come from kit CMOS
* driver stages sized as phasegen's output drivers (xschem/phasegen.sch): TRK = MP15 12/0.13 ng=4 and
* MN15 6/0.13 ng=2 on TB; TRKB = MP16 4/0.13, MN16 2/0.13 (the predriver) then MP17 12/0.13 ng=4,
* MN17 6/0.13 ng=2. Their inputs come from two 0-to-VDD sources through 50 ohm with 100 ps 10-90 %
* edges (125 ps ramps), timed so that at typical TRK's and TRKB's 50 % points land where the phase
* generator's block bench puts them after CLK's rise (blk_phasegen, typical, schematic): TRK rises
* at 0.941 ns and falls at 2.233 ns (the sampling instant); TRKB falls at 0.996 ns (the mean of its
* 10 % and 90 % points) and rises at 2.283 ns. Each period starts at "CLK's rise" (T = 12.5 ns); the
* bench prints the edges it gets (t_trk_r_ns, ..., trk_tf_ps, ...) at the bench's corner. TRK and
* TRKB each carry the pair and 20 fF of wiring (the kit's cparasitic, the top level's estimate of
* the phase generator to both switches).
* Each VG is loaded by its next stage, th_core's input side, as kit devices operated as in the IP,
* powered on through each window and off between them: Cs 0.5 pF as th_core's four cap_cmim units
* of 9.08 x 9.07 um (VG on PLUS) with SPD2 (NMOS 40/0.13 ng=8, gate GON) from its bottom plate to
* VSS; the follower MF (PMOS 150/0.26 ng=30, drain VSS, source OUT, well W), its replica MR
* (25/0.26 ng=5, source and well W), SPD1 (PMOS 1/0.3 from VDD to VG, gate PON) and MWP (PMOS
* 2/0.13 from VDD to W, gate PON); PON and GON come from kit inverters of phasegen's output
* strength (PON: MP4 6/0.13 ng=2 and MN4 3/0.13 ng=2; GON: 10/0.13 ng=2 for its NOR's two 20 um
* series pull-ups, 5/0.13 ng=2 as MNG1), fed as TRK's drivers, timed to blk_phasegen at typical:
* PON rises 0.735 ns and falls 6.977 ns, GON rises 0.817 ns and falls 6.846 ns after the period's
* start (CLK high 6.25 ns). A follower held on through the record is not the IP: OUT would have to
* climb each rising step on MCS's 225 uA (0.2 V/ns) while tracking, and its late climb after the
* sampling instant kicks the held VG through MF's gate (a scratch run at typical: HD3 -45 dBc);
* in the IP OUT is reset to VDD between windows and comes down on MF turned on hard.
* MCS 72/0.4 ng=18 into OUT and MRCS 12/0.4 ng=3 into W from a PMOS diode 16/0.4 ng=4 fed by 50 uA
* (the specification's IREF, 1 Mohm beside it), decoupled to VDD by a PMOS 1600/2 ng=200 (bias's
* decap); 1 pF kit MIM on each OUT (the ADC); the kit's n-well diode on each W as the top level
* hangs it (w 40.29 um, l 3.798 um) and 5 fF of wiring on VG (cparasitic, the top level's
* estimate). The fixtures have their own supply, so p_uw is the pair's.
* TOP of every instance carries the kit's n-well diode ddnwpsub sized from the drawn TOP well
* (layout/bootswitch.tcl): one rectangle 4.35 x 2.62 um, area 11.397 um2 and perimeter 13.94 um,
* so w + l = P/2 = 6.97 um and w l = A give w = 4.35 um, l = 2.62 um.
* 4 lead-in periods, then 128 periods sampled at 5 ns after each period start. Probes nets only
* (the extracted switch renumbers its devices): ports, and the inner nets labelled in the layout
* (G, BOT, P, X, KA, KB). VDD, temperature and models come from the signoff header (.param vdd).

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/bootswitch.spice

.param tper=12.5n
* the driver inputs' ramps start here (fitted at typical to the phasegen edges above)
.param tdt=0.8229n pwt=1.1674n tdb=0.8278n pwb=1.1715n
.param tdp=0.6318n pwp=6.1199n tdg=0.689n pwg=5.8928n
vdd  VDD  0 {vdd}
vddr VDDR 0 {vdd}
vddpd VDDPD 0 {vdd}
vddd VDDD 0 {vdd}
vddf VDDF 0 {vdd}
vss  VSS  0 0

* ---- TRK and TRKB: phasegen's output drivers on kit devices, fed through 50 ohm ----
vtbt TBTS 0 pulse({vdd} 0 {tdt} 125p 125p {pwt} {tper})
vtbb TBBS 0 pulse({vdd} 0 {tdb} 125p 125p {pwb} {tper})
rtbt TBTS TBT 50
rtbb TBBS TBB 50
xmp15 TRK TBT VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xmn15 TRK TBT VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xmp16 TBBB TBB VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmn16 TBBB TBB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmp17 TRKB TBBB VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xmn17 TRKB TBBB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xwtrk TRK VSS cparasitic c=20f
xwtrkb TRKB VSS cparasitic c=20f

* differential input, 38.125 MHz, 0.15 V +- 0.125 V per side, 50 ohm each
vinp INPS 0 sin(0.15 0.125 38.125meg 0 0 0)
vinn INNS 0 sin(0.15 0.125 38.125meg 0 0 180)
rinp INPS INP 50
rinn INNS INN 50

xp VDD VSS TRK TRKB INP VGP TOPP bootswitch
xn VDD VSS TRK TRKB INN VGN TOPN bootswitch
xdtp TOPP VSS ddnwpsub w=4.35u l=2.62u
xdtn TOPN VSS ddnwpsub w=4.35u l=2.62u

* ---- PON and GON for the loads: kit inverters fed through 50 ohm ----
vpns PNS 0 pulse({vdd} 0 {tdp} 125p 125p {pwp} {tper})
vgns GNS 0 pulse({vdd} 0 {tdg} 125p 125p {pwg} {tper})
rpns PNS PNI 50
rgns GNS GNI 50
xmp4 PON PNI VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xmn4 PON PNI VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xmpg GON GNI VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xmng GON GNI VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1

* ---- loads: th_core's input side per VG, as kit devices ----
* Cs: four units with VG on PLUS, BP to VSS through SPD2
xcsp1 VGP BPP cap_cmim w=9.08u l=9.07u
xcsp2 VGP BPP cap_cmim w=9.08u l=9.07u
xcsp3 VGP BPP cap_cmim w=9.08u l=9.07u
xcsp4 VGP BPP cap_cmim w=9.08u l=9.07u
xcsn1 VGN BPN cap_cmim w=9.08u l=9.07u
xcsn2 VGN BPN cap_cmim w=9.08u l=9.07u
xcsn3 VGN BPN cap_cmim w=9.08u l=9.07u
xcsn4 VGN BPN cap_cmim w=9.08u l=9.07u
xspd2p BPP GON VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
xspd2n BPN GON VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
* followers, replicas, SPD1 and MWP, current sources
xmfp VSS VGP OUTP WP sg13_lv_pmos w=150u l=0.26u ng=30 m=1
xmfn VSS VGN OUTN WN sg13_lv_pmos w=150u l=0.26u ng=30 m=1
xmrp VSS VGP WP WP sg13_lv_pmos w=25u l=0.26u ng=5 m=1
xmrn VSS VGN WN WN sg13_lv_pmos w=25u l=0.26u ng=5 m=1
xspd1p VGP PON VDDF VDDF sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xspd1n VGN PON VDDF VDDF sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xmwpp WP PON VDDF VDDF sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmwpn WN PON VDDF VDDF sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmcsp OUTP VBPF VDDF VDDF sg13_lv_pmos w=72u l=0.4u ng=18 m=1
xmcsn OUTN VBPF VDDF VDDF sg13_lv_pmos w=72u l=0.4u ng=18 m=1
xmrcsp WP VBPF VDDF VDDF sg13_lv_pmos w=12u l=0.4u ng=3 m=1
xmrcsn WN VBPF VDDF VDDF sg13_lv_pmos w=12u l=0.4u ng=3 m=1
* bias: diode, IREF sink with 1 Mohm beside it, MOS decap to VDD
xmd VBPF VBPF VDDF VDDF sg13_lv_pmos w=16u l=0.4u ng=4 m=1
iref VBPF 0 50u
rref VBPF 0 1meg
xmdc VDDF VBPF VDDF VDDF sg13_lv_pmos w=1600u l=2u ng=200 m=1
* the ADC's 1 pF per output, the wells' n-well diodes, the top level's VG wiring estimate
xclp OUTP VSS cap_cmim w=25.77u l=25.77u
xcln OUTN VSS cap_cmim w=25.77u l=25.77u
xdwp WP VSS ddnwpsub w=40.29u l=3.798u
xdwn WN VSS ddnwpsub w=40.29u l=3.798u
xwvgp VGP VSS cparasitic c=5f
xwvgn VGN VSS cparasitic c=5f

* ---- R_on instance (a measurement fixture): IN steps 0.025 -> 0.15 -> 0.275 V in hold; VG 5 mV
* above IN; its own copy of the drivers on the same driver inputs
xrp15 TRKR TBT VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xrn15 TRKR TBT VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xrp16 TBBR TBB VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xrn16 TBBR TBB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrp17 TRKBR TBBR VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xrn17 TRKBR TBBR VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
vrin RIN 0 pwl(0 0.025 20n 0.025 20.1n 0.15 32.5n 0.15 32.6n 0.275)
vrvg RVG RIN 5m
xr VDDR VSS TRKR TRKBR RIN RVG TOPR bootswitch
xdtr TOPR VSS ddnwpsub w=4.35u l=2.62u

* ---- powered-down instance (a measurement fixture): TRK low, IN at 0 V through 50 ohm, VG held
* at VDD (SPD1 in power-down)
vpdin PDINS 0 0
rpdin PDINS PDIN 50
vpdtrk PDTRK 0 0
vpdtrkb PDTRKB 0 {vdd}
vpdvg PDVG 0 {vdd}
xpd VDDPD VSS PDTRK PDTRKB PDIN PDVG TOPPD bootswitch
xdtpd TOPPD VSS ddnwpsub w=4.35u l=2.62u

.control
set num_threads=1
let nrec = 128
let tper = 12.5e-9
let tstop = (4 + nrec) * tper
save v(vgp) v(vgn) v(inp) v(inn) v(trk) v(trkb) v(pon) v(gon) v(vdd) v(xp.g) v(topp) v(xp.bot) v(xp.p) v(xp.x)
+ v(xn.g) v(topn) v(xn.bot) v(xn.p) v(xn.x) v(xp.ka) v(xp.kb) v(xn.ka) v(xn.kb) i(vdd) i(vrvg) i(vpdin) i(vddpd) v(xpd.g)
tran 2p $&tstop 0 20p
meas tran vdd0 find v(vdd) at=1n
let vhalf = vdd0 / 2

* ---- R_on from the instance xr (2.0 ns after the start of periods 2, 3, 4) ----
meas tran ir1 find i(vrvg) at=14.5n
meas tran ir2 find i(vrvg) at=27.0n
meas tran ir3 find i(vrvg) at=39.5n
let ron_ohm_025 = 5e-3 / abs(ir1)
let ron_ohm_150 = 5e-3 / abs(ir2)
let ron_ohm_275 = 5e-3 / abs(ir3)
echo "ron_ohm_025 = $&ron_ohm_025"
echo "ron_ohm_150 = $&ron_ohm_150"
echo "ron_ohm_275 = $&ron_ohm_275"

* ---- TRK and TRKB from their drivers: 50 % points and 10-90 % edges in period 10 ----
let t10 = 10 * tper
let v10 = 0.1 * vdd0
let v90 = 0.9 * vdd0
meas tran ttr when v(trk)=$&vhalf rise=1 td=$&t10
meas tran ttf when v(trk)=$&vhalf fall=1 td=$&t10
meas tran tbr when v(trkb)=$&vhalf rise=1 td=$&t10
meas tran tbf9 when v(trkb)=$&v90 fall=1 td=$&t10
meas tran tbf1 when v(trkb)=$&v10 fall=1 td=$&t10
meas tran trk_tr trig v(trk) val=$&v10 rise=1 td=$&t10 targ v(trk) val=$&v90 rise=1 td=$&t10
meas tran trk_tf trig v(trk) val=$&v90 fall=1 td=$&t10 targ v(trk) val=$&v10 fall=1 td=$&t10
meas tran trkb_tr trig v(trkb) val=$&v10 rise=1 td=$&t10 targ v(trkb) val=$&v90 rise=1 td=$&t10
let t_trk_r_ns = (ttr - t10) * 1e9
let t_trk_f_ns = (ttf - t10) * 1e9
let t_trkb_f_ns = ((tbf9 + tbf1) / 2 - t10) * 1e9
let t_trkb_r_ns = (tbr - t10) * 1e9
let trk_tr_ps = trk_tr * 1e12
let trk_tf_ps = trk_tf * 1e12
let trkb_tr_ps = trkb_tr * 1e12
let trkb_tf_ps = (tbf1 - tbf9) * 1e12
echo "t_trk_r_ns = $&t_trk_r_ns"
echo "t_trk_f_ns = $&t_trk_f_ns"
echo "t_trkb_f_ns = $&t_trkb_f_ns"
echo "t_trkb_r_ns = $&t_trkb_r_ns"
echo "trk_tr_ps = $&trk_tr_ps"
echo "trk_tf_ps = $&trk_tf_ps"
echo "trkb_tr_ps = $&trkb_tr_ps"
echo "trkb_tf_ps = $&trkb_tf_ps"
let tsamp = ttf - t10
meas tran tpr when v(pon)=$&vhalf rise=1 td=$&t10
meas tran tpf when v(pon)=$&vhalf fall=1 td=$&t10
meas tran tgr when v(gon)=$&vhalf rise=1 td=$&t10
meas tran tgf when v(gon)=$&vhalf fall=1 td=$&t10
let t_pon_r_ns = (tpr - t10) * 1e9
let t_pon_f_ns = (tpf - t10) * 1e9
let t_gon_r_ns = (tgr - t10) * 1e9
let t_gon_f_ns = (tgf - t10) * 1e9
echo "t_pon_r_ns = $&t_pon_r_ns"
echo "t_pon_f_ns = $&t_pon_f_ns"
echo "t_gon_r_ns = $&t_gon_r_ns"
echo "t_gon_f_ns = $&t_gon_f_ns"

* ---- held samples (5 ns), tracking samples (2.1 ns), pedestal at the sampling instant ----
let vdif = v(vgp) - v(vgn)
let vsdif = v(inp) - v(inn)
let held = vector(nrec)
let htrk = vector(nrec)
let pedp = vector(nrec)
let pedd = vector(nrec)
let k = 0
while k < nrec
  let th = (4 + k) * tper + 5e-9
  let tt = (4 + k) * tper + 2.1e-9
  let ts = (4 + k) * tper + tsamp
  meas tran vh find vdif at=$&th
  meas tran vt find vdif at=$&tt
  meas tran vhp find v(vgp) at=$&th
  meas tran vsd find vsdif at=$&ts
  meas tran vsp find v(inp) at=$&ts
  let held[k] = vh
  let htrk[k] = vt
  let pedp[k] = vhp - vsp
  let pedd[k] = vh - vsd
  if k = 0
    echo "$&vh" > held.txt
  else
    echo "$&vh" >> held.txt
  end
  let k = k + 1
end
let ped_p_mv_mean = mean(pedp) * 1e3
let ped_p_mv_sd = sqrt(mean((pedp - mean(pedp))^2)) * 1e3
let ped_d_mv_mean = mean(pedd) * 1e3
let ped_d_mv_sd = sqrt(mean((pedd - mean(pedd))^2)) * 1e3
echo "ped_p_mv_mean = $&ped_p_mv_mean"
echo "ped_p_mv_sd = $&ped_p_mv_sd"
echo "ped_d_mv_mean = $&ped_d_mv_mean"
echo "ped_d_mv_sd = $&ped_d_mv_sd"

* ---- DFT of a record: bins 1 .. nrec/2, fundamental in bin 61, HD2 in bin 6, HD3 in bin 55 ----
let nidx = vector(nrec)
let r = 0
while r < 2
  if r = 0
    let x = held - mean(held)
  else
    let x = htrk - mean(htrk)
  end
  let mag = vector(nrec / 2 + 1) * 0
  let b = 1
  while b <= nrec / 2
    let ph = 2 * pi * b * nidx / nrec
    let re = mean(x * cos(ph))
    let im = mean(x * sin(ph))
    let mag[b] = re * re + im * im
    let b = b + 1
  end
  let pfund = mag[61]
  let mag[61] = 0
  let pspur = vecmax(mag)
  if r = 0
    let sfdr_db = 10 * log10(pfund / pspur)
    let hd2_dbc = 10 * log10(mag[6] / pfund)
    let hd3_dbc = 10 * log10(mag[55] / pfund)
    let afund_mv = 2 * sqrt(pfund) * 1e3
  else
    let sfdr_trk_db = 10 * log10(pfund / pspur)
    let hd3_trk_dbc = 10 * log10(mag[55] / pfund)
  end
  let r = r + 1
end
echo "afund_mv = $&afund_mv"
echo "sfdr_db = $&sfdr_db"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "sfdr_trk_db = $&sfdr_trk_db"
echo "hd3_trk_dbc = $&hd3_trk_dbc"

* ---- boosted gate, device terminal voltages, junctions (both sides, whole record) ----
* Nets only (no device probe). For each device, over the record: |V(G)-V(S)|, |V(G)-V(D)|,
* |V(D)-V(S)|, |V(G)-V(B)|, and the forward bias of its source and drain junctions (NMOS: bulk VSS
* minus the diffusion; PMOS: the diffusion minus its n-well). The largest of each over all devices
* and both sides is printed, with the device that holds it (..._dev: the number in the table below,
* side p; side n adds 100). Also the boost and compensation caps (CB TOP-BOT, CK VG-KB) and the
* n-well TOP to the p-substrate.
* The kit's rating for the thin-oxide (1.2 V) devices: VGS <= 1.65 V at 125 C (process
* specification of the kit, sections 2.1 to 2.3); VDD is at most 1.32 V at the corners.
*   dev  name  type  D    G     S    B
*    1   MS    NMOS    vg   g     vin  vss
*    2   MPC   NMOS    vd   tk    g    vss
*    3   MB    NMOS    bot  g     vin  vss
*    4   MCB   NMOS    bot  tkb   vss  vss
*    5   MPD1  NMOS    g    vd    xx   vss
*    6   MPD2  NMOS    xx   tkb   vss  vss
*    7   MCT   PMOS    top  g     vd   top
*    8   MG    PMOS    g    pp    top  top
*    9   MPU   PMOS    pp   tk    vd   vd
*   10   MPS   NMOS    pp   tk    bot  vss
*   11   MPK1  PMOS    ka   tkb   vd   vd
*   12   MNK1  NMOS    ka   tkb   vss  vss
*   13   MPK2  PMOS    kb   ka    vd   vd
*   14   MNK2  NMOS    kb   ka    vss  vss
let e = vecmax(v(xp.g))
let vgate_max_v = max(e, vecmax(v(xn.g)))
echo "vgate_max_v = $&vgate_max_v"
let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let vgb_max_v = 0
let jfwd_max_v = -1
let cap_max_v = 0
let wsub_fwd_v = -1
let wsub_v = 0
let vgs_max_dev = 0
let vgd_max_dev = 0
let vds_max_dev = 0
let vgb_max_dev = 0
let jfwd_max_dev = 0
let side = 0
while side < 2
  if side = 0
    let vg = v(vgp)
    let vin = v(inp)
    let g = v(xp.g)
    let top = v(topp)
    let bot = v(xp.bot)
    let pp = v(xp.p)
    let xx = v(xp.x)
    let ka = v(xp.ka)
    let kb = v(xp.kb)
  else
    let vg = v(vgn)
    let vin = v(inn)
    let g = v(xn.g)
    let top = v(topn)
    let bot = v(xn.bot)
    let pp = v(xn.p)
    let xx = v(xn.x)
    let ka = v(xn.ka)
    let kb = v(xn.kb)
  end
  let vd = v(vdd)
  let vss = 0 * vd
  let tk = v(trk)
  let tkb = v(trkb)
  foreach dev 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $dev = 1
      let dd = vg
      let gg = g
      let ss = vin
      let bb = vss
      let pch = 0
    end
    if $dev = 2
      let dd = vd
      let gg = tk
      let ss = g
      let bb = vss
      let pch = 0
    end
    if $dev = 3
      let dd = bot
      let gg = g
      let ss = vin
      let bb = vss
      let pch = 0
    end
    if $dev = 4
      let dd = bot
      let gg = tkb
      let ss = vss
      let bb = vss
      let pch = 0
    end
    if $dev = 5
      let dd = g
      let gg = vd
      let ss = xx
      let bb = vss
      let pch = 0
    end
    if $dev = 6
      let dd = xx
      let gg = tkb
      let ss = vss
      let bb = vss
      let pch = 0
    end
    if $dev = 7
      let dd = top
      let gg = g
      let ss = vd
      let bb = top
      let pch = 1
    end
    if $dev = 8
      let dd = g
      let gg = pp
      let ss = top
      let bb = top
      let pch = 1
    end
    if $dev = 9
      let dd = pp
      let gg = tk
      let ss = vd
      let bb = vd
      let pch = 1
    end
    if $dev = 10
      let dd = pp
      let gg = tk
      let ss = bot
      let bb = vss
      let pch = 0
    end
    if $dev = 11
      let dd = ka
      let gg = tkb
      let ss = vd
      let bb = vd
      let pch = 1
    end
    if $dev = 12
      let dd = ka
      let gg = tkb
      let ss = vss
      let bb = vss
      let pch = 0
    end
    if $dev = 13
      let dd = kb
      let gg = ka
      let ss = vd
      let bb = vd
      let pch = 1
    end
    if $dev = 14
      let dd = kb
      let gg = ka
      let ss = vss
      let bb = vss
      let pch = 0
    end
    let id = $dev + 100 * side
    let e = vecmax(abs(gg - ss))
    if e > vgs_max_v
      let vgs_max_v = e
      let vgs_max_dev = id
    end
    let e = vecmax(abs(gg - dd))
    if e > vgd_max_v
      let vgd_max_v = e
      let vgd_max_dev = id
    end
    let e = vecmax(abs(dd - ss))
    if e > vds_max_v
      let vds_max_v = e
      let vds_max_dev = id
    end
    let e = vecmax(abs(gg - bb))
    if e > vgb_max_v
      let vgb_max_v = e
      let vgb_max_dev = id
    end
    if pch = 1
      let e = vecmax(max(dd - bb, ss - bb))
    else
      let e = vecmax(max(bb - dd, bb - ss))
    end
    if e > jfwd_max_v
      let jfwd_max_v = e
      let jfwd_max_dev = id
    end
  end
  let cap_max_v = max(cap_max_v, vecmax(abs(top - bot)))
  let cap_max_v = max(cap_max_v, vecmax(abs(vg - kb)))
  let wsub_fwd_v = max(wsub_fwd_v, vecmax(-top))
  let wsub_v = max(wsub_v, max(vecmax(abs(g)), vecmax(abs(top))))
  let side = side + 1
end
let vgs_over_rating_mv = (vgs_max_v - 1.65) * 1e3
* the earlier summary figures: the largest voltage between two terminals of a device or across a
* cap, over VDD; the largest net-to-substrate voltage (the boosted gate G or TOP)
let worst_pair_v = max(max(vgs_max_v, vgd_max_v), max(vds_max_v, cap_max_v))
let worst_pair_over_vdd_mv = (worst_pair_v - vdd0) * 1e3
let worst_sub_v = wsub_v
echo "vgs_max_v = $&vgs_max_v"
echo "vgs_max_dev = $&vgs_max_dev"
echo "vgd_max_v = $&vgd_max_v"
echo "vgd_max_dev = $&vgd_max_dev"
echo "vds_max_v = $&vds_max_v"
echo "vds_max_dev = $&vds_max_dev"
echo "vgb_max_v = $&vgb_max_v"
echo "vgb_max_dev = $&vgb_max_dev"
echo "jfwd_max_v = $&jfwd_max_v"
echo "jfwd_max_dev = $&jfwd_max_dev"
echo "cap_max_v = $&cap_max_v"
echo "wsub_fwd_v = $&wsub_fwd_v"
echo "vgs_over_rating_mv = $&vgs_over_rating_mv"
echo "worst_pair_v = $&worst_pair_v"
echo "worst_pair_over_vdd_mv = $&worst_pair_over_vdd_mv"
echo "worst_sub_v = $&worst_sub_v"

* ---- turn-on and turn-off of the boosted gate (period 10, side p) ----
let t0 = 10 * tper
let tm = t0 + 1.8e-9
let vgsp = v(xp.g) - v(inp)
meas tran vgs_trk find vgsp at=$&tm
let vgs90 = 0.9 * vgs_trk
meas tran ton trig v(trk) val=$&vhalf rise=1 td=$&t0 targ vgsp val=$&vgs90 rise=1 td=$&t0
meas tran toff trig v(trk) val=$&vhalf fall=1 td=$&t0 targ vgsp val=0.3 fall=1 td=$&tm
let vgs_trk_v = vgs_trk
let ton_ps = ton * 1e12
let toff_ps = toff * 1e12
echo "vgs_trk_v = $&vgs_trk_v"
echo "ton_ps = $&ton_ps"
echo "toff_ps = $&toff_ps"

* ---- boost cap recharge: VDD minus V(TOP,BOT) at the end of the last hold ----
let tend = tstop - 0.1e-9
let vcbp = v(topp) - v(xp.bot)
meas tran vcbend find vcbp at=$&tend
let vcb_loss_mv = (vdd0 - vcbend) * 1e3
echo "vcb_loss_mv = $&vcb_loss_mv"

* ---- supply of the pair: tail late in the last hold, power over the record ----
let th0 = tstop - 0.6e-9
let th1 = tstop - 0.1e-9
let tr0 = 4 * tper
meas tran itail avg i(vdd) from=$&th0 to=$&th1
meas tran iavg avg i(vdd) from=$&tr0 to=$&tstop
let i_tail_na = abs(itail) * 1e9
let p_uw = -iavg * vdd0 * 1e6
echo "i_tail_na = $&i_tail_na"
echo "p_uw = $&p_uw"

* ---- powered-down instance ----
meas tran ipdv avg i(vddpd) from=$&th0 to=$&th1
meas tran ipd avg i(vpdin) from=$&th0 to=$&th1
meas tran vpdg max v(xpd.g) from=$&tr0 to=$&tstop
let i_pd_na = abs(ipdv) * 1e9
let pd_leak_na = abs(ipd) * 1e9
let pd_g_mv = vpdg * 1e3
echo "i_pd_na = $&i_pd_na"
echo "pd_leak_na = $&pd_leak_na"
echo "pd_g_mv = $&pd_g_mv"
.endc
.end

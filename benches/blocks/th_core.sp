th_core block bench: power-switched follower pair with its bias (nets only)
* What it measures (the block design targets of the architecture, section 4 (budgets); not a locked row).
* Nets and ports only, no device probe: th_core is simulated from the netlist extracted from its
* layout once drawn, which renumbers its devices. The device figures (gm, vdss, ids) are in
* blk_th_core_devices (th_core_devices.sp), run with --schematic outside CI.
*   gain             differential dOUT/dVG from the 50 ns values of two full-scale DC windows
*   error_mv         |held at 5 ns - value at 50 ns| of the differential output, after a full-scale
*                    step each way (err_up_mv: -FS to +FS, err_dn_mv: +FS to -FS), one 50 ns window each
*   vbp_kick_mv      largest VBP excursion in the first window after a 780 ns stop (worst case)
*   fwd_max_mv       largest MF source-to-well forward bias, OUTP - WP and OUTN - WN, over the whole
*                    run (cold start, the three 50 ns windows and the eight 80 MS/s cycles); fwdp_max
*                    and fwdn_max give each side's peak and its time (at=)
*   well_fwd_mv      the same over the power-on and power-off edges of windows 1 and 2 only (fon1p,
*                    fon1n: power-on of window 1; fon2p, fon2n: of window 2; foff1p, foff1n, foff2p,
*                    foff2n: power-off of windows 1 and 2), each side and edge also printed in mV
*   mcs_vsd_min_v    VDD - OUT on the +FS side at the held instant (5 ns), the smaller of the two
*                    sides: MCS's source-to-drain voltage; its margin is this minus vdss(MCS), which
*                    blk_th_core_devices prints (mcs_vdss_v)
*   vg_drift_mv      the larger change of the held VGP, VGN from 5 to 50 ns of window 2 (leakage of
*                    SPD1, the followers' gates and the switch MS, off, onto Cs)
*   idd_on_ua, idd_off_ua  supply current powered on (10 to 50 ns of a window) and stopped, from tran
*   p80_mw           supply power over four 80 MS/s cycles (12.5 ns, 6.25 ns high), full-scale input
*   offset_mv        input-referred differential offset: mean of the two 50 ns values over the gain
*   also: drift_se_mv (single-ended held drift 5 to 50 ns, common mode), vbp_settle_ns (cold start:
*   VBP within 1 mV of its pre-window value), vg_reset_mv (VDD - VG just before a power-on at 80 MS/s)
* Conditions: benches/blocks/th_core.inc (the drawn phase generator and switches as its neighbours,
* cold start, 1 pF loads).
.lib cornerMOSlv.lib mos_tt
.include $ROOT/benches/blocks/th_core.inc

.save v(vdd) v(outp) v(outn) v(vgp) v(vgn) v(vbp) v(wp) v(wn) i(vdd)

.control
set num_threads=1
tran 10p 1068.75n 0 20p

let vd = v(outp) - v(outn)
let vgd = v(vgp) - v(vgn)
let idd = -i(vdd)
let fwdp = v(outp) - v(wp)
let fwdn = v(outn) - v(wn)
meas tran vddv find v(vdd) at=799n

* cold start: VBP within 1 mV of its value just before the first window
meas tran vbp_pre find v(vbp) at=799.9n
let thr = vbp_pre + 1e-3
meas tran t_vbp when v(vbp)=$&thr fall=1

* first window after the stop (t0 = 800 ns): VBP kick
meas tran vbp_min1 min v(vbp) from=800n to=850n
meas tran vbp_max1 max v(vbp) from=800n to=850n

* window 2 (t0 = 856.25 ns): -FS to +FS; OUTP is the +FS side
meas tran d5_up find vd at=861.25n
meas tran d50_up find vd at=906.25n
meas tran g50_up find vgd at=906.25n
meas tran p5_up find v(outp) at=861.25n
meas tran p50_up find v(outp) at=906.25n
meas tran outp_fs find v(outp) at=861.25n
meas tran vgp5 find v(vgp) at=861.25n
meas tran vgp50 find v(vgp) at=906.25n
meas tran vgn5 find v(vgn) at=861.25n
meas tran vgn50 find v(vgn) at=906.25n
meas tran iddon avg idd from=866.25n to=906.25n

* window 3 (t0 = 912.5 ns): +FS to -FS; OUTN is the +FS side
meas tran d5_dn find vd at=917.5n
meas tran d50_dn find vd at=962.5n
meas tran g50_dn find vgd at=962.5n
meas tran outn_fs find v(outn) at=917.5n

* source-to-well forward bias: power-on edges of windows 1 and 2, power-off edges of both
meas tran fon1p max fwdp from=800n to=804n
meas tran fon1n max fwdn from=800n to=804n
meas tran fon2p max fwdp from=856.25n to=860.25n
meas tran fon2n max fwdn from=856.25n to=860.25n
meas tran foff1p max fwdp from=850n to=856n
meas tran foff1n max fwdn from=850n to=856n
meas tran foff2p max fwdp from=906.25n to=912.25n
meas tran foff2n max fwdn from=906.25n to=912.25n
* and over the whole run, each side
meas tran fwdp_max max fwdp
meas tran fwdn_max max fwdn

* stopped (before window 1), and 80 MS/s (the last four cycles)
meas tran iddoff avg idd from=700n to=799n
meas tran idd80 avg idd from=1018.75n to=1068.75n
* VG reset just before the last power-on (t0 = 1056.25 ns, PON rises about 0.7 ns later)
meas tran vgrst find v(vgp) at=1056.4n

* figures (the larger of two: (a gt b)*a + (a le b)*b)
let gain = (d50_up - d50_dn) / (g50_up - g50_dn)
let offset_mv = (d50_up + d50_dn) / 2 / gain * 1e3
let err_up_mv = abs(d5_up - d50_up) * 1e3
let err_dn_mv = abs(d5_dn - d50_dn) * 1e3
let error_mv = (err_up_mv gt err_dn_mv) * err_up_mv + (err_up_mv le err_dn_mv) * err_dn_mv
let drift_se_mv = abs(p5_up - p50_up) * 1e3
let kdn = abs(vbp_min1 - vbp_pre)
let kup = abs(vbp_max1 - vbp_pre)
let vbp_kick_mv = ((kdn gt kup) * kdn + (kdn le kup) * kup) * 1e3
let vbp_settle_ns = t_vbp * 1e9
let onp = (fon1p gt fon2p) * fon1p + (fon1p le fon2p) * fon2p
let onn = (fon1n gt fon2n) * fon1n + (fon1n le fon2n) * fon2n
let offp = (foff1p gt foff2p) * foff1p + (foff1p le foff2p) * foff2p
let offn = (foff1n gt foff2n) * foff1n + (foff1n le foff2n) * foff2n
let well_fwd_on_p_mv = onp * 1e3
let well_fwd_on_n_mv = onn * 1e3
let well_fwd_off_p_mv = offp * 1e3
let well_fwd_off_n_mv = offn * 1e3
let wp = (onp gt offp) * onp + (onp le offp) * offp
let wn = (onn gt offn) * onn + (onn le offn) * offn
let well_fwd_mv = ((wp gt wn) * wp + (wp le wn) * wn) * 1e3
let fwd_max_mv = ((fwdp_max gt fwdn_max) * fwdp_max + (fwdp_max le fwdn_max) * fwdn_max) * 1e3
let sp = vddv - outp_fs
let sn = vddv - outn_fs
let mcs_vsd_min_v = (sp lt sn) * sp + (sp ge sn) * sn
let dgp = abs(vgp50 - vgp5)
let dgn = abs(vgn50 - vgn5)
let vg_drift_mv = ((dgp gt dgn) * dgp + (dgp le dgn) * dgn) * 1e3
let idd_on_ua = iddon * 1e6
let idd_off_ua = iddoff * 1e6
let p80_mw = idd80 * vddv * 1e3
let vg_reset_mv = (vddv - vgrst) * 1e3

print gain offset_mv error_mv err_up_mv err_dn_mv drift_se_mv
print vbp_kick_mv vbp_settle_ns
print fwd_max_mv well_fwd_mv well_fwd_on_p_mv well_fwd_on_n_mv well_fwd_off_p_mv well_fwd_off_n_mv
print mcs_vsd_min_v vg_drift_mv vg_reset_mv
print idd_on_ua idd_off_ua p80_mw
.endc
.end

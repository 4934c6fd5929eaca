th_core block bench: power-switched follower pair with its bias
* What it measures (the block design targets of the architecture, section 4 (budgets); not a locked row):
*   gain             differential dOUT/dVG from the 50 ns values of two full-scale DC windows
*   error_mv         |held at 5 ns - value at 50 ns| of the differential output, after a full-scale
*                    step each way (err_up_mv: -FS to +FS, err_dn_mv: +FS to -FS), one 50 ns window each
*   vbp_kick_mv      largest VBP excursion in the first window after a 780 ns stop (worst case)
*   well_fwd_mv      worst MF source-to-well forward bias OUT - W, each side, power-on and power-off edges
*   mcs_vsd_margin_mv  VDD - OUT - vdss(MCS) on the +FS side at the held instant (5 ns), worse side
*   idd_on_ua, idd_off_ua  supply current powered on (10 to 50 ns of a window) and stopped, from tran
*   p80_mw           supply power over four 80 MS/s cycles (12.5 ns, 6.25 ns high), full-scale input
*   offset_mv        input-referred differential offset: mean of the two 50 ns values over the gain
*   also: drift_se_mv (single-ended held drift 5 to 50 ns, common mode), vbp_settle_ns (cold start:
*   VBP within 1 mV of its pre-window value), cl_gm_ns (1 pF / gm of MF at the held instant),
*   vg_leak_mv (SPD1 off-current x 45 ns / 0.5 pF), vg_reset_mv (VDD - VG just before a power-on at 80 MS/s)
* Conditions: VDD and IREF ramp in 20 ns with CLK low (cold start), first window at 800 ns.
*   Windows (t0 = CLK rise, ns): 800 (-FS, 50 ns high), 856.25 (+FS, 50 ns), 912.5 (-FS, 50 ns),
*   then eight 80 MS/s cycles from 968.75 (+FS, -FS, ...). PON rises at t0+0.2 and falls at
*   t0+high+0.2; GON rises at t0+0.3 and falls at t0+high+0.1; the sampling switch (bench stand-in:
*   50 ohm source, ideal switch of 30 ohm) tracks from t0+0.3 to t0+2.2; edges 50 ps, PON and GON
*   through 100 ohm. FS: VG 0.275 V on one side, 0.025 V on the other (+-0.25 V differential).
*   IREF: 50 uA sink with 1 Mohm beside it. Load: 1 pF cap_cmim from each OUT to VSS.
.lib cornerMOSlv.lib mos_tt

** supply and reference
vdd VDD 0 pwl 0 0 20n {vdd}
iref IREF 0 pwl 0 0 20n 50u
rref IREF 0 1meg

** phases (bench stand-in for phasegen) and inputs (levels change 3 ns before each window)
vpon pon_s 0 pwl 0.000n 0 800.200n 0 800.250n {vdd} 850.200n {vdd} 850.250n 0 856.450n 0
+ 856.500n {vdd} 906.450n {vdd} 906.500n 0 912.700n 0 912.750n {vdd} 962.700n {vdd} 962.750n 0
+ 968.950n 0 969.000n {vdd} 975.200n {vdd} 975.250n 0 981.450n 0 981.500n {vdd} 987.700n {vdd}
+ 987.750n 0 993.950n 0 994.000n {vdd} 1000.200n {vdd} 1000.250n 0 1006.450n 0 1006.500n {vdd}
+ 1012.700n {vdd} 1012.750n 0 1018.950n 0 1019.000n {vdd} 1025.200n {vdd} 1025.250n 0 1031.450n
+ 0 1031.500n {vdd} 1037.700n {vdd} 1037.750n 0 1043.950n 0 1044.000n {vdd} 1050.200n {vdd}
+ 1050.250n 0 1056.450n 0 1056.500n {vdd} 1062.700n {vdd} 1062.750n 0
vgon gon_s 0 pwl 0.000n 0 800.300n 0 800.350n {vdd} 850.100n {vdd} 850.150n 0 856.550n 0
+ 856.600n {vdd} 906.350n {vdd} 906.400n 0 912.800n 0 912.850n {vdd} 962.600n {vdd} 962.650n 0
+ 969.050n 0 969.100n {vdd} 975.100n {vdd} 975.150n 0 981.550n 0 981.600n {vdd} 987.600n {vdd}
+ 987.650n 0 994.050n 0 994.100n {vdd} 1000.100n {vdd} 1000.150n 0 1006.550n 0 1006.600n {vdd}
+ 1012.600n {vdd} 1012.650n 0 1019.050n 0 1019.100n {vdd} 1025.100n {vdd} 1025.150n 0 1031.550n
+ 0 1031.600n {vdd} 1037.600n {vdd} 1037.650n 0 1044.050n 0 1044.100n {vdd} 1050.100n {vdd}
+ 1050.150n 0 1056.550n 0 1056.600n {vdd} 1062.600n {vdd} 1062.650n 0
vtrk trk 0 pwl 0.000n 0 800.300n 0 800.350n 1 802.200n 1 802.250n 0 856.550n 0 856.600n 1
+ 858.450n 1 858.500n 0 912.800n 0 912.850n 1 914.700n 1 914.750n 0 969.050n 0 969.100n 1
+ 970.950n 1 971.000n 0 981.550n 0 981.600n 1 983.450n 1 983.500n 0 994.050n 0 994.100n 1
+ 995.950n 1 996.000n 0 1006.550n 0 1006.600n 1 1008.450n 1 1008.500n 0 1019.050n 0 1019.100n 1
+ 1020.950n 1 1021.000n 0 1031.550n 0 1031.600n 1 1033.450n 1 1033.500n 0 1044.050n 0 1044.100n
+ 1 1045.950n 1 1046.000n 0 1056.550n 0 1056.600n 1 1058.450n 1 1058.500n 0
vinp inp_s 0 pwl 0.000n 0.275 797.000n 0.275 797.100n 0.025 853.250n 0.025 853.350n 0.275
+ 909.500n 0.275 909.600n 0.025 965.750n 0.025 965.850n 0.275 978.250n 0.275 978.350n 0.025
+ 990.750n 0.025 990.850n 0.275 1003.250n 0.275 1003.350n 0.025 1015.750n 0.025 1015.850n 0.275
+ 1028.250n 0.275 1028.350n 0.025 1040.750n 0.025 1040.850n 0.275 1053.250n 0.275 1053.350n
+ 0.025
vinn inn_s 0 pwl 0.000n 0.275 797.000n 0.275 797.100n 0.275 853.250n 0.275 853.350n 0.025
+ 909.500n 0.025 909.600n 0.275 965.750n 0.275 965.850n 0.025 978.250n 0.025 978.350n 0.275
+ 990.750n 0.275 990.850n 0.025 1003.250n 0.025 1003.350n 0.275 1015.750n 0.275 1015.850n 0.025
+ 1028.250n 0.025 1028.350n 0.275 1040.750n 0.275 1040.850n 0.025 1053.250n 0.025 1053.350n
+ 0.275
rpon pon_s PON 100
rgon gon_s GON 100

** sampling-switch stand-ins
rsp inp_s inp 50
rsn inn_s inn 50
ssp inp VGP trk 0 swm
ssn inn VGN trk 0 swm
.model swm sw vt=0.5 vh=0.01 ron=30 roff=1e13

** the cells
xdut VDD 0 VBP PON GON VGP VGN OUTP OUTN WP WN th_core
* the wells' junctions to the substrate, as the top level hangs them (spice/anaswitch_hold.spice)
xdwp WP 0 ddnwpsub w=54.6u l=5.42u
xdwn WN 0 ddnwpsub w=54.6u l=5.42u
xbias VDD 0 IREF VBP bias

** loads: 1 pF kit MIM per output
xclp OUTP 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcln OUTN 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

.save v(vdd) v(outp) v(outn) v(vgp) v(vgn) v(vbp) v(wp) v(wn) i(vdd)
.save @n.xdut.xmcsp.nsg13_lv_pmos[vdss] @n.xdut.xmcsn.nsg13_lv_pmos[vdss]
.save @n.xdut.xmfp.nsg13_lv_pmos[gm] @n.xdut.xspd1p.nsg13_lv_pmos[ids]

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
meas tran vdss_p find @n.xdut.xmcsp.nsg13_lv_pmos[vdss] at=861.25n
meas tran gmf find @n.xdut.xmfp.nsg13_lv_pmos[gm] at=861.25n
meas tran ispd1 find @n.xdut.xspd1p.nsg13_lv_pmos[ids] at=881.25n
meas tran iddon avg idd from=866.25n to=906.25n

* window 3 (t0 = 912.5 ns): +FS to -FS; OUTN is the +FS side
meas tran d5_dn find vd at=917.5n
meas tran d50_dn find vd at=962.5n
meas tran g50_dn find vgd at=962.5n
meas tran outn_fs find v(outn) at=917.5n
meas tran vdss_n find @n.xdut.xmcsn.nsg13_lv_pmos[vdss] at=917.5n

* source-to-well forward bias: power-on edges of windows 1 and 2, power-off edges of both
meas tran fon1p max fwdp from=800n to=804n
meas tran fon1n max fwdn from=800n to=804n
meas tran fon2p max fwdp from=856.25n to=860.25n
meas tran fon2n max fwdn from=856.25n to=860.25n
meas tran foff1p max fwdp from=850n to=856n
meas tran foff1n max fwdn from=850n to=856n
meas tran foff2p max fwdp from=906.25n to=912.25n
meas tran foff2n max fwdn from=906.25n to=912.25n

* stopped (before window 1), and 80 MS/s (the last four cycles)
meas tran iddoff avg idd from=700n to=799n
meas tran idd80 avg idd from=1018.75n to=1068.75n
* VG reset just before the last power-on (t0 = 1056.25 ns, PON rises at t0+0.2)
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
let mp = vddv - outp_fs - vdss_p
let mn = vddv - outn_fs - vdss_n
let mcs_vsd_margin_mv = ((mp lt mn) * mp + (mp ge mn) * mn) * 1e3
let idd_on_ua = iddon * 1e6
let idd_off_ua = iddoff * 1e6
let p80_mw = idd80 * vddv * 1e3
let cl_gm_ns = 1e-12 / gmf * 1e9
let vg_leak_mv = abs(ispd1) * 45e-9 / 0.5e-12 * 1e3
let vg_reset_mv = (vddv - vgrst) * 1e3

print gain offset_mv error_mv err_up_mv err_dn_mv drift_se_mv
print vbp_kick_mv vbp_settle_ns
print well_fwd_mv well_fwd_on_p_mv well_fwd_on_n_mv well_fwd_off_p_mv well_fwd_off_n_mv
print mcs_vsd_margin_mv cl_gm_ns vg_leak_mv vg_reset_mv
print idd_on_ua idd_off_ua p80_mw
.endc
.end

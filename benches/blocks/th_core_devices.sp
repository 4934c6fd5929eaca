th_core device bench: device figures of the followers and current sources (schematic only)
* Run with --schematic, outside CI (bench blk_th_core_devices; no row reads it): it probes th_core's
* devices by their schematic names (@n.xdut.xmcsp...), which a netlist extracted from the layout
* renumbers (one device a finger). The same conditions as blk_th_core (benches/blocks/th_core.inc),
* whose nets-only figures stand for these in the runs on the extracted core.
*   mcs_vdss_v        vdss of MCS on the +FS side at the held instant (5 ns; MCS+ in window 2, MCS-
*                     in window 3), the larger of the two: the figure that the nets-only
*                     mcs_vsd_min_v of blk_th_core, sfdr and function is compared with
*   mcs_vsd_margin_mv VDD - OUT - vdss(MCS) at those instants, the smaller side (what blk_th_core
*                     printed before its split)
*   mcs_ids_ua        drain current of MCS+ at the held instant of window 2 (I1, 4.5 x IREF by design)
*   mf_gm_ms, cl_gm_ns  gm of MF+ at that instant, and 1 pF / gm
*   vg_leak_mv        SPD1+ off-current 25 ns into window 2 x 45 ns / 0.5 pF (the held VG's droop
*                     from SPD1 alone)
.lib cornerMOSlv.lib mos_tt
.include $ROOT/benches/blocks/th_core.inc

.save v(vdd) v(outp) v(outn)
.save @n.xdut.xmcsp.nsg13_lv_pmos[vdss] @n.xdut.xmcsn.nsg13_lv_pmos[vdss]
.save @n.xdut.xmcsp.nsg13_lv_pmos[ids]
.save @n.xdut.xmfp.nsg13_lv_pmos[gm] @n.xdut.xspd1p.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 10p 1068.75n 0 20p

meas tran vddv find v(vdd) at=799n
* window 2 (t0 = 856.25 ns): OUTP is the +FS side; window 3 (t0 = 912.5 ns): OUTN is
meas tran outp_fs find v(outp) at=861.25n
meas tran outn_fs find v(outn) at=917.5n
meas tran vdss_p find @n.xdut.xmcsp.nsg13_lv_pmos[vdss] at=861.25n
meas tran vdss_n find @n.xdut.xmcsn.nsg13_lv_pmos[vdss] at=917.5n
meas tran imcs find @n.xdut.xmcsp.nsg13_lv_pmos[ids] at=861.25n
meas tran gmf find @n.xdut.xmfp.nsg13_lv_pmos[gm] at=861.25n
meas tran ispd1 find @n.xdut.xspd1p.nsg13_lv_pmos[ids] at=881.25n

* figures (the larger of two: (a gt b)*a + (a le b)*b)
let mcs_vdss_v = (vdss_p gt vdss_n) * vdss_p + (vdss_p le vdss_n) * vdss_n
let mp = vddv - outp_fs - vdss_p
let mn = vddv - outn_fs - vdss_n
let mcs_vsd_margin_mv = ((mp lt mn) * mp + (mp ge mn) * mn) * 1e3
let mcs_ids_ua = abs(imcs) * 1e6
let mf_gm_ms = gmf * 1e3
let cl_gm_ns = 1e-12 / gmf * 1e9
let vg_leak_mv = abs(ispd1) * 45e-9 / 0.5e-12 * 1e3

print mcs_vdss_v mcs_vsd_margin_mv mcs_ids_ua mf_gm_ms cl_gm_ns vg_leak_mv
.endc
.end

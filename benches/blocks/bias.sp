blk_bias: block bench of the follower bias (VBP) under the core's power-on load
* Measures (bias extracted from its layout in signoff's runs, its schematic with --schematic; one
* corner a run; figures printed as "name = number"; row bias_vbp_kick of signoff/bias.toml reads
* vbp_kick_mv):
*   vbp_kick_mv     largest |VBP - VBP just before the window| inside the first 50 ns window after
*                   a 780 ns stop (the worst case: the decap has had the whole stop to settle)
*   vbp_kick_dn_mv, vbp_kick_up_mv  the two directions of that excursion
*   vbp_settle_ns   cold start: time from 0 at which VBP is first within 1 mV of its pre-window value
*   vbp_v           VBP just before the window; vbp_w2_kick_mv: the kick in the second window, 6.25 ns
*                   after the first ends (80 MS/s spacing, the decap not yet back)
*   idd_off_ua      the bias's own current while stopped (the fixtures have their own supply)
* Conditions: VDD and IREF ramp in 20 ns (cold start); IREF 50 uA sink with 1 Mohm beside it (the
* specification's reference). VBP's load is th_core's VBP side as kit devices, both halves, operated
* as in the IP (benches/blocks/core_side.inc: MCS and MRCS on VBP, MF, MR, SPD1, MWP, Cs with SPD2,
* the well's ballast and diode, 1 pF on each OUT). PON and GON come through 50 ohm with 100 ps 10-90 % edges (125 ps ramps), timed
* to the phase generator's block bench at typical: PON rises 0.735 ns and falls 0.727 ns after CLK's
* rise and fall, GON rises 0.817 ns and falls 0.596 ns after them. Each VG is driven through 100 ohm
* (the sampling switch's on-resistance order) from a source that stays at VDD until TRK's rise (0.941
* ns), falls in 0.3 ns to the input (0.275 V on the + side, 0.025 V on the -, full scale), and returns
* to VDD as PON falls (SPD1 resets it). Two windows: t0 = 800 ns (50 ns high) and t0 = 856.25 ns.
* Probes nets and ports only (the extracted bias renumbers its devices).

.lib cornerMOSlv.lib mos_tt
.include ../../build/xschem/bias.spice

** supply and reference; the fixtures' own supply VDDF follows VDD
vdd VDD 0 pwl 0 0 20n {vdd}
vddf VDDF 0 pwl 0 0 20n {vdd}
iref IREF 0 pwl 0 0 20n 50u
rref IREF 0 1meg
xdut VDD 0 IREF VBP bias

** phases: window 1 t0 = 800 ns (falls 850 ns), window 2 t0 = 856.25 ns (falls 906.25 ns)
vpon pons 0 pwl 0 0 800.6725n 0 800.7975n {vdd} 850.6645n {vdd} 850.7895n 0
+ 856.9225n 0 857.0475n {vdd} 906.9145n {vdd} 907.0395n 0
rpon pons PON 50
vgon gons 0 pwl 0 0 800.7545n 0 800.8795n {vdd} 850.5335n {vdd} 850.6585n 0
+ 857.0045n 0 857.1295n {vdd} 906.7835n {vdd} 906.9085n 0
rgon gons GON 50
vvgp vgps 0 pwl 0 {vdd} 800.941n {vdd} 801.241n 0.275 850.727n 0.275 851.027n {vdd}
+ 857.191n {vdd} 857.491n 0.275 906.977n 0.275 907.277n {vdd}
rvgp vgps VGP 100
vvgn vgns 0 pwl 0 {vdd} 800.941n {vdd} 801.241n 0.025 850.727n 0.025 851.027n {vdd}
+ 857.191n {vdd} 857.491n 0.025 906.977n 0.025 907.277n {vdd}
rvgn vgns VGN 100

** th_core's VBP side, both halves (benches/blocks/core_side.inc)
.include $ROOT/benches/blocks/core_side.inc
xsp VDDF 0 VBP PON GON VGP OUTP WP core_side
xsn VDDF 0 VBP PON GON VGN OUTN WN core_side

.control
set num_threads=1
tran 10p 920n 0 20p
meas tran vbp_pre find v(vbp) at=799.9n
meas tran vbpmin1 min v(vbp) from=800n to=850n
meas tran vbpmax1 max v(vbp) from=800n to=850n
meas tran vbp_pre2 find v(vbp) at=856.2n
meas tran vbpmin2 min v(vbp) from=856.25n to=906.25n
meas tran vbpmax2 max v(vbp) from=856.25n to=906.25n
let thr = vbp_pre + 1e-3
meas tran t_vbp when v(vbp)=$&thr fall=1
meas tran iddoff avg i(vdd) from=700n to=799n
let vbp_kick_dn_mv = abs(vbp_pre - vbpmin1) * 1e3
let vbp_kick_up_mv = abs(vbpmax1 - vbp_pre) * 1e3
let vbp_kick_mv = (vbp_kick_dn_mv gt vbp_kick_up_mv) * vbp_kick_dn_mv + (vbp_kick_dn_mv le vbp_kick_up_mv) * vbp_kick_up_mv
let k2dn = abs(vbp_pre2 - vbpmin2) * 1e3
let k2up = abs(vbpmax2 - vbp_pre2) * 1e3
let vbp_w2_kick_mv = (k2dn gt k2up) * k2dn + (k2dn le k2up) * k2up
let vbp_settle_ns = t_vbp * 1e9
let vbp_v = vbp_pre
let idd_off_ua = -iddoff * 1e6
print vbp_kick_mv vbp_kick_dn_mv vbp_kick_up_mv vbp_w2_kick_mv vbp_settle_ns vbp_v idd_off_ua
.endc
.end

# Review table

The project's answer to each finding of the design review of the plan (DR1 to DR15), and to each
case of the second review of the plan (R2-n) and of the third (R3-n). For each: what the design does about it, and the
test or run that shows it, or "open" with the part that will close it. The rows DR1 to DR10 and
R2-1 give figures from the schematic of an earlier landing unless they say otherwise; the third
section names schematic or extracted for each. "CI" is the `signoff run` of `.ci/run` (all corners
and mismatch samples of each row).

| ID | finding | what the design does | shown by | status |
|---|---|---|---|---|
| DR1 | each power-on kicks the bias node | MCS 72/0.4 um and MRCS 12/0.4 um (small gate charge at I1 = 225 uA); VBP decap 1600/2 um to VDD, 48 x the switched gate area; VBP is IREF's diode node with no series resistance | settle prints vbp_kick_mv and vbp_drift_mv: 2.0 mV and 0.67 mV at typical (`make sim BENCH=settle`); the held differential error 5 to 50 ns is 0.005 mV; function's first sample after the 1 us stop: 3.1 mV, the gain error of its level; power at 20 MS/s in CI | met at typical; corners in CI; the model carries VBP's kick per window and its recovery (q 0.20 mV, tau 71 ns at typical, fitted from the levels block run of the model_fit bench), so 80 MS/s, 20 MS/s and the first window after a stop differ |
| DR2 | no headroom for the current source at the slow corner | I1 = 225 uA with MF 150/0.26 um (VSG 0.46 V typical) and MCS vdss 0.19 V | sfdr and function print mcs_vsd_margin_mv: 306 mV at typical; blk_th_core 116 mV at slow_cold and 128 mV at ss, 1.08 V, 100 C (`--at`) | met; at the crossings blk_th_core_devices gives 115.7 mV at ss MOS with bcs passives and 128.8 mV at ss, 1.08 V, 100 C (schematic, `make crossings`), and sfdr of the whole IP its least mcs_vsd_min_v 0.298 V there (extracted) |
| DR3 | the function row needs a gain budget | MF at 2 x minimum L (gm/gds 64), MCS at 3 x (gm/gds 69): core gain 0.975 | function prints gain: 0.9625 for the whole IP at typical, max error 9.4 mV against 15 mV; blk_th_core gain 0.971 at slow_cold | met at typical; every corner in CI (function row) |
| DR4 | the SFDR terms add in amplitude | differential core, bootstrapped switch sized against leakage droop (B3 in the design notes) | sfdr 82.7 dB at typical; blk_bootswitch switch alone 93.1 / 96.3 / 77.1 dB (typical / slow_cold / fast_hot); sfdr at every corner in CI | met at typical; the datasheet's error budget splits noise, distortion, settling and supply injection at each corner from the model_fit bench in the CI run (THD -96.9 / -83.5 / -79.5 dBc, model) |
| DR5 | floating n-well capacitance left out; source-to-well forward bias | the wells WP and WN are ports of th_core; the top level hangs the kit's n-well diode ddnwpsub on each, sized from the drawn wells (153.03 um2, 88.18 um a side); a 0.10 pF MIM ballast on each well keeps N x C_well near C_L (design notes T7); MWP pulls each well to VDD while powered down; N = 6 | th_core_well_forward (blk_th_core, extracted core and bias): 108.3 / 107.0 / 102.1 mV at typical / slow_cold / fast_hot (`signoff run signoff/th_core.toml`); 91.7 to 109.9 mV at the five crossings and settle's well_fwd_mv 73.3 to 94.8 mV there (`make crossings`, extracted) | met with 90 mV to spare on the drawn wells (see DR13, R3-5) |
| DR6 | the reset from VDD is on the coth branch | model/anaswitch_hold.sv comes down from VDD on the coth branch a + s coth(r t + arcoth((V(0) - a)/s)), uses the tanh form only between a - s and a + s, and a ramp below a | tests/test_model_fit.py: the coth branch against a numerical integration of C_L dV/dt = I1 - k (V - a)^2 from VDD (above a + s), the tanh form from below a + s, the ramp from below a, and the tanh form failing from above; docs/model_settling.png (levels block run against the fitted branch, typical, extracted) | done |
| DR7 | the fault plan would not have caught | fault_well_tied_vdd (the wells tied to VDD at the top level, aimed at the gain row) and fault_layout_well_merged (MF+'s well merged with the VDD well in the layout script, caught by lvs), each a patch under tests/faults/ applied to a copy (DR12) | the faults check of `signoff run` in CI | four built and caught in the CI run: also fault_switch_too_wide (bootswitch's MS at 128 um; model_function_typical, 27.3 mV against 8.3 mV on a scratch run of model_fit at typical) and fault_logic_enable_phase (logic_bench) |
| DR8 | the noise budget was optimistic | Cs 0.5 pF; budget SNR 59 dB | the model_fit bench's .noise estimates in the CI run, each named: kT/C 102.8 / 96.6 / 118.2 uV and the follower with MCS 130.0 / 119.4 / 151.7 uV rms differential, SNR 60.28 / 60.92 / 58.99 dB (typical / slow_cold / fast_hot, estimates); the model bench's SNDR over 4096 points 60.3 dB at typical | at the budget: the SNR estimate is 58.99 dB at fast_hot against the 59 dB budget (0.01 dB under), more elsewhere; the stretch row model_sndr (60.3 dB at typical) has room; an estimate, as the specification says |
| DR9 | one settle window for two directions | one 50 ns power-on window per direction, each after cycles at the opposite full scale | settle.txt has one line per direction; scripts/measure.py takes the worse (tests in tests/test_measure.py) | done |
| DR10 | CI time | every run starts from an operating point with CLK low and at most four lead-in cycles (function starts cold, as its row says); signoff runs the mismatch samples in parallel | the README lists each bench's wall time from the CI run | done for this landing |

## Second review of the plan

| ID | case | what the design does | shown by | status |
|---|---|---|---|---|
| R2-1 | the burst sequencer's strobe has no defined edge: the held output is valid from 5.0 ns after CLK rises until GON falls, a flop on CLK's falling edge races GON and PON, and zero-delay RTL with a model that keeps its old value hides the race | the phase generator makes GON fall 0.596 / 0.811 / 0.526 ns after CLK falls (typical / slow_cold / fast_hot; 0.435 ns at the fastest crossing, ff, 1.32 V, 0 C; was 0.088 ns at fast_hot before DR15); GON's fall lets Cs's bottom plate float, and PON's fall then pulls the held node to VDD, so the valid window ends there; the rule for the sequencer: capture is CLK's falling edge, sent to the ADC with no flop, its arrival constrained to precede GON's fall at every corner and checked with real delays in the logic bench | blk_phasegen prints t_gon_fall_ns at each corner; the row gon_after_clk holds it at 0.4 ns or more | built: rtl/thctl.sv sends th_clk on as adc_strobe with no flop; the logic bench checks that the ADC's capture at adc_strobe's fall reads each held sample within 1 mV of the model's (the model's output leaves the held value at GON's fall, a fitted parameter); the routed thctl's STA gives the two ports' falling edges 0.0156 ns apart at most (row thctl_strobe_edge, at most 0.1 ns), and the datasheet gives the ADC 0.3 ns of the 0.4 ns |

## Third review: repairs (R3-1 to R3-5) and the second round of the plan's review (DR11 to DR15)

"Extracted" is th_core and bias from their layouts (layout/CELL.tcl), extracted by `make extract`
with parallel fingers merged (design notes L9, L10), with phasegen and bootswitch on their
schematics; "schematic" is every cell from xschem. "CI run" is the `signoff run` inside `.ci/run`
named in the README; "crossings" is `make crossings` (build/crossings/summary.md) on the same cells.

| ID | case | what the design does | shown by | status |
|---|---|---|---|---|
| R3-1 | settling at fast_hot 0.829 mV of 1 mV, from the sampling switch's off-leakage | the cause was the pedestal: it left the low side's held node at -6 mV, so the off switch (gate at VSS) sat at 0 V gate drive with 31 mV across it and pushed 11.4 nA into the node; a longer switch leaks more in this kit. Pedestal compensation in bootswitch: a 12 fF MIM from VG to a delayed copy of TRKB (design notes B6, B7) | settle at typical / slow_cold / fast_hot: 0.036 / 0.096 / 0.134 mV extracted (CI run), 0.025 / 0.060 / 0.152 mV schematic (README's schematic run); the crossings 0.011 to 0.420 mV (the most at ss, 1.08 V, 100 C, extracted); sfdr rose with it (fast_hot 73.7 to 79.9 dB, schematic). settle prints t_settle_1mv_ns: 1.96 to 4.35 ns at the crossings (extracted) | met: at most 0.5 mV at every corner and crossing |
| R3-2 | the nominal SFDR record is odd-symmetric, so HD2 says nothing about matching | the row sfdr_mismatch: the sfdr bench with 5 fixed-seed mismatch samples at fast_hot, each at least 54 dB; sfdr prints hd2_dbc and hd3_dbc | the CI run: 80.08 to 80.95 dB over the 5 seeds (extracted); 79.73 to 80.47 dB on the schematic (README's schematic run) | met |
| R3-3 | the crossings ran only for the block benches; passives can't be set apart | crossings/anaswitch_hold.crossings.toml, outside signoff/ and CI, with five corners of its own (ss 1.08 V 100 C; ff 1.08 V 100 C; ff 1.32 V 0 C; ss MOS with bcs passives; ff MOS with wcs passives); `make crossings` runs each block bench, settle and sfdr once at each and writes a table with each run's wall time | the README's crossings table (extracted core) | done; nothing stops working; at ss MOS with bcs passives sfdr falls to 70.1 dB (HD3), inside the 54 dB row |
| R3-4 | the bootstrapped switch overshoots VDD and forward-biases junctions at its edges | blk_bootswitch prints each device's largest Vgs, Vgd, Vds, gate-to-bulk and junction forward bias from nets; the compensation inverter's load doubled where it kicked over VDD (design notes B8) | blk_bootswitch, schematic, at 3 corners and 5 crossings: Vgs 1.391 V, Vgd 1.378 V, Vds 1.378 V at most (ff, 1.32 V, 0 C), gate-to-bulk 1.51 V, forward bias 0.113 V (ss MOS with bcs passives) | stated against the kit's rating for its thin-oxide devices, VGS <= 1.65 V at 125 C (the kit's process specification, sections 2.1 to 2.3; no Vds rating, drain breakdown at least 2.0 V NMOS, 2.2 V PMOS): 0.26 V inside; the forward bias of about 0.11 V for tens of ps is not mended |
| R3-5 | the MF source-to-well forward bias rests on a zero-bias well estimate | with DR13: WP and WN are ports; the kit's n-well diode on each from the drawn wells; the 0.10 pF MIM ballast (T7) | th_core_well_forward in signoff/th_core.toml (extracted core and bias): 108.3 / 107.0 / 102.1 mV; crossings 91.7 to 109.9 mV (blk_th_core) and 73.3 to 94.8 mV (settle) | met, budget 0.2 V |
| DR11 | extraction renames devices, so device probes void the runs | the benches that CI runs probe nets only (MCS margin as VDD - V(OUT) at the held instants); gm, vdss and ids moved to blk_th_core_devices, run with `--schematic` outside CI | every row bench runs on the extracted core in the CI run; blk_th_core_devices at the crossings (`make crossings`) | done |
| DR12 | a fault in a drawn cell's schematic never reaches the simulated netlist | fault_well_tied_vdd patches the hand-written top (spice/anaswitch_hold.spice, which each deck includes) and aims at the gain row of the offset bench; fault_layout_well_merged patches layout/th_core.tcl with build = "make layout", caught by lvs | worked out first: offset bench at typical, gain 0.844 with the fault against 0.9648 without (per-finger extraction), 0.94 the row; lvs "the ports VDD and WP are shorted" (`signoff run signoff/th_core.toml --only faults`); in the CI run the gain row gave 0.839 to 0.847 with the fault, and lvs the same short | caught in CI |
| DR13 | the floating wells' capacitance vanishes on extraction | as R3-5: diodes at the top level sized from the drawn wells, w = 40.29 um, l = 3.798 um a side (w l = 153.03 um2, 2 (w + l) = 88.18 um), the calculation beside them | as R3-5 | met |
| DR14 | the model's SFDR match rests on spurs 83 dB down | the model has a noise switch (off for the SFDR record, on for the 4096-point SNDR); its distortion is fitted from the switch and core together (the levels run, held at 5 ns, and a 38.75 MHz tracking run at ten times tighter tolerances), never from the sfdr row's record; the model bench runs both sides on that record and prints both largest-spur bins | the CI run: model_sfdr_match 1.18 dB (model 99.13, transistors 100.31 dB), model_spur_bin 0 (bin 6, HD2, on both sides); the tolerance study, a scratch run of the sfdr deck at typical (extracted core): 100.31 dB at the configuration's options, 99.80 dB with reltol, abstol, vntol and chgtol ten times tighter (HD2 in bin 6 both times, phase within 0.1 rad), two runs at reltol 1e-6 stopped with timestep too small | met at typical; the transistor SFDR moved 0.51 dB, over the 0.5 dB aim by 0.01 dB (the match holds against either figure); the model is 12.9 dB pessimistic at fast_hot (design notes M9) |
| DR15 | the ADC's capture edge races the power-down | a delay line of four inverters in phasegen between CLK's inverse and the PON/GON taps delays both edges alike; the track timer's tap stays ahead, so the sampling instant does not move (design notes P4, P5) | the row gon_after_clk (blk_phasegen.t_gon_fall_ns >= 0.4 ns) in the CI run: 0.596 / 0.811 / 0.526 ns (schematic block bench); 0.435 to 0.929 ns at the crossings; PON's width error -13.6 to 26.7 ps; T_trk 1.83 to 2.86 ns | met; the window ends at GON's fall, so PON now rises 0.54 to 1.11 ns after CLK (crossings): the plan's 0.3 ns budget for that delay no longer holds, and the settle and sfdr rows carry it |

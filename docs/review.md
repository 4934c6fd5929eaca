# Review table

The project's answer to each finding of the design review of the plan (DR1 to DR25), and to each
case of the second review of the plan (R2-n), of the third (R3-n) and of the fourth (R4-n). For each: what the design does about it, and the
test or run that shows it, or "open" with the part that will close it. The rows DR1 to DR10 and
R2-1 give figures from the schematic of an earlier landing unless they say otherwise; the third
section names schematic or extracted for each. "CI" is the `signoff run` of `.ci/run` (all corners
and mismatch samples of each row).

| ID | finding | what the design does | shown by | status |
|---|---|---|---|---|
| DR1 | each power-on kicks the bias node | MCS 72/0.4 um and MRCS 12/0.4 um (small gate charge at I1 = 225 uA); VBP decap 1600/2 um to VDD, 48 x the switched gate area; VBP is IREF's diode node with no series resistance | settle prints vbp_kick_mv and vbp_drift_mv: 2.0 mV and 0.67 mV at typical (`make sim BENCH=settle`); the held differential error 5 to 50 ns is 0.005 mV; function's first sample after the 1 us stop: 3.1 mV, the gain error of its level; power at 20 MS/s in CI | met at typical; corners in CI; the model carries VBP's kick per window and its recovery (q 0.20 mV, tau 71 ns at typical, fitted from the levels block run of the model bench in the CI run named in the README), so 80 MS/s, 20 MS/s and the first window after a stop differ |
| DR2 | no headroom for the current source at the slow corner | I1 = 225 uA with MF 150/0.26 um (VSG 0.46 V typical) and MCS vdss 0.19 V | sfdr and function print mcs_vsd_margin_mv: 306 mV at typical; blk_th_core 116 mV at slow_cold and 128 mV at ss, 1.08 V, 100 C (`--at`) | met; at the crossings blk_th_core_devices gives 115.7 mV at ss MOS with bcs passives and 128.8 mV at ss, 1.08 V, 100 C (schematic, `make crossings`), and sfdr of the whole IP its least mcs_vsd_min_v 0.298 V there (extracted) |
| DR3 | the function row needs a gain budget | MF at 2 x minimum L (gm/gds 64), MCS at 3 x (gm/gds 69): core gain 0.975 | function prints gain: 0.9625 for the whole IP at typical, max error 9.4 mV against 15 mV; blk_th_core gain 0.971 at slow_cold | met at typical; every corner in CI (function row) |
| DR4 | the SFDR terms add in amplitude | differential core, bootstrapped switch sized against leakage droop (B3 in the design notes) | sfdr 82.7 dB at typical; blk_bootswitch switch alone 93.1 / 96.3 / 77.1 dB (typical / slow_cold / fast_hot); sfdr at every corner in CI | met at typical; the datasheet's error budget splits noise, distortion, settling and supply injection at each corner from the model bench in the CI run named in the README (THD -93.8 / -82.1 / -82.6 dBc, model); the switch's own row is bootswitch_sfdr (DR20) |
| DR5 | floating n-well capacitance left out; source-to-well forward bias | the wells WP and WN are ports of th_core; the top level hangs the kit's n-well diode ddnwpsub on each, sized from the drawn wells (153.03 um2, 88.18 um a side); a 0.10 pF MIM ballast on each well keeps N x C_well near C_L (design notes T7); MWP pulls each well to VDD while powered down; N = 6 | th_core_well_forward (blk_th_core, extracted core and bias): 108.3 / 107.0 / 102.1 mV at typical / slow_cold / fast_hot (`signoff run signoff/th_core.toml`); 91.7 to 109.9 mV at the five crossings and settle's well_fwd_mv 73.3 to 94.8 mV there (`make crossings`, extracted) | met with 90 mV to spare on the drawn wells (see DR13, R3-5) |
| DR6 | the reset from VDD is on the coth branch | model/anaswitch_hold.sv comes down from VDD on the coth branch a + s coth(r t + arcoth((V(0) - a)/s)), uses the tanh form only between a - s and a + s, and a ramp below a | tests/test_model_fit.py: the coth branch against a numerical integration of C_L dV/dt = I1 - k (V - a)^2 from VDD (above a + s), the tanh form from below a + s, the ramp from below a, and the tanh form failing from above; docs/model_settling.png (levels block run against the fitted branch, typical, extracted) | done |
| DR7 | the fault plan would not have caught | fault_well_tied_vdd (the wells tied to VDD at the top level, aimed at the gain row) and fault_layout_well_merged (MF+'s well merged with the VDD well in the layout script, caught by lvs), each a patch under tests/faults/ applied to a copy (DR12) | the faults check of `signoff run` in CI | five built and caught in the CI run named in the README: also fault_switch_too_wide (bootswitch's MS at 128 um; model_function_typical 29.14 mV against 15), fault_logic_enable_phase (logic_bench) and fault_macro_trk_crossed (lvs); the two circuit faults now planted in the layout scripts (DR16) |
| DR8 | the noise budget was optimistic | Cs 0.5 pF; budget SNR 59 dB | the model bench's .noise estimates in the CI run named in the README: kT/C 102.2 / 96.0 / 117.4 uV and the follower with MCS 129.8 / 119.2 / 151.4 uV rms differential, SNR 60.28 / 60.92 / 58.99 dB (typical / slow_cold / fast_hot, estimates); the model's SNDR over 4096 points 60.3 / 61.0 / 59.0 dB | at the budget: the SNR estimate is 58.99 dB at fast_hot against the 59 dB budget (0.01 dB under), more elsewhere; the stretch row model_sndr (60.3 dB at typical) has room; an estimate, as the specification says |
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

## Fourth review: the whole IP drawn (DR16 to DR20) and repairs R4-1 to R4-5

"Extracted" is the drawn macro: its top cell extracted by Magic with the four leaves as instances
(layout/extract_top.tcl, scripts/top_netlist.py), over each leaf's own extraction. "CI run" is the
`.ci/run` on a fresh clone of commit 6776182 that the README names; "crossings" is `make crossings`
at commit 5efc71c on the same cells.

| ID | case | what the design does | shown by | status |
|---|---|---|---|---|
| DR16 | drawing the rest strands both circuit faults | fault_well_tied_vdd strapped in layout/anaswitch_hold.tcl (each well track down its gap to the VDD lane) and in the hand-written top; fault_switch_too_wide as MS at 128 um in layout/bootswitch.tcl and its schematic; both with build = "make layout extract", so the copy's macro and extraction are remade | the faults check in the CI run: gain 0.8365 to 0.8433 against 0.94 (0.842 at typical in a patched copy beforehand, `signoff sim ... offset`); model_function_typical 29.14 mV against 15 | both caught in CI on the drawn macro |
| DR17 | listing the flat macro as the only cell breaks the benches | the four leaves stay listed with their own extractions; the level above them is build/extracted_own/anaswitch_hold_top.spice (`make extract`), which benches/dut.inc includes: the top cell's straps and coupling (100.9 fF in 55 capacitors), the leaves as instances in the hand-written top's port order, and the kit's ddnwpsub on WP, WN, TOPP and TOPN sized from the drawn wells (scripts/well_area.py: a rectangle with the well's area and perimeter); the probed inner nets are labelled in the top cell; the hand-written top is the macro's lvs schematic and the schematic view's top (`make schematic-view`) | every row of signoff/anaswitch_hold.toml in the CI run on the drawn macro at every corner; settle's well_fwd_mv 88.3 / 82.5 / 84.4 mV | done; no row reads "met on the schematic" |
| DR18 | CI would pass 30 minutes | one model command bench at every corner in place of model and model_fit; the five small configurations start when the models configuration enters its fault phase and run beside it; one sfdr run on the macro timed first (258 s wall for six runs side by side at typical) | the CI run: `make check` 1639 s (27.3 minutes); the repeats at 028a167 and bebbdbf 1626 s and 1566 s; each bench's wall time in the README | met, with 41 s to spare (54 s and 114 s in the repeats) |
| DR19 | the interleaved sketch powered a stopped pair, and its skew could not hold | the macro keeps TRK and TRKB on one driver (phasegen's) with equal-length straps to both switches, the shape that the pair's shared tree will take | layout/anaswitch_hold.tcl (the script refuses switch pins that are not mirror images) | the pair's own issue, later |
| DR20 | the switch's row was tighter than its budget | bootswitch's own configuration with the row bootswitch_sfdr (held-VG SFDR of the pair >= 72 dB at every corner), the switch driven by kit CMOS drivers of phasegen's sizes and loaded by kit-device copies of th_core's input side, on its extraction with the kit's diode on TOP | the CI run: 88.3 / 75.9 / 86.4 dB; crossings 72.5 to 93.7 dB (the least at ss, 1.08 V, 100 C) | met |
| R4-1 | the model's SFDR at fast_hot was 68.1 dB against the transistors' 81.0 | the model's window loop counts each window's phases from its own CLK rise, and an output still charging keeps charging into the next window until GON rises; alpha from the recharge itself (design notes M9, M10); rows model_sfdr_match_corners and model_spur_bin at slow_cold and fast_hot | the CI run: delta 1.42 / 0.09 / 0.56 dB, both largest spurs in bin 55 at every corner; make model-test's grid check (alpha / 3 on 10 ps and 7 ps grids) | met |
| R4-2 | SFDR 70.1 dB at ss MOS with bcs passives, cause not traced | a scratch run of that crossing's sfdr deck on the drawn macro reading the same record later and the held VG at several times (design notes R2) | output HD3 -70.78 / -70.54 / -70.27 dBc read at 5.0 / 5.5 / 6.0 ns: not settling; VG HD3 -86.9 dBc tracking, -74.6 just held, -66.2 at 5 ns: set after the sampling instant, with the shortest track window (fast timer, slow MOS) | traced; not mended (the fix, the track timer after the delay line, moves every corner's timing); 70.8 dB on the drawn macro, 16.8 dB inside the row |
| R4-3 | blk_th_core drove the core through an ideal 30 ohm switch and stand-in phases | blk_th_core's neighbours are the drawn phase generator, both bootstrapped switches and bias (their own extractions), CLK through 50 ohm with 100 ps edges; blk_bias loads the drawn bias with th_core's VBP side as kit devices; blk_bootswitch drives the switch through kit CMOS drivers | the CI run: th_core_well_forward 91.2 / 91.6 / 84.7 mV; bias_vbp_kick 1.94 / 1.58 / 2.41 mV | done; the core's own settling at ss, 1.08 V, 100 C, 0.425 mV, is over its 0.3 mV budget line now that the real power-on delay is in the bench (README, crossings) |
| R4-4 | two routines computed SFDR | scripts/spectrum.py is the one coherent spectrum: scripts/measure.py's figures and the model bench's both call it; model/spectrum.py removed | tests/test_spectrum.py (known answers, unequal spurs in both orders, a stored fast_hot record, missing and garbled records that must fail) in `make test` | done |
| R4-5 | CI time on the drawn macro | as DR18 | as DR18 | met: 1639 s |


## Fourth round: the time-interleaved pair (DR21 to DR25)

Figures from the CI run named in the README (`.ci/run` on a fresh clone; the pair's rows on the
drawn pair: its top cell extracted over the leaves' own extractions) unless a row names another run.

| ID | finding | what the design does | shown by | status |
|---|---|---|---|---|
| DR21 | CI has no room for the pair | one pair_sfdr run timed on the drawn pair first (201 s CPU at typical, `signoff sim ... pair_sfdr --corner typical --samples 0`); one transient per corner and seed carries the calibration part and the record, the skew from each channel's phase in it; the pair's decks take 10 ps output steps with a 50 ps (pair_sfdr, pair_settle) or 200 ps (pair_function, pair_power) step ceiling, each checked once against a 10 ps ceiling at typical (design notes Q1); the channel's function, power and phasegen block benches lift the 10 ps ceiling only in stretches where nothing switches, their figures the same to the printed digits (design notes C1 to C6); make check starts the pair's configuration and the drawn blocks' ones when the channel's configuration reaches its faults | CI wall and CPU time in the README | see the README's CI times |
| DR22 | a short track brings back design note R2 | phasegen_ti's PON rises one gate after CLK (d_on 0.18 to 0.35 ns), its falling edge after a four-inverter line | blk_phasegen_ti: PON leads the sampling instant by 2.39 to 2.47 ns at the corners with MCLK at 45 % and CLKA at 0.3 ns (at least 2.38 ns at the crossings), GON falls 0.54 to 0.92 ns after CLK (0.47 ns at ff_cold); each channel's HD3 printed by pair_sfdr | met in the block bench; pair_sfdr in CI |
| DR23 | the skew plan timed the wrong edge | the sampling path (MCLK's fall, TB = NAND(MCLK, EN), MN16, MP17, TRKB's strap, MPD1, MPD2, G) sized with its reasons beside the devices (xschem/phasegen_ti.sch); phasegen_ti's row times G's fall in drawn switch pairs loaded as in the pair | phasegen_ti_skew over 5 seeds at every corner; sigma of the difference 1.43 ps at slow_cold over 20 seeds (budget 0.45 ps), about 0.8 ps of it from the switch's MPD1 and MPD2 (design notes PT) | open: phasegen_ti_skew misses (attempt 1 in signoff/pending); pair_skew_mismatch on the pair's record holds |
| DR24 | unequal window delays and a small calibration step leave a gain image | calibration at +-0.2165 V differential from windows of the same transient, a lead-in window a channel before each part (design notes Q2); the benches at the late end, CLKA 0.30 ns and CLKB 0.25 ns | pair_sfdr prints image_dbc and each channel's gain and HD3; pair_sfdr_mismatch at slow_cold | rows in CI |
| DR25 | stops, restarts and the stopped state had no row | pair_function: cold power-up, 16 levels a channel, 1 us stops with MCLK running and stopped, the early end (0.1 ns); rows pair_function_typical, pair_function, pair_trk_pulses, pair_stopped_current; the planted fault fault_phasegen_ti_no_reset (the latch without its reset) | the rows and the fault in CI | rows in CI |

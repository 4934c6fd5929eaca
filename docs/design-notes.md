# Design notes: failures met on the way

One entry a failure: what was seen (figure, bench, corner), the cause, the fix, the figure after.
Each entry says whether its figures are from the schematic (xschem netlists; up to T7 with
estimated wire and well loads, since removed) or from the extracted th_core and bias (the layout and
extraction entries, L1 to L10), from the block benches (`make sim BENCH=blk_...`, i.e. `signoff sim signoff/anaswitch_hold.toml
blk_CELL --corner C`) or from scratch runs of a block, as each entry says. Scratch runs are not
in the repository.

## phasegen

### P1. CLK to PON too slow
- Seen: d0 = 0.475 ns (CLK rise to PON rise), blk_phasegen, typical; the settling budget gives the
  phase generator 0.3 ns.
- Cause: six stages from CLK to PON, a delta of two L = 0.25 um inverter pairs (about 180 ps) and
  a separate NAND plus inverter for GON.
- Fix: a large first inverter (the 50 ohm source drives it easily); GON as one sized NOR of the
  inverted first tap and the late tap; delta taken from the extra stages of the PON path.
- After: d0 = 0.248 ns at typical (0.367 ns at slow_cold: still over 0.3 ns there, see open items
  in the README).

### P2. Track pulse too long
- Seen: T_trk = 3.81 ns, blk_phasegen, typical (target 2.2 ns).
- Cause: a small sense inverter at L = 0.26 um took 0.93 ns to switch once the RC node crossed
  mid-rail.
- Fix: resized sense chain with a regenerative NMOS (MFB) across the delay resistor; R1 retuned.
- After: 2.19 ns.

### P3. Track pulse spread over the corners too wide
- Seen: with a balanced sense inverter, T_trk 2.08 / 3.03 / 1.57 ns at typical / slow_cold /
  fast_hot, blk_phasegen: centred at 2.2 ns, slow_cold would reach about 3.21 ns (limit 3.2 ns).
- Cause: at ss, 1.08 V, 0 C the sense inverter sits between both thresholds on the slow RC ramp,
  and its delay doubles. A keeper PMOS did not help; a wider MFB loaded the node more.
- Fix: a wide, N-strong sense inverter (N 12 um, P 3 um) that trips near 0.42 VDD: that fraction
  rises at ss and falls at ff, partly cancelling the gate delays.
- After: 2.19 / 2.77 / 1.93 ns (x1.26 / x0.88 of typical).

### P4. GON fell only 0.088 ns after CLK's fall (DR15)
- Seen: t_gon_fall_ns 0.116 / 0.167 / 0.088 at typical / slow_cold / fast_hot, blk_phasegen; the
  held output is valid until GON falls and the ADC captures on CLK's fall.
- Cause: GON = NOR(CKB, D2B) falls one gate after the first tap.
- Fix: a delay line of four inverters (two at L 0.45 um, P/N 4:1 so both edges see one delay, one
  at L 0.3 um, a driver) between CKB and the PON/GON taps; AT stays ahead of it, so T_trk does not
  move, and becomes the third input of the track NAND: with GON now outlasting CLK, YY resets
  (about 0.3 ns after CLK falls at ff) while GON is still high, and TRK would pulse at power-down.
- After: t_gon_fall_ns 0.596 / 0.811 / 0.526 (typical / slow_cold / fast_hot), 0.929 / 0.676 /
  0.435 at slow_cold --at temp=100 / fast_hot --at vdd=1.08 / fast_hot --at temp=0 (the fastest);
  pon_width_err_ps -7.5 / 9.7 / -0.2 and 26.7 / -9.7 / -13.6; blk_phasegen, schematic.

### P5. The later power-on cost settling at the slow, hot crossing
- Seen: with the first delay line (L 0.55 um, GON falling 0.49 ns after CLK at ff, 1.32 V, 0 C)
  settle at slow_cold --at temp=100 gave 0.603 mV, against 0.076 mV on the earlier cells (settle,
  schematic; both with the pedestal compensation removed gave the same, scratch runs).
- Cause: an inverter line is twice as slow at ss, 1.08 V, 100 C as at ff, 1.32 V, 0 C, which sets
  it; GON rose 1.48 ns after CLK instead of 0.62 ns, and the follower and well tail that starts at
  GON's rise (about 0.4 ns time constant there, differential through the two sides' unequal wells)
  had 0.86 ns less before the 5 ns read. An RC line (rppd and MIM, two stages) spread as much in a
  scratch run: its sensing inverters on slow ramps set the spread.
- Fix: the line trimmed to L 0.45 um (35 ps over the 0.4 ns at ff, 1.32 V, 0 C) and the late tap
  MP5/MN5 3/1.5 um (GON 56 to 130 ps after PON instead of 95 to 220 ps): GON rises 0.17 ns sooner
  at the slow, hot crossing.
- After: 0.373 mV there (settle, schematic); thr_gap_rise_ps 29.8 at ff, 1.32 V, 0 C (blk_phasegen).

## phasegen layout

Figures from blk_phasegen and settle on the extracted phase generator (`signoff sim ... --corner
C`), as each entry says.

### P6. Magic wrote the track timer's rppd without its EXTBlock
- Seen: build/layout/phasegen.gds as Magic wrote it has no EXTBlock (111/0) over R1, the marker
  by which the kit's DRC deck and Magic's reading of the GDS tell an rppd from plain poly
  (`signoff help drawn` lists it among the kit's traps).
- Cause: Magic's GDS output style for the kit has no EXTBlock layer.
- Fix: scripts/add_extblock.py adds one EXTBlock rectangle over each rppd's pSD and copies every
  other record byte for byte; `make layout` runs it for the cells in EXTBLOCK (phasegen:1, the
  number of resistors it must find) and removes the GDS if the count differs (tests in
  tests/test_add_extblock.py).
- After: signoff/phasegen.toml's drc and lvs pass with R1 as one rppd.

### P7. The drawn wiring made PON 79 ps later at the slow, hot crossing
- Seen: with the schematic's wire estimates out and the drawn phase generator extracted, PON rose
  79 ps later at ss, 1.08 V, 100 C, and settle there gave 0.514 mV against P5's 0.373 mV (settle,
  extracted phase generator, the rest as then; runs of branch helper/phasegen).
- Cause: the delay line's drawn wiring and its next stages' gates load the first two inverters
  (L 0.45 um, the slowest of the line) more than the estimates did; the slow, hot crossing, where
  an inverter line is twice as slow as at ff, 1.32 V, 0 C, shows it most (P5).
- Fix: the delay line's first two stages at L 0.4 um (MPL1, MNL1, MPL2, MNL2), in the schematic
  and layout/phasegen.tcl.
- After: PON back within the settling margin at the slow, hot crossing, with 88 ps to spare on
  gon_after_clk at ff, 1.32 V, 0 C (blk_phasegen, extracted, with the top's wire estimates as
  loads). On the drawn macro, `make crossings` at commit 5efc71c gives gon_after_clk 0.456 ns at
  ff_cold (blk_phasegen, extracted).

## phasegen_ti (the pair's phase generator)

Figures from blk_phasegen_ti (two phase generators from one MCLK, each driving a drawn switch pair
with th_core's input side): on the schematic through a scratch configuration naming the xschem
netlist, or on the extracted cell (`signoff sim signoff/phasegen_ti.toml blk_phasegen_ti --corner
C`), as each entry says; "sensitivity runs" are scratch runs of that bench at slow_cold with no
mismatch, one device of channel A moved by the kit's 1-sigma L (2 nm) or delvto; "Monte Carlo"
runs are scratch runs of the same deck with the kit's mismatch switched off (mm_ok=0) outside the
devices named, seeds 1 to N. Scratch runs are not in the repository.

### PT1. The first windows after the bench's power-up sampled early
- Seen: with every supply ramped in 2 ns, channel A's first sampling instant came 0.46 ps before
  the later ones (4.5 ps with the first window 8.5 ns after the ramp): g_skew_ps 0.465 with no
  mismatch, typical, schematic.
- Cause: the switches' BOT rises with TOP through the boost capacitor as VDD ramps, and MCB (0.5/0.5
  um, weak on purpose) lets it down with about 3 ns; for tens of ns the capacitor holds less than
  VDD and G starts lower (TOP 1.1967 V 14 ns after the ramp, 1.1992 V in steady state).
- Fix: only the two phase generators' supplies ramp (their power-up is what the bench tests); the
  switches and the th_core fixtures start from the operating point with BOT, G and X at VSS, as
  after a long stop (.ic); A0 and B0 are warm-up windows, out of the skew.
- After: g_skew_ps 0.005 with no mismatch (typical, schematic and extracted); windows A1 to B2
  within 0.01 ps of each other.

### PT2. TRK fell only 14 ps before TRKB rose
- Seen: trkb_skew_ps 14.3, typical, schematic, the first sizes (phasegen: 49 ps); the switch
  expects MPU to turn MG off before MPD2 pulls G down.
- Cause: TRK's driver I15 hung on TB, the sampling path's own node, with a 6 um NMOS: one stage
  fewer than TRKB, but a slow one.
- Fix: TRK from its own retiming NAND (TK = NAND(MCLK, EN)) and I15's NMOS at 32.5 um; TB drives
  I16 alone.
- After: 35.9 ps at typical, 46.2 at slow_cold, 32.2 at fast_hot, 28.6 to 50.2 ps at the
  crossings (extracted); TOP stays within 36 mV of VDD at the sampling edge.

### PT3. The sampling path's mismatch: the 0.45 ps difference is out of reach
- Seen: sigma of channel B's sampling instant minus A's at slow_cold, first sizes, schematic
  (Monte Carlo, 16 seeds): 1.24 ps with mismatch in phasegen_ti alone, 1.01 ps in the switches alone,
  0.89 ps in the switches' MPD1 and MPD2 alone. The budget of the architecture, section 12, is
  0.45 ps for the whole path (design review DR23).
- Cause: the kit's mismatch model moves every device's L by a 2 nm sigma whatever its area
  (sg13g2_moslv_mismatch.lib, dl_mm), and one device with m fingers has one draw. In an NMOS at L
  0.13 um the reverse short-channel Vt cancels it (MN16: 0.05 ps); in a PMOS at L 0.13 to 0.18 it
  is about 1 % of the stage's drive whatever its width. The path has two PMOS edges, MCLK's fall
  at the retiming gate (MPT1) and TRKB's rise (MP17), each 0.40 to 0.50 ps for 1 sigma of L at
  every size tried (sensitivity runs): MP17 is self-loaded (at 64/0.15 um, 5 % more W moved it 0.04
  ps), and from L 0.13 to 0.25 with twice the area the three path devices went from 1.09 to 0.81
  ps of difference. A one-stage path (TRKB straight from a NAND) would put TRK's fall after TRKB's
  rise (PT2), and a pass gate from MCLK to TRK is not static CMOS.
- Fix (as far as it goes): PMOS stages at L 0.18 and 2.5 um fingers, the NMOS stage wide, TB
  relieved of I15 (PT2). Estimate (sensitivity runs, schematic): MPT1 0.44, MP17 0.43, MN16 0.22 ps,
  every other device under 0.08 ps: 0.66 ps a channel, 0.93 ps for the difference.
- After: extracted, slow_cold, 20 seeds (`signoff sim signoff/phasegen_ti.toml blk_phasegen_ti
  --corner slow_cold --samples 20 -j 2`): sigma of the difference 1.43 ps, g_skew_ps 0.10 to 3.00
  (5 of 20 over 1.5). The same sampling path before PT6's two sizes (other devices numbered
  otherwise, so other draws): 1.71 ps; Monte Carlo on that extraction, 20 seeds: phasegen_ti alone
  1.20 ps, the switches alone 1.01 ps (MPD1 and MPD2 alone 0.80 ps), th_core's fixtures and the
  capacitors under 0.01 ps. `signoff run signoff/phasegen_ti.toml`: the row phasegen_ti_skew fails
  (7 of 15 seeds over 1.5 ps, worst 2.995 ps at slow_cold). Open: the switch's MPD1 and MPD2 alone
  exceed the budget (bootswitch is not changed here), and each PMOS stage of this path keeps about
  0.4 ps a channel under the kit's L mismatch.

### PT4. TRKB fell 324 ps after TRK rose, with the large TRKB driver
- Seen: trkb_lag_ps 324 at slow_cold (schematic) with MP17 96/0.25 um, MP16 8 um and an 8 um
  NMOS stack in TB's NAND: MPD2 holds G low for that long while MPC and MG lift it.
- Cause: MP17's 24 um2 of gate on TBB, lifted by an 8 um MP16 after a slow TB fall.
- Fix: MP17 65/0.18 um, MP16 and MN17 15 um, the NAND's stack 15 um a device, EN's driver 7.5/5 um.
- After: 57 ps at typical, 89 ps at slow_cold, 39 to 89 ps at the crossings (extracted; phasegen
  83 ps at slow_cold).

### PT5. Magic's generator drew one device's cell over another's
- Seen: layout/phasegen_ti.tcl, Magic DRC 343 (bent gates, poly and diffusion spacing) around the
  PON path: MN4 (2 fingers of 1.5 um) drawn as MN17's 6 fingers of 2.5 um, MP5 as MP16, MN5 as MNK1.
- Cause: Magic's toolkit names a generated cell by a 30-bit hash of its parameters' values in which
  the first values (w, nf) fold away; two different devices got one name, and the later one
  redrew the cell that both placed.
- Fix: layout/gates.tcl's rows_draw: with DEVTAG set (phasegen_ti), each device's name joins its
  parameters (a cell of its own); after drawing, every device's cell is checked against its w, l
  and nf (an error otherwise). phasegen sets no DEVTAG: its GDS is unchanged.
- After: Magic DRC 0; the kit's deck, lvs and pex pass (signoff/phasegen_ti.toml).

### PT6. GON fell only 0.43 ns after CLK at the fast, cold crossing
- Seen: t_gon_fall_ns 0.4305 at ff_cold (make crossings' blk_phasegen_ti, extracted), 31 ps over
  design review DR15's 0.4 ns.
- Cause: the stretch NOR's series pull-up (8 um) lifted SB soon after the delay line's CKL fell.
- Fix: that pull-up at 4 um (MPS1, MPS2); MN2 at L 0.25 um, since the slower SB cut thr_gap_fall
  to 15 ps at ff_cold and PON's fall must stay after GON's.
- After: 0.470 ns at ff_cold, 0.537 at fast_hot, 0.653 at typical, 0.920 at slow_cold; thr_gap_fall
  18.9 ps at ff_cold, 37.7 at typical (extracted).

## bootswitch

### B1. Bottom plate of the boost capacitor pulled below VSS
- Seen: in the classic topology (MB gated by the boosted gate, MCB on TRKB), BOT fell to -0.38 V at
  turn-on and 1.58 V appeared across device pairs, blk_bootswitch, typical.
- Cause: the boost capacitor's charge flowed into the gate before anything held BOT.
- Fix: MPC (NMOS, VDD to the gate, gate TRK) precharges the gate to about VDD - Vth, so the boost
  capacitor supplies only the last 0.4 V; MB widened to 4 um.
- After: BOT stays within 70 mV of its rail.

### B2. MB gated by TRK, and MCB from a level-shifted gate copy
- Seen: with MB gated by TRK, BOT rose to IN before the gate did, so TOP reached VDD + IN with the
  gate at 0: 1.43 V gate-to-drain on MCT. With MCB driven from a clocked inverter off the boosted
  gate, its output floated and was kicked to 1.41 V (0.24 V forward bias). Both blk_bootswitch,
  typical.
- Cause: the order of the edges at turn-on; a floating inverter output.
- Fix: both dropped; MCB is a weak 0.5/0.5 um NMOS on TRKB.
- After: steady-state pairs within VDD (edge overshoots are listed as open in the README).

### B3. Switch leakage droop at fast_hot
- Seen: sfdr of the held differential VG 73.4 dB at fast_hot with MS 20 um, blk_bootswitch; it was
  119 dB while still tracking (2.1 ns) and fell to 80.8 dB at 2.4 ns and 74.6 dB at 5 ns.
- Cause: off-leakage of the wide switch between the sampling instant and the held read-out.
- Fix: MS 16/0.13 um (R_on 43 to 47 ohm at typical).
- After: 77.1 dB at fast_hot, 93.1 dB at typical.

### B4. Boost PMOS turned off late
- Seen: TOP dipped 0.115 V below VDD at turn-off with MPU at 1 um, blk_bootswitch.
- Cause: P pulled up slowly, so MG stayed on while the gate was pulled down.
- Fix: MPU 2 um.
- After: 0.094 V.

### B5. Operating point at slow_cold
- Seen: the block bench's operating point failed gmin and source stepping at slow_cold and fell
  back to a transient start (a silent fall-back, see the tool notes).
- Cause: the bench's held nodes float with the switch off.
- Fix: .nodeset on the bench's VGP and VGN.
- After: a clean operating point at every corner.

### B6. Switch off-leakage drooped the final value at fast_hot (R3-1)
- Seen: settle 0.903 mV at fast_hot (this tree before the fix; 0.829 mV on earlier cells). A
  scratch copy of the run with 0 V sources in series with each device on the held nodes: the
  held node of the side at 0.025 V input sat at -6.3 mV, and MS pushed 11.4 nA into it from 5 to
  50 ns (+0.71 mV), while the other side's MS gave 0.08 nA; MF's gate current (3 to 5 nA) and
  SPD1's (1 nA) were alike on both sides.
- Cause: the sampling pedestal (-27 mV at ff in blk_bootswitch) puts the low side's held node at
  VSS, so MS, gate at VSS, sits at 0 V gate drive with 31 mV across it. A longer switch would not
  help: the kit's LV NMOS leaks more at longer L (0.46 nA/um at L 0.13 um, 1.5 nA/um at 0.2 um,
  ff, 100 C, 30 mV, gate at 0; scratch DC sweep), and a narrower one raises R_on.
- Fix: pedestal compensation: CK (cap_cmim 2.8 x 2.8 um) from VG to KB, TRKB delayed by two
  minimum inverters, so a fixed, linear kick of about CK VDD / C_VG lands after MS is off.
- After: settle 0.162 / 0.086 / 0.035 mV at fast_hot / slow_cold / typical, 0.373 / 0.150 / 0.012 mV
  at slow_cold --at temp=100 / fast_hot --at vdd=1.08 / fast_hot --at temp=0 (schematic, with the
  phase generator of P4 and P5); blk_bootswitch at fast_hot: pedestal -1.2 mV (was -27.5),
  held-VG SFDR 83.1 dB (was 77.1); sfdr of the whole IP 79.9 dB at fast_hot (73.7 dB before),
  101.3 dB at typical (86.0 dB before), schematic.

### B7. First compensation cap too small
- Seen: CK 2.4 x 2.4 um left 0.398 mV at fast_hot (settle, schematic, with the new phase
  generator): MS still 5.6 nA (scratch run as B6).
- Cause: with the new phase generator the low side's held node came out 6 mV lower at 5 ns (its
  track window is 0.37 ns shorter and TRK falls 3 ps slower at fast_hot; the two were not
  separated), so 9 fF, which lifts it by about 19 mV, left it 12 mV under IN.
- Fix: CK 2.8 x 2.8 um (about 12 fF).
- After: 0.213 mV at fast_hot with the first delay line, MS 3.3 nA; 0.162 mV with the final one.

### B8. The compensation inverter's output kicked over VDD (R3-4)
- Seen: blk_bootswitch, now printing each device's largest Vgs, Vgd, Vds, gate-to-bulk and
  junction forward bias from nets: KA (between the two compensation inverters) reached 0.115 V
  over VDD at slow_cold, the largest junction forward bias of the cell (MPK1's drain), and 69 mV
  over VDD at typical.
- Cause: TRKB's 50 ps edge couples through MPK1/MNK1's gate-drain overlap into a node loaded only
  by a minimum inverter.
- Fix: the second inverter (MPK2/MNK2) 2/1 um, twice the load on KA.
- After: KA 58 mV over VDD at typical; the largest forward bias is MPU's or MCT's again (TOP dips
  under VDD and P overshoots it at the switch's edges, as before this change: 0.101 V at fast_hot
  then, 0.100 V now). Over 3 corners and 3 crossings: Vgs 1.391 V, Vgd 1.378 V, Vds 1.378 V at most
  (ff, 1.32 V, 0 C), gate-to-bulk 1.497 V (MS, fast_hot), forward bias 0.109 V (slow_cold), all
  from blk_bootswitch on the schematic. The kit's rating for its thin-oxide devices is VGS <= 1.65 V
  at 125 C (its process specification, sections 2.1 to 2.3); it gives no Vds rating, only drain
  breakdown of at least 2.0 V (NMOS) and 2.2 V (PMOS). Not mended further: 0.26 V inside the
  rating, and 0.11 V of forward bias for tens of ps passes no current worth a design change.

## th_core and bias

### T1. Current source in triode at the slow corner
- Seen: first sizing I1 = 400 uA, MF 120/0.26 um, MCS 60/0.4 um (scratch sweep with an ideal well):
  at ss, 1.08 V, 0 C the VSD margin of MCS was 14 mV and the gain 0.958.
- Cause: 400 uA needs an impractically wide MCS for a 0.1 V vdss, and MF's VSG left too little room.
- Fix: I1 = 225 uA (mirror 4.5 x IREF) and MF 150/0.26 um (VSG 0.46 V at typical).
- After: margin 116 mV and gain 0.971 at slow_cold, blk_th_core.

### T2. VBP kick over budget
- Seen: with the decap at exactly 30 x the switched gate area (2304 um^2) and MCS 80/0.4 um, the
  kick was 3.04 mV at typical and 3.74 mV at fast_hot, blk_th_core (budget 3 mV).
- Cause: the gate charge that MCS and MRCS return at each power-on (DR1).
- Fix: decap 1600/2 um (3200 um^2, 48 x) and MCS 72 um.
- After: 1.95 mV at typical, 2.41 mV at fast_hot, blk_th_core; 2.0 mV in the settle bench of the
  whole IP at typical.

### T3. Accumulation-mode decap
- Seen: a decap with its gate at VDD and its well at VBP gave an 8.3 mV kick at typical (scratch).
- Cause: far less capacitance per area than an inverted channel at this bias.
- Fix: inversion-mode PMOS, gate on VBP, source, drain and well on VDD.
- After: as T2.

### T4. Resistor between the diode and VBP
- Seen: a 1.2 kohm rppd between the diode and VBP slowed the recovery after the kick (scratch).
- Cause: the recovery time constant becomes C_VBP (R + 1/gm).
- Fix: a 12 ohm rsil link (the two pins IREF and VBP are one net; xschem gives a net one port
  name, so the link joins them).
- After: as T2.

### T5. Power-down switch leakage moved the held node
- Seen: SPD1 at 2/0.2 um moved the held VG by 0.25 mV in 45 ns at fast_hot, blk_th_core.
- Cause: off-current of the PMOS with 1 V across it at 100 C.
- Fix: SPD1 1/0.3 um.
- After: 0.083 mV. VG then ends 12 mV short of VDD at slow_cold before the next power-on, which the
  reset does not need.

### T6. Forward bias of MF's source over its well near the limit
- Seen: 183 mV at typical with N = 5, blk_th_core (budget 0.2 V).
- Cause: when VG falls at power-on, MF's gate-to-well capacitance pulls the well down, and MR
  drives the lighter well faster than MF drives OUT.
- Fix: N = 6 (MR 25/0.26 um); N = 7.5 gave only 182 to 171 mV at ff, 1.32 V, 0 C (scratch).
- After: 174 mV at typical in blk_th_core, 140 mV in the settle bench of the whole IP at
  typical. Not closed: it depends on the estimated well capacitance (half of it gives 226 mV); the
  drawn wells settle it.
- On the drawn core (with the 0.10 pF ballast CWM on each well, and the wells' diodes sized from
  the drawn 153 um2 and 88 um a side, about half the estimate): 108.0, 106.6 and 102.0 mV at
  typical, slow_cold and fast_hot (blk_th_core on the extracted core, th_core_well_forward), and
  91.7 to 109.5 mV at the five crossings (blk_th_core, crossings configuration, extracted core).

### T7. The well slewed ahead of OUT once the wells became ports with the kit's diode
- Seen: with WP and WN as ports of th_core and the kit's n-well diode ddnwpsub (w = 54.6 um,
  l = 5.42 um, estimate) on each in place of the 77 fF cparasitic, blk_th_core printed a forward
  bias of 0.196 V at typical on the schematic (budget 0.2 V).
- Cause: the diode's junction capacitance at its reverse bias (the well sits near VDD while powered
  down) is well below the 77 fF zero-bias estimate, so N x C_well < C_L: the replica MR slews its
  lighter well faster than MF slews OUT, and OUT trails the well by more (T6).
- Fix: a MIM ballast CWMP/CWMN (cap_cmim 8.2 x 8.2 um, about 0.10 pF) from each well to VSS, so that
  N x C_well is near C_L again. 6 x 6 um gave 0.137 V and 9.5 x 9.5 um 0.085 V (scratch runs,
  blk_th_core, typical, schematic).
- After: 0.103 V at typical (blk_th_core, schematic), the off-state figure 3.2 mV, gain 0.964
  (offset bench, typical, mismatch sample 1, schematic), current at 80 MS/s 0.493 mA (blk_th_core).

## th_core layout

Figures from `make layout` (Magic's DRC count it prints) and `signoff run signoff/th_core.toml
--only drc,lvs,pex` (the kit's KLayout deck, Magic and netgen), as each entry says.

### L1. Wells of different nets too close, and via pads under minimum area
- Seen: the first placement (no wiring yet): KLayout NW.b1, NBL.c and NBL.d between MR's and MF's
  wells (1.0 um apart), and M2.d (Metal2 area under 0.144 um2) on 4 via pads.
- Cause: until wired, each island is a net of its own, and the kit derives nBuLay under every
  well wider than about 3 um, whose rules ask more than NW.b1; a via1 on a via2 leaves a Metal2
  pad of 0.2 x 0.29 um.
- Fix: every floating island 2.0 um from its neighbours; stacked vias get a 0.4 um square pad on
  each metal between; gate vias sit on a finger's own gate contact (a via between two contacts
  left 0.03 um notches in Metal2: Magic M2.b, 96).
- After: no NWell or Metal2 finding.

### L2. The kit's via procedures drew nothing
- Seen: "Via3 width must be at least 0.2um" for most vias, and no via in the GDS.
- Cause: the procedures read the box in the current display units; with Magic's units left at
  microns, a 0.2 um box reads as 0.001.
- Fix: `units internal` after loading the cell; coordinates are rounded onto the 5 nm grid.
- After: every via drawn.

### L3. TopMetal1 width and notch on the capacitors' plates
- Seen: KLayout TM1.a (9) and TM1.b (1) at the top-plate tabs and joins.
- Cause: TopVia1's own TopMetal1 pad stuck 0.03 um out of the 1.64 um tab, and joins narrower
  than the plates, or ending 0.035 um short of them, left notches.
- Fix: each tab covers the via's pad; joins as wide as the plates and ending on their edges.
- After: no TopMetal1 finding.

### L4. Via4 too near the MIM (Magic's rules only)
- Seen: Magic's DRC, MIM.i "Via4 cannot contact MiM cap bottom plate" (9), with the bottom-plate
  Via4 in the plates' 0.6 um margin; the kit's KLayout deck passed it.
- Cause: Magic's rules keep Via4 0.81 um from the MIM.
- Fix: each bottom plate gets a small Metal5 tab outward, and Via4 lands there, 1.3 um from the MIM.
- After: Magic's DRC 0, KLayout's drc clean, lvs matches (29 devices, 13 nets), pex written.

### L5. The well fault shorted more than the well
- Seen: the first patch for fault_layout_well_merged (an NWell bridge from MF+ a's island to the
  VDD well, 11.2 um wide) failed lvs with VDD shorted to VSS as well as to WP, and failed drc.
- Cause: the bridge overlapped SPD2+'s n+ diffusion (an n-tap to VSS in the well) and crossed the
  substrate tie strip between the rows.
- Fix: a bridge 8.6 um wide clear of SPD2+, and the tie strip cut where it passes.
- After: drc clean; lvs fails only with "the ports VDD and WP are shorted"
  (`signoff run signoff/th_core.toml --only faults`: caught by lvs).

## bias layout

Figures from `make layout` (Magic's DRC count it prints) and `signoff run signoff/th_core.toml
--only drc,lvs,pex` (the kit's KLayout deck, Magic and netgen), as each entry says.

### L6. The decap's joined gate bar too close to its strips
- Seen: Magic's DRC, M2.b "Metal2 spacing < 0.21" (1070 boxes), at the top end of every
  source/drain strip of MDC's units (160/2 um, 20 fingers); the generator alone, flattened, gives
  27 boxes on a 4-finger 8/2 um device with conn_gates 1 (also at L = 1 um, none at 0.4 um).
- Cause: at long L the generator's Metal2 bar that joins the gate contacts runs 0.15 um above the
  strips' Metal2.
- Fix: conn_gates 0 for MDC; each finger's own contact pad takes a via2 to the row's Metal3 VBP
  line along the gates.
- After: Magic's DRC 0 (with L7).

### L7. Metal3 under minimum area at RL's VBP end
- Seen: Magic's DRC, M3.d (1), at the via2/via3 pair that takes RL's VBP end up to the Metal4 spine.
- Cause: the two vias' own Metal3 pads are smaller than 0.144 um2.
- Fix: a 0.4 um square Metal3 pad there.
- After: Magic's DRC 0.

### L8. P+ too far from a well tie
- Seen: KLayout LU.a (10), "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie
  = 20.00", at the middle of each MDC unit: n-tap columns only at the well's two ends and between
  the two columns left up to 24 um.
- Cause: each unit's diffusion is 47.9 um long.
- Fix: an n-tap strip 0.46 um below each row's diffusion, across the well, on the tap columns; the
  row pitch 9.2 to 9.6 um to keep the tap 0.3 um from the row below's gate contacts.
- After: drc clean, lvs "3 devices and 4 ports match" (the ten units merged into the schematic's
  one MDC), pex 604.8 fF of wiring, bias.area_um2 5780.4. The whole `signoff run
  signoff/th_core.toml`: th_core_well_forward 107.96, 106.65 and 102.02 mV at typical, slow_cold and
  fast_hot (blk_th_core, extracted core and bias), as with bias's schematic (T6).
  The settle bench of the whole IP at typical (`signoff sim signoff/anaswitch_hold.toml settle
  --corner typical`, extracted th_core and bias, schematic phasegen and bootswitch): error_mv 0.009,
  vbp_kick_mv 1.77, vbp_drift_mv 0.593, well_fwd_mv 91.2.

## Extraction

Figures from `make extract` (layout/extract.tcl, then scripts/merge_fingers.py), `signoff run
signoff/th_core.toml` and `signoff sim ... -j 1` runs of one bench at one corner (extracted
th_core and bias, schematic phasegen and bootswitch, one ngspice thread, wall times from
/usr/bin/time on this machine), as each entry says.

### L9. Every finger its own device: the row benches too slow for CI
- Seen: signoff's own extraction writes each finger as a device: th_core 142 devices (the
  schematic 18), bias 205 (the schematic 3). On it, the sfdr bench of the whole IP at fast_hot
  (`--samples 0`) took 862.7 s, settle at fast_hot 79.6 s and blk_th_core at typical 168.3 s; CI
  has 25 minutes for all the row benches (sfdr with 5 samples, supply with 10 seeds at two
  corners, offset with 40 seeds, ...).
- Cause: every finger is a PSP instance of its own. Fingers in parallel with the same W and L on
  the same four nets are one device with m = N for the kit's models: current, charge and
  mismatch (delvto's sigma goes with 1/sqrt(m w l)) scale with m.
- Fix: the project's own extraction, `make extract` (before `signoff run` in `make check`):
  Magic with signoff's extraction commands (flattened GDS, no resistance, `ext2spice lvs`,
  hierarchy off, cthresh 0) and the schematic's port order, then scripts/merge_fingers.py (L10);
  both configurations simulate it (`extracted = "build/extracted_own/CELL.spice"`). th_core: 132
  MOS fingers into 14 devices, 24 devices with the ten MIM units (not merged: cap_cmim's mismatch
  does not scale with m); bias: 204 into 2, 3 with RL. The coupling capacitances are Magic's, 75 in
  th_core, 306.76 fF, and 9 in bias, 604.75 fF, as in signoff's own. pex takes it (netgen matches
  it to the schematic; a copy with both MF's m set to 29 was refused: "XMFP is sg13_lv_pmos
  W=150 L=0.26 in the schematic and W=145 L=0.26 in the layout").
- After: fast_hot, per finger against merged. settle 79.6 s against 23.1 s: held 0.242086 and
  -0.242192 V against 0.242088 and -0.242193 V, error_mv 0.134 both, well_fwd_mv 85.726 against
  85.79. sfdr 862.7 s against 194.6 s: sfdr_db 80.982 against 81.033, hd2_dbc -99.647 against
  -101.81, hd3_dbc -80.982 against -81.033, mcs_vsd_min_v 0.69058 both; the 128 held values
  differ by 3.1 uV rms (9.7 uV at most, 0.3 uV on average, no gain between them). The
  simulator's own tolerance moves them more: the merged run at reltol 3e-5 instead of 1e-4 (a
  scratch copy of the run folder) moved them by 12.7 uV rms (24.9 uV at most), to sfdr_db 80.482
  and hd2_dbc -99.654. HD2 at -100 dBc is 2.4 uV on 243 mV, inside that spread.
  blk_th_core at typical 168.3 s against 11.9 s: settled values within 1 uV; fwd_max_mv 107.96
  against 108.29, and at reltol 1e-5 (scratch copies of both run folders) 108.29 against 108.36:
  most of the 0.33 mV is the per-finger run's own timestep error at 1e-4. The whole `signoff run
  signoff/th_core.toml` passes on the merged netlists (51 s): th_core_well_forward 108.29, 106.95
  and 102.14 mV at typical, slow_cold and fast_hot.

### L10. Magic's own merge lost the outer strips' junctions
- Seen: `ext2spice merge conservative` (Magic 8.3.629) merged th_core's fingers but gave each
  merged device the first finger's ad, as, pd and ps times m: against the per-finger netlist,
  OUTP's and OUTN's junction area to VDD (the MCS drains) -21 %, OUTP's to WP -5 %, WP's and WN's
  to VDD (MRCS) +34 %.
- Cause: the fingers' junctions differ (the outer strips 0.34 um wide are a finger's own, the
  inner ones are shared), and the merge keeps one finger's.
- Fix: the merge is scripts/merge_fingers.py's: each merged device gets the mean area and
  perimeter over its fingers on each of its nets, so m times them is the fingers' sum; it writes
  pre_layout=0 on every MOS (as signoff's own netlists do) and ties a net that only coupling
  capacitances touch to ground through 1e15 ohm, as signoff does (bias has one).
- After: every net's junction area and perimeter equal to the per-finger netlist's (0.0 %).

## The macro (layout/anaswitch_hold.tcl, scripts/top_netlist.py)

Figures from `make layout extract` (Magic's messages and scripts/top_netlist.py's) and `signoff run
signoff/macro.toml`, as each entry says.

### A1. Magic's port command reached the project's own procedure
- Seen: `port make 1`, after `findlabel`, stopped with 'wrong # args: should be "port name layer
  x y"' (a Magic run of layout/draw.tcl with a one-label cell, 2026-12-23).
- Cause: layout/draw.tcl defines a procedure `port NAME LAYER X Y` (a label on a pin), which
  hides Magic's command of the same name in every script that sources it.
- Fix: the macro script makes its eight ports with Magic's command by its full name,
  `magic::port make N`, `magic::port use`, `magic::port class`, in the hand-written top's order.
- After: the LEF (Magic's `lef write -hide`) has the eight pins, VDD as power and VSS as ground,
  and signoff/macro.toml's lef check passes 3 of 3.

### A2. Two nets of the top cell with a negative capacitance to the substrate
- Seen: scripts/top_netlist.py on the first drawn macro: OUTP -0.513 fF and OUTN -0.512 fF to
  the substrate, the sum of the top cell's own lines for those nets (Magic's hierarchical .ext).
- Cause: OUTP and OUTN rise on Metal4 straight over th_core; Magic writes the top cell's
  capacitance as adjustments to the leaves', and the straps shield part of th_core's own OUTP
  and OUTN metal from the substrate, which comes out as a negative correction larger than the
  straps' own capacitance.
- Fix: a net whose total to the substrate is negative is written with none, and the generator
  names it in its output and in the file's header (th_core's own extraction keeps the shielded
  0.5 fF, beside the 1 pF load).
- After: every capacitor of build/extracted_own/anaswitch_hold_top.spice positive but the coupling
  terms Magic gives under 1 aF; 100.9 fF of wiring in 55 capacitors, 6.2 fF to the leaves' inner
  nets taken to VSS.

### A3. signoff cannot read the macro's extraction: its pex check and its row stay open
- Seen: `signoff run signoff/macro.toml`: pex "xdxcore_wn has 2 nodes, and ddnwpsub is not
  defined", and the row macro_settling's three runs "gave no value" with the same message; drc,
  lvs, lef and the crossed-TRK fault pass.
- Cause: the macro's extraction hangs the kit's n-well diode ddnwpsub on WP, WN and both TOP
  wells (design review DR17), and signoff's netlist reader knows no such kit device.
- Fix: none in the design: leaving the diodes out would simulate a weaker macro than the drawn
  one. Both items stay in signoff/pending with a reason that starts with 'tool:'; the models
  configuration's settling row runs the same netlist (the macro's extracted top over the leaves'
  own extractions, which benches/dut.inc includes) at every corner and stands in for the row.
- After: signoff/macro.toml ends SIGNOFF OPEN, with those two items open.

## The interleaved pair's layout (layout/anaswitch_hold_ti.tcl, layout/channel.tcl)

Runs of this session on scratch copies of the project (Magic, then `signoff run
signoff/macro_ti.toml --only lvs,drc` or whole), with phasegen_ti as drawn on its helper branch.

### A4. PON and GON shorted in both channels of the pair
- Seen: lvs of the first drawn pair: "unmatched nets of the layout: pon_a ..., pon_b ..." with
  GON's devices on PON's net, in both channels; drc clean.
- Cause: the channel's placement (then still the macro's own code) draws PON and GON on one
  Metal3 lane, PON's part from the phase generator's pin to th_core's pin at x -4.41 and GON's to
  x 4.41. phasegen's PON pin lies left of -4.41 and its GON pin right of 4.41, so the parts never
  meet; phasegen_ti (108.8 um wide against 66.4) has both pins left of -4.41 (x -34.9 and -21.9
  in the channel's frame), so the two parts overlapped.
- Fix: layout/channel.tcl gives GON a lane of its own, 1 um higher, wherever the two parts would
  come closer than 0.8 um, and moves every lane above it up; the channel's macro keeps one lane
  (its GDS compares equal to 5130ce9's in KLayout's LayoutDiff).
- After: lvs of the pair passes; the pair is 1 um taller (338.16 x 137.14 um).

### A5. The pair's INP and INN had no LEF pin
- Seen: `signoff run signoff/macro_ti.toml`: lef "the port INP has no PIN; the port INN has no
  PIN"; lvs and drc passed.
- Cause: both pins' labels sat on the same point of the top edge (INN on Metal4 at x = 0 over
  INP's Metal3 stub), and Magic's port numbering (findlabel, then port make) did not take them as
  two ports.
- Fix: INP's stub leaves the strap's middle (x = 0, where the strap parts to both outer switches)
  and steps 0.75 um aside on Metal3 before it reaches the edge; its label sits there.
- After: lef passes (3 of 3 items).

### A6. The bias's VBP pin lies under phasegen_ti
- Seen: the first pair script stopped with its own check: the bias's VBP pin (x -42) is not in
  the gap between channel A's phase generator and the centre line.
- Cause: the script took VBP up on Metal4 from the bias's pin beside the phase generators, as the
  channel's macro does; phasegen_ti reaches to x -30.
- Fix: VBP runs on Metal2 along the bias's top edge to the centre line (under MCLK's riser), up to
  a Metal3 strap that parts there to two Metal4 risers at x -+10 in the gap between the phase
  generators, and on to both cores' VBP lanes: mirror images from the centre on.
- After: drc and lvs pass.

## The row benches

### R1. Differential node in a measure
- Seen: every offset run failed with "no such vector as v(inps,inns)" (offset bench, typical,
  on stand-in cells).
- Cause: ngspice's meas does not take a two-node voltage here.
- Fix: the benches form vout_d = v(OUTP) - v(OUTN) with let, and measure that.
- After: all six benches run.

### R2. SFDR 70.8 dB at ss MOS with bcs passives: set at the sampling, not at the 5 ns read (R4-2)
- Seen: sfdr 70.1 dB at the ss_bcs crossing (ss, 1.08 V, 0 C, bcs passives; HD3 -70.1 dBc),
  against 84.0 dB at slow_cold (`make crossings`, extracted core, schematic phase generator and
  switches); 70.78 dB on the drawn macro (`make crossings` at commit 5efc71c, HD3 -70.78 dBc,
  HD2 -99.5 dBc).
- Runs that set the candidates apart: a scratch copy of that crossing's sfdr run (the same deck,
  header and netlist, the drawn macro, one ngspice thread, 242 s) that also reads the record later
  and the held differential VG at several times after each CLK rise, each record through
  scripts/spectrum.py (signal bin 61): the output at 5.0 / 5.5 / 6.0 ns gives HD3 -70.78 /
  -70.54 / -70.27 dBc, so waiting does not help and the 5 ns read is not short of settling; VG at
  2.15 ns (still tracking; TRK falls 2.344 ns after CLK there) has HD3 -86.9 dBc, at 2.6 ns (just
  held) -74.6 dBc and at 5.0 ns -66.2 dBc.
- Cause, as these records read it (OUT's own value at the sampling instant was not read): the
  sampling itself. At this crossing the track timer (rppd and MIM, bcs: fast) ends the
  track early while the delay line and the follower (ss MOS, 1.08 V: slow) start late (PON 1.03 ns
  after CLK, blk_phasegen), so the shortest track window of any crossing closes while OUT is still
  coming down from VDD. The switch then holds VG on Cs, and OUT's remaining fall after the
  sampling instant pulls charge through MF's large, voltage-dependent gate capacitance onto the
  held node: a signal-dependent move of VG from 2.6 to 5 ns (HD3 -74.6 to -66.2 dBc on VG), which
  the follower's own bend partly offsets at the output (-70.8 dBc). The held value is final by
  5 ns; it is the wrong one.
- Fix: not cheap, so not made: the track timer would have to start after the delay line (so that
  the window follows the MOS corner as the power-on does), which moves the sampling instant, the
  track-window spread and the gon_after_clk margin of every corner (design notes P2 to P5). The
  row holds with 16.8 dB to spare (54 dB); the crossings are outside the locked corners.
- After: unchanged, 70.78 dB at ss_bcs on the drawn macro; recorded in the README's crossings
  table and the review table (R4-2).

### R3. The shared core-side fixture stopped blk_bootswitch at fast_hot
- Seen: with th_core's side written once (benches/blocks/core_side.inc, with the well's ballast
  CWM that th_core has) and used by blk_bootswitch as well as blk_bias, and the TRK drivers as one
  subcircuit used twice, blk_bootswitch at fast_hot stopped with "Timestep too small; time =
  1.33229e-08 ... trouble with node vpdvg#branch" (`signoff run signoff/bootswitch.toml`,
  2026-12-23); with the drivers written out again as before, the same (`signoff sim ...
  blk_bootswitch --corner fast_hot`).
- Cause: not traced; the node named is the powered-down instance's held VG source, which the
  change did not touch, so the step control at that corner is sensitive to the rest of the
  matrix (the added CWM, the nodes' order).
- Fix: blk_bootswitch keeps its own copy of th_core's input side, as in the CI run; blk_bias uses
  the shared file (its figures the same to the fourth digit: 1.943 / 1.578 / 2.408 mV).
- After: blk_bootswitch as it was (88.3 / 75.9 / 86.4 dB in the CI run); the two fixtures still
  differ by CWM, which blk_bootswitch's lacks.

## The burst sequencer thctl (logic)

Figures from `sh benches/logic/run.sh` (Icarus 13, zero delay) against a throw-away stand-in of the
track-and-hold's model with the same interface (not in the repository), unless an entry says otherwise.

### G1. th_clk unknown at the first edge
- Seen: failures = 2 (logic bench): "th_clk unknown" and "extra window at edge 1" at 6.25 ns.
- Cause: the bench held rst_n at 0 from time zero by its declaration, which gives no negedge in
  simulation: the reset synchroniser cleared only at the first rising edge of clk, and the flops
  behind it saw an unknown reset through that edge, so GATE and th_clk were x.
- Fix: the bench starts rst_n unknown and drives it to 0 at 1 ns, as a reset really arrives;
  the reset test starts from every input unknown, rst_n included, and asserts it while clk is
  still unknown.
- After: failures = 0, unknown_outputs = 0.

### G2. Held samples compared with the wrong window
- Seen: the held-sample check read "edge 0" for every window (logic bench, before the fix).
- Cause: a fork ... join_none call of the check took its argument (the burst's k-th window edge)
  when the forked process started, after the index had moved on; Icarus 13 does not take an
  automatic declaration inside the fork.
- Fix: the held-sample check is its own always block on th_clk's rise, which takes the edge
  first and then waits the 5.0 ns (a second rise within that time is the width check's).
- After: failures = 0; a gate enable delayed by one cycle (a scratch copy) gives 185 held misses.

## The burst sequencer's flow (flow/run.sh)

Figures from `signoff sim signoff/anaswitch_hold.toml flow` or `sh flow/run.sh` (OpenROAD-flow-scripts'
stock flow on ihp-sg13g2, then flow/sta.tcl at the slow and the fast corner, routed design,
OpenRCX parasitics), on rtl/thctl.sv unless an entry says otherwise.

### F1. The flow wrote outside the project
- Seen: the final stage's log read "XDG_RUNTIME_DIR not set, defaulting to '/tmp/runtime-root'",
  and KLayout and the GUI left .klayout and .local in HOME (a scratch run on a throw-away stand-in
  of thctl with the same ports, not in the repository).
- Cause: the stock flow's last stage renders its report images through Qt, which makes a runtime
  folder in /tmp when XDG_RUNTIME_DIR is unset; KLayout keeps its settings in HOME.
- Fix: flow/run.sh sets HOME and XDG_RUNTIME_DIR to folders under build/flow/.
- After: a fresh clone run with an empty HOME writes nothing outside build/flow/.

### F2. The strobe's edge not found once the forwarded clocks were generated clocks
- Seen: flow/sta.tcl stopped at slow with "no falling edge of clk reaches th_clk".
- Cause: a generated clock on each of the ports th_clk and adc_strobe (tried so that neither would
  be an unconstrained endpoint) makes the paths at the port carry the generated clock's tag, and
  the measurement looked for clk's alone; check_setup still listed both ports as unconstrained.
- Fix: no generated clocks, since no check counts from th_clk or adc_strobe (the SDC says so);
  flow/sta.tcl takes the falling edge of any clock path at a port, less that clock's fall time.
- After: strobe_skew_ns = 0.0156 (slow), 0.0064 (fast).

## The model

Figures from the model's block runs (model/decks/*.sp) at typical with th_core and bias extracted,
run by hand through the header and netlist of `signoff sim ... --corner typical` (scratch folders,
not in the repository) unless an entry names a bench run; the transistor sfdr record is the sfdr
row's at typical (held.txt of benches/sfdr.sp, main at 5d13fa8).

### M1. The static fit missed by 160 uV a side
- Seen: held = c0 + c1 u + c2 u^2 + c3 u^3 + mem u_prev over the levels run left 159 uV (P) and
  160 uV (N) rms a side; the differential fit left 5 uV.
- Cause: VBP drifts by about 1 mV over the first 300 ns of clocking (the operating point is the
  powered-down state), so each side's common mode drifts by about 0.6 mV; the sides share it.
- Fix: the bias step as the model's equation: VBP at each held instant is its value before the
  first window, plus a kick inside the window, plus the lasting kicks of the earlier windows,
  q per window, recovering with tau (q 0.200 mV, tau 70.8 ns; 1.9 uV rms over the run); the
  static fit takes kb (shift - shift80) as a term of its own.
- After: 17.4 uV (P) and 19.7 uV (N) rms a side.

### M2. The tracking fit found a negative switch time constant
- Seen: the Gauss-Newton fit of tau0 on the 38.75 MHz run went singular; a linear fit put the
  effective sampling instant 0.138 ns after TRK's 50 % fall, which a first-order switch's delay
  (tau0 > 0) can't give.
- Cause: the bootstrapped switch opens after TRK's midpoint; the delay of the switch and that
  aperture can't be told apart on one sine.
- Fix: tau0 from the held node's steps in the levels run (80 % to 30 % of each step in V(VG);
  0.092 ns), the aperture fitted on the sine (sampling instant 2.439 ns after CLK's rise against
  TRK's fall at 2.210 ns).
- After: the tracking fit converges; 3.0 uV (P), 3.6 uV (N) rms on the sine.

### M3. Spurs below the simulator's resolution
- Seen: with the tracking run at the configuration's tolerances (reltol 1e-4) the model put HD3
  (bin 55) at -100.1 dBc beside HD2 (bin 6) at -100.0 dBc on the sfdr record: the largest spur's
  bin rested on 0.1 dB. The lead's tolerance study (the transistor sfdr record at typical with
  reltol, abstol, vntol ten times tighter) found HD3 of the transistors unresolved at 1e-4
  (-104.1 dBc, -107.9 dBc tight) and HD2 real (bin 6 in both, 0.5 dB apart).
- Cause: the terms fitted from the 64-point run are a few microvolts; at reltol 1e-4 the run's
  own error is of that size.
- Fix: the tracking run (and only it) at reltol 1e-5, abstol 1e-13, vntol 1e-7, chgtol 1e-16
  (.options after the header): 4.5 minutes instead of 1.7.
- After: model HD2 -99.1 dBc (bin 6), HD3 -100.8 dBc (bin 55), against the transistors' -100.3
  and -104.1 dBc: sfdr delta 1.2 dB, the same bin (the model with the scratch fit, Icarus). HD3 of
  the 38.75 MHz run itself is -100.8 dBc at the tight tolerances, so the model carries it to
  38.125 MHz, where the transistors give less: open, see M6.

### M4. Verilator read no parameter
- Seen: the model stopped at time 0 in Verilator with "garbled line 'vdd_v 1.2'"; Icarus read it.
- Cause: Verilator's $sscanf returns -1, not 2, when a line ends before the format's third field.
- Fix: the model and its bench split each line into words and read each number on its own.
- After: make model-test: Icarus and Verilator give the same held samples (0 V apart), with the
  noise off and on.

### M5. kT/C from .noise read 148 uV a side
- Seen: the track-state .noise at VGP integrated from 1 kHz to 1 THz gave 148 uV rms, where
  kT/C of the 0.5 pF sampling capacitor is 91 uV.
- Cause: above the switch's pole (1.9 GHz) the density stays at 0.2 to 0.4 nV/sqrt(Hz) up to
  100 GHz (the series resistance of the capacitors): noise across a resistance, not charge held
  when the switch opens.
- Fix: kT/C from the dominant pole, S0^2 (pi/2) f3 (S0 the density at low frequency, f3 where it
  has fallen by 3 dB), the value one resistance on one capacitance gives; marked as an estimate.
- After: 75.1 uV (P), 75.3 uV (N).

### M6. The model's HD3 at 38.125 MHz is the 38.75 MHz run's
- Seen: `signoff sim signoff/anaswitch_hold.toml model --corner typical` (7.5 min wall with two
  ngspice runs at once, MODEL_JOBS=2): sfdr_db 99.126 (model), transistor_sfdr_db 100.310,
  sfdr_delta_db 1.183, spur_bin 6 and transistor_spur_bin 6 (HD2); but hd3_dbc -100.77 (model)
  against -104.09 (transistors), 1.6 dB under the model's HD2. The tracking run's own HD3 is
  -100.8 dBc at 38.75 MHz with the tight tolerances, and -104.1 dBc (-107.9 dBc tight, the lead's
  tolerance study) at 38.125 MHz on the transistors: HD3 moves by 3 to 7 dB over 1.6 % of frequency.
- Cause (not shown yet): a term that changes with the step from the last sample (near Nyquist
  the last sample is nearly the negative of this one, and pi - omega T is 5.6 degrees at
  38.75 MHz against 8.4 at 38.125 MHz); the model's static c3 and switch tau2 are fitted at one
  frequency and can't carry it.
- Fix, not done: a second tracking run at another frequency near Nyquist (36.25 MHz, bin 29 of
  64) and a cubic memory term u_prev u^2 fitted from both; it costs one more 4.5-minute run at
  each corner.
- After: open; the row model_sfdr_match holds (1.2 dB of 3) and the bins agree, on 1.6 dB.

### M7. The second circuit fault: the model's fit gives up on the slow switch
- Seen: the fault tests/faults/bootswitch_narrow_switch.patch (MS at w=1.6u for 16u) on a scratch
  copy, `signoff sim signoff/anaswitch_hold.toml model_fit --corner slow_cold`: the bench exits 1,
  "tracking fit: no convergence in 60 steps" (and in 200 steps with the stopping rule that the fit
  now has, the same run's records refitted in a scratch script). Worked out beforehand from the levels block run of
  patched copies (static, memory, start and tau0 terms refitted, the rest from the good design's
  typical fit; scratch): tau0 0.58 ns against 0.09 ns, mem 0.18 against -0.002, the model's
  function_error_mv 90.2 mV at slow_cold and 20.3 mV at typical, against 8.3 mV for the good design
  at typical; the static fit of the patched copy leaves 30 mV rms a side at slow_cold, so the
  model follows that circuit only roughly. MS at w=4u moved it the other way (4.8 mV at slow_cold).
- Cause: with the held node 1 to 2 % from its input at the sampling instant the tracking run's
  held samples carry terms the model's switch (one time constant, quadratic in u) does not have;
  the Levenberg-Marquardt fit creeps on without meeting its stopping rule.
- Fix: not planted. A bench that can't fit exits 1, and signoff counts a crash as no catch, so
  this slip would not show that the model follows the circuit; the fault planted is the wider
  switch of M8, whose fit converges.
- After: see M8.

### M8. The second circuit fault: a wider switch, which the fit follows
- Seen: on scratch copies (th_core and bias extracted; `signoff sim signoff/anaswitch_hold.toml
  model_fit --corner typical` after `make netlist`, the fit before M7's stopping rule), MS of
  bootswitch at w=4u raised the fitted gain (c1 0.988, function_gain 0.996) and lowered
  function_error_mv to 4.23 mV; at w=64u (4 fingers) it read 16.71 mV (gain 0.933), over the
  row's 15 mV but a move of 8.4 mV, under twice the good design's margin (2 x 6.7 mV).
- Cause: the switch's channel charge, dumped on the held node at TRK's fall, falls with the input,
  and it takes about 0.03 of the gain of switch and core at 16 um; it scales with the width.
- Fix: the fault fault_switch_too_wide (tests/faults/switch_too_wide.patch) widens MS to 128 um in
  8 fingers: function_error_mv 27.26 mV (gain 0.891, c1 0.893 on the P side), a move of 19.0 mV
  from 8.30 mV, with the fit converging (same scratch run, typical, 252 s).
- After: caught by the row model_function_typical (the same figure at typical, so that the fault
  reruns one model_fit run) in the CI run named in the README.

### M9. The model's SFDR at fast_hot is 12.9 dB under the transistors'
- Seen: model_fit at fast_hot (the CI run at 4ecf632): the model's sfdr_db 68.1 dB on the sfdr
  row's record against 81.0 dB for the transistors (sfdr row, extracted core); its largest spurs
  in bins 56 and 62 (-68.1 and -68.2 dBc), then 51 and 57, beside the signal's bin 61, with HD2
  -87.6 and HD3 -82.1 dBc (the model's held record of that run, read with numpy). Reproduced on
  branch helper/model at 144c6cc: `MODEL_JOBS=2 signoff sim signoff/anaswitch_hold.toml model_fit
  --corner fast_hot` (scratch folder), sfdr_db 68.087.
- Runs that set the candidates apart: the model alone (Icarus, that run's compiled model and
  stimulus) on scratch copies of its parameter file with one term off at a time. The bias step
  (kb = 0, or vbp_q = 0): 68.08 dB, the same bins, so VBP's build-up was not it; nor mem, kvdd
  and kvdds, tau1 and tau2, c2 and c3, or lam = 1 with ustart = 0 (68.09 dB each, bins 56 and
  62). The output grid did move it: +dt_ps=1 gave 81.28 dB (bin 55); so did the typical corner's
  alpha (0.257 V/ns) or t_gon_off in place of fast_hot's (81.23 dB, bin 55).
- Cause: at fast_hot the fitted alpha (0.119 V/ns, M10) charged each output from about 0.5 V back
  toward VDD for 6.9 ns after GON's fall, longer than the 6.4 ns to the next GON rise, so the
  model's window loop was still stepping its 10 ps grid when the next CLK rise came; the new
  window counted its phases from where that step ended, not from the rise. Each window began late
  by 0 to 10 ps, carried from window to window: a sawtooth falling 0.4 ps a window (read back
  from the held records as the residue over the input's slope), five turns over the 128 samples.
  The sampling instant moved with it, up to 0.6 mV on the full-scale 38 MHz slope (274 uV seen),
  on a pattern not locked to the input: sidebands 5 bins either side of the signal and their
  multiples. A bug of the model's loop at any corner where the outputs are not back at VDD by the
  next rise; the window also started each output at VDD, where the transistors' were (1.317 V at
  the next rise, levels run at fast_hot) but the model's were not.
- Fix: each window's phases count from its CLK rise (t = $realtime - t_rise at the start), and
  an output not back at VDD keeps charging at alpha into the next window until GON rises (the
  follower is off until then), in place of a jump to VDD (model/anaswitch_hold.sv); alpha from
  the recharge itself (M10). make model-test now runs the model with alpha / 3 (outputs still
  charging at every rise) on a 10 ps and a 7 ps grid: 0.7 uV apart, where the old loop gave
  384 uV.
- After: `MODEL_JOBS=2 signoff sim signoff/anaswitch_hold.toml model --corner C` (the one model
  bench, branch helper/model, model against the bench's own transistor record, extracted core):
  fast_hot 81.230 against 81.033 dB (sfdr_delta_db 0.197), slow_cold 83.687 against 84.034 dB
  (0.348), both largest spurs HD3 in bin 55; typical (`MODEL_JOBS=2 make model-params`, the same
  bench) 99.124 against 100.309 dB (1.185, as before), both in bin 6 (HD2). The model alone
  with either fix by itself, on the same fast_hot parameters, gave 81.23 dB. The supply
  injection of the error budget at fast_hot fell from 11.94 to 3.19 uV with it (the same late
  starts on the supply record).

### M10. The coth fit gave half the follower's current at fast_hot
- Seen: alpha = I1/C_L 0.119 and 0.114 V/ns (P, N) at fast_hot (M9's model_fit run) against
  0.257 at typical (model/params/typical.txt of the CI run's commit), while the transistors'
  outputs in that fast_hot levels block run rise at about 0.28 V/ns just above the held value
  once GON has fallen, 0.25 to 0.27 V/ns over 50 to 200 mV above it (scratch numpy on the run's
  levels_wave.txt).
- Cause: alpha was the vertex of the parabola dV/dt = alpha - beta (w - theta)^2 fitted over the
  power-on windows, where the output only comes down (dV/dt < 0): an extrapolation. Fitted on the
  points 0.3 V or more below VDD alone it read 0.019 V/ns; the vertex is not held by the data.
- Fix: alpha where the model's equation has I1 alone: the output's rise from 20 to 100 mV above
  its held value after GON's fall (MF off, MCS in saturation at the held level), median over the
  levels run's 80 MS/s windows (model/fit.py recharge_alpha); beta and theta by least squares with
  alpha given (theta on a grid, then golden sections). The fit's residue hardly moves (0.083
  against 0.081 V/ns rms at fast_hot). The held value a + s does not depend on alpha.
- After: alpha 0.274 / 0.277 V/ns at fast_hot, 0.171 / 0.172 at slow_cold, 0.217 at typical
  (beta 16.0, 16.8, 17.4), model bench runs of M9 and M11; tests/test_model_fit.py reads a known
  alpha, beta and theta back (a halved alpha fits worse). The model's settling residue at 5 ns
  (error budget): 0.0023 uV at fast_hot (was 0.147), 0.79 uV at slow_cold (was 1.29).

### M11. The model's SNDR record took two and a half minutes of Icarus at each corner
- Seen: the first run of the one model bench at typical (`MODEL_JOBS=2 signoff sim ... model
  --corner typical`, branch helper/model): 499 s wall, of which about 170 s after the fit, nearly
  all the 4096-sample SNDR record (157 s for vvp alone on a loaded machine), now at three corners
  in CI.
- Cause: the model steps its outputs on a 10 ps grid through each window until they are back at
  VDD, about 1000 steps a window, each with a coth or tanh a side.
- Fix: the SNDR record on a 50 ps output grid (+dt_ps=50): the grid still lands on every phase
  edge and the held value is the follower's exact step from there, so only the drawn waveform is
  coarser; 59 s. Held samples 23 nV apart from the 10 ps grid, SNDR 60.34470 and 60.34470 dB
  (scratch runs of that record, typical parameters). A 50 ps input step was tried too and left
  out: 100 uV on the held samples (the staircase through the switch).
- After: the model bench at typical (`MODEL_JOBS=2 make model-params`, branch helper/model) 407 s
  wall and 698 s CPU, about 80 s of it after the block runs; fast_hot 461 s and 792 s, slow_cold
  390 s and 673 s (M9's runs). Each block run, wall = CPU (one thread): tracking 256 / 246 /
  296 s, the transistors' sfdr record 204 / 200 / 254 s, levels 123 / 116 / 125 s, supply 35 /
  36 / 34 s, noise 1 s (typical / slow_cold / fast_hot), with other runs on the machine.

## CI time (design review DR21: faster benches, the same figures)

Tries to make a bench faster whose figures moved, or could not be made. "Before" is always the
CI run of main at 5130ce9 (its run folders); the tries are scratch copies of that run's decks
(ngspice alone, one thread) or `signoff sim signoff/anaswitch_hold.toml BENCH --corner C` on
branch helper/ci-room, all on the drawn macro (extracted). The 10 ps step ceiling is lifted and
set again inside one transient by ngspice's own features: `set nostepsizelimit` makes the
ceiling TSTOP/50, `stop when time = T` pauses the run at a breakpoint there, and `resume` reads
the variable again.

### C1. A lifted step ceiling between the supply bench's windows moved its figure
- Seen: supply, the ceiling lifted in every cycle from 9.5 ns after the CLK rise to 0.6 ns
  before the next: rejection_db 61.318 against 61.374 at fast_hot sample 4 (the worst seed of
  that corner, the README's 61.4), its held samples 12 to 38 up to 302 uV apart and back within
  2 uV after; 62.973 against 62.967 at slow_cold sample 2; 83.637 against 83.631 at slow_cold
  sample 1. At slow_cold sample 1 with the ceiling lifted from 5.2 ns: 82.694; from 7.5 ns:
  83.430; from 9.5 ns and also 5.05 to 6.1 ns: 83.673; no ceiling at all: 72.222 (held samples
  up to 200 uV apart).
- Cause: the figure is a tone of 1 to 17 uV on the held output, and each powered-down stretch
  hands its state to the next window (VBP, the wells, the boost capacitor, the floating Cs):
  ngspice's step control at reltol 1e-4 leaves errors of that size there, and at fast_hot one
  stretch set off a disturbance that lasted 26 cycles.
- Fix: none; supply keeps the 10 ps ceiling throughout (the try would have saved about 17 % of
  its time steps).

### C2. Power at 20 MS/s moved with the ceiling lifted 3.25 ns after CLK's fall
- Seen: power, typical, the ceiling lifted in every cycle (80 and 20 MS/s) from 9.5 ns after the
  CLK rise to 0.6 ns before the next: p20_mw 0.2364529 against 0.2366349 (0.236, not the
  README's 0.237), p80_mw 0.7616374 against 0.7620984.
- Cause: 3.25 ns after CLK's fall the outputs are still being lifted to VDD through MCS and the
  supply current still carries that tail; the average over the cycle takes it in.
- Fix: the ceiling stays over the whole 80 MS/s part and is lifted only in the 20 MS/s cycles,
  from 20 ns after each rise to 0.6 ns before the next, and after the last cycle.
- After: p80_mw 0.7620984 (the same), p20_mw 0.2366345 against 0.2366349, idle_ua 50.67490
  against 50.67488; 56 s CPU against 113 s wall (signoff sim ... power --corner typical).

### C3. The phase generator's current late in the 50 ns window moved with the ceiling lifted
- Seen: blk_phasegen with the 5 ps ceiling lifted also from 145 ns to 189 ns (CLK high, TRK held
  low; high_ua read from 170 ns to 188 ns) and over idle_ua's span: high_ua 0.015457 against
  0.015811 uA at typical (6.648e-3 against 7.061e-3 at slow_cold, 0.50280 against 0.50333 at
  fast_hot); every timing figure the same. Lifted from 145 ns to 169.5 ns only, before high_ua's
  span: still 0.015514 against 0.015811.
- Cause: the current late in the long window is a leakage still settling from the window's start;
  the coarser steps before 169.5 ns leave its nodes a little elsewhere, and the average follows.
- Fix: the ceiling is lifted only with CLK low, from 50 ns to 59.5 ns and from 100 ns to 139 ns.
- After: all 60 figures the same at the three corners but idle_ua at slow_cold, 4.12650e-4
  against 4.12621e-4 uA (7th digit at fast_hot); 22.4 s CPU against 25.5 s at typical (a scratch
  run of the CI run's own deck, ngspice alone, for the time only).

### C4. The core's block bench: its cold start is not quiet for VBP
- Seen: blk_th_core (signoff/th_core.toml) with the 20 ps ceiling lifted from 25 ns to 400 ns of
  the cold start: vbp_settle_ns 475.90 against 481.27 at typical (459.63 against 465.73 at
  slow_cold), VBP before the first window 0.8 uV lower, fwd_max_mv 91.16012 against 91.16015,
  vg_drift_mv 0.10959 against 0.10955, drift_se_mv 0.3643 against 0.3642; about half the CPU.
- Cause: VBP comes down on its decap for 500 ns after the cold start; ngspice's step control
  leaves microvolts on that slow tail, which the 1 mV crossing and the held nodes still carry
  400 ns later.
- Fix: none; the bench keeps its 20 ps ceiling throughout.

### C5. Two lead-in cycles fewer in the offset bench moved the gain row
- Seen: offset with 2 lead-in cycles instead of 4 (the measured pair in cycles 2 and 3, the run
  to 52 ns instead of 77 ns), no mismatch: gain 0.96503 against 0.96506 at typical (0.9650, not
  the README's 0.9651), 0.96247 against 0.96250 at slow_cold, 0.96467 against 0.96470 at
  fast_hot; offset_mv -0.08207 against -0.08191 at typical. It would have saved a third of the
  bench's 43 runs (about 10 s each).
- Cause: VBP's kicks at each power-on build up over several cycles (its recovery takes about
  70 ns), so the third and fourth windows hold about 30 ppm less gain than the fifth and sixth.
- Fix: none; the bench keeps its 4 lead-in cycles. The offset sigma over the 40 seeds, 0.85444 mV,
  lies 60 nV from the README's next digit, so that figure would not bear much either.

### C6. The sfdr deck and the model bench's decks cannot pause
- Seen: a pause ('stop when time', then 'resume') prints "doAnalyses: pause requested" and
  "simulation interrupted" in the run's log; model/bench.py fails any block run whose log has
  "simulation interrupted" or "doanalyses" in it (its NGSPICE_ERRORS), and it runs benches/sfdr.sp
  itself as the transistors' record. signoff takes the pauses (function, power and blk_phasegen
  pass with them).
- Cause: that check guards against real ngspice failures, which print the same prefix.
- Fix: none here; benches/sfdr.sp and model/decks/*.sp keep one uninterrupted transient. The
  sfdr record has no quiet stretch anyway (a window every 12.5 ns; C1 shows what lifting the
  ceiling between windows does to a microvolt figure). model/decks/levels.sp has one (its 400 ns
  stop and the 20 MS/s gaps, about half its 1089.5 ns), but model/fit.py reads VBP's recovery
  across that stop from the held instants after it, and C4 saw VBP 0.8 uV elsewhere after a
  stretch with the ceiling lifted.

## The pair (benches/pair_*.sp, scripts/pair.py)

Figures from `signoff sim signoff/anaswitch_hold_ti.toml BENCH --corner typical --samples 0 -j 1`
(branch helper/pair), or from scratch copies of a deck that differ in one line, as each entry says
(build/scratch, not in the repository): th_core, bootswitch and bias extracted (the project's own
extraction, as in the channel's configuration), phasegen_ti from its schematic (xschem/phasegen_ti.sch of
branch helper/phasegen_ti at 3123373, netlisted into build/ only), the pair's top hand-written with
its wiring estimated (spice/anaswitch_hold_ti.spice). CPU seconds are signoff's whole command
(/usr/bin/time), one ngspice thread, on the shared 8-core machine with a load of 9 to 14.

### Q1. The channel's 10 ps step ceiling would have cost the pair's function bench 805 s a run (DR21)
- Seen: the channel's decks run `tran 10p ...`, so ngspice's largest step is 10 ps, through the
  stretches where every clock is low too. With that ceiling, at typical: pair_sfdr 329 s CPU,
  pair_function 805 s, pair_settle 57 s, pair_power 82 s a run.
- Cause: pair_function is 3.7 us long and 3.2 us of it is power-up and stops, where nothing moves
  but MCLK (in one stop) and the 10 ps ceiling sets the step; in the other decks a channel is
  nearly always in its window and the truncation-error control (gear, reltol 1e-4) sets most steps,
  so a higher ceiling saves less there.
- Fix: `tran 10p T 0 TMAX` with the ceiling TMAX a parameter of each deck: 50 ps in pair_sfdr and
  pair_settle, 200 ps in pair_function and pair_power. Scratch copies of each deck with only that
  ceiling changed, at typical:

  | deck | ceiling | CPU s | figures |
  |---|---|---|---|
  | pair_sfdr | 10 ps | 329 | sfdr_db 73.107, skew_ps -0.902, hd3_a/b_dbc -75.23 / -75.24 |
  | pair_sfdr | 50 ps (chosen) | 208 | 72.882, -0.923, -74.97 / -75.27 |
  | pair_sfdr | 100 ps | 199 | 73.141, -0.910, -75.15 / -75.22 |
  | pair_sfdr | 200 ps | 183 | 73.700, -0.838, -75.29 / -75.30 |
  | pair_settle | 10 ps | 57 | error_mv 0.064 (A up 0.038, A down 0.058, B up 0.050, B down 0.064), vbp_kick_mv 1.7149 |
  | pair_settle | 50 ps (chosen) | 31 | 0.064 (0.038, 0.059, 0.050, 0.064), 1.7149 |
  | pair_settle | 200 ps | 23 | 0.058 (0.032, 0.053, 0.044, 0.058), 1.7162 |
  | pair_function | 10 ps | 805 | max_error_mv 9.768, trk_pulses_bad 0, stopped_current_ua 52.288 |
  | pair_function | 50 ps | 220 | 9.772, 0, 52.367 |
  | pair_function | 200 ps (chosen) | 101 | 9.798, 0, 52.371 |
  | pair_function | 500 ps | 97 | 9.821, 0, 52.397 |
  | pair_power | 10 ps | 82 | power_mw 1.4632 |
  | pair_power | 50 ps | 61 | 1.4632 |
  | pair_power | 200 ps (chosen) | 46 | 1.4635 |

  On a throw-away stand-in of phasegen_ti (the channel's phasegen, which samples on its own RC
  timer, not on an MCLK edge), a 100 ps ceiling moved each channel's HD3 from -81.8 / -81.2 dBc
  (10 ps) to -74.3 / -72.4 dBc; with the real phasegen_ti every sampling instant follows an MCLK
  fall, a breakpoint of its source, and 100 ps held. pair_sfdr keeps 50 ps, the cheaper ceilings
  saving little there. pair_settle's 200 ps moved its error by 10 %, so it keeps 50 ps.
- After: pair_sfdr 208 s, pair_settle 31 s, pair_function 101 s, pair_power 46 s a run at typical,
  the figures within 0.03 ps of skew, 0.3 dB of SFDR and HD3, 0.03 mV of function error and 0.1 uA
  of stopped current of the 10 ps runs; the settle and power figures as at 10 ps (to 0.001 mV and
  0.02 %). Against the rows: 19 dB, 3 ps, 0.94 mV, 5.2 mV, 73 uA and 3.5 mW to spare. The
  ceilings were compared at typical only; with them the decks ran at slow_cold and fast_hot too
  (nominal, `--samples 0`, one run each): pair_sfdr 71.50 / 71.20 dB, skew_ps -0.64 / -1.13 (202 /
  225 s CPU); pair_function 10.26 / 10.07 mV, trk_pulses_bad 0 / 0, stopped current 52.0 / 55.5 uA
  (149 / 119 s); pair_settle 0.035 / 0.036 mV (32 / 31 s).

### Q2. A calibration window right after the other level read the wrong offset
- Seen: the first pair_sfdr deck had one lead-in window a channel at the start and then the
  calibration windows at +0.2165 V, at -0.2165 V, and the record, back to back. On the stand-in of
  Q1 (typical, 50 ps ceiling, 177 s) each channel's offset from its calibration (-118 / -92.5 uV at
  the output) stood 480 / 440 uV below the mean of its own 64 record samples (+361 / +345 uV), and
  A's first record sample sat 0.86 mV off a sine fitted to its other 63.
- Cause: a channel's held value remembers its previous sample: the first window after a 0.46 V
  rise of that channel's input read 0.86 mV beyond its new value, in the direction of the move
  (0.19 % of it). At -0.2165 V the channel's previous sample had been at +0.2165 V, so that
  calibration window read about 0.8 mV low and the offset half of that. In the record a channel's input moves at most about 74 mV
  from one of its samples to its next (the tone folds to bin 3 of its 64), so the record carries
  the memory as a small change of each channel's gain and phase, not as this error.
- Fix: a lead-in window a channel before each part (the second level and the sine too), as the
  deck's header lists: four windows more, 25 ns of 863.
- After: the stand-in's calibrated offsets 346.0 / 345.5 uV against the record's 341.4 / 347.3 uV,
  and no first-sample error (scratch numpy on the run's pair_held.txt). On the real phasegen_ti
  (pair_sfdr, typical): 285.5 / 291.0 uV against 290.5 / 294.9 uV; fs2_dbc -107.2 after calibration
  (-94.8 before).

### Q3. The nominal skew: the window clocks' 50 ps, not the sampling path
- Seen: pair_sfdr at typical, no mismatch: skew_ps -0.923 (B early), image_dbc -72.9, the largest
  spur, where the two channels are the same schematic from one MCLK node.
- Cause: B's window clock rises 0.25 ns after MCLK's rise and A's 0.30 ns (the benches' late end,
  50 ps apart, section 12): a scratch copy of the deck with CLKB at 0.30 ns too gave skew_ps
  -0.002, image_dbc -106.9 (sfdr_db 75.3, now HD3 in bin 55). So B's sampling instant moves
  about 18 fs for each ps its window opens earlier: the sampling path (MCLK's fall, the retiming
  gate, TRKB, MPD1 and MPD2, G) is not wholly independent of the window clock.
- Fix: none here; phasegen_ti is being designed on its own branch, which times the same path.
  Within section 12's budget (skew <= 2 ps, -66.4 dBc), beside the mismatch's 0.45 ps sigma.
- After: unchanged; pair_skew (|skew| <= 4 ps) holds at typical with 3.1 ps to spare.

### Q4. pair_skew_mismatch missed at slow_cold: 4.76 ps at seed 1
- Seen: `signoff sim signoff/anaswitch_hold_ti.toml pair_sfdr --corner slow_cold --samples 5 -j 2`
  (the mismatch rows' five seeds; 1235 s CPU for the nominal run and five seeds): skew_ps -4.76,
  -0.03, -4.40, -0.07, +0.21 at seeds 1 to 5 (pair_skew_mismatch misses at seeds 1 and 3, row
  4 ps); sfdr_db 58.85, 71.46, 59.53, 71.38, 71.42 (pair_sfdr_mismatch holds, row 54 dB; at seeds
  1 and 3 the image, -58.9 and -59.5 dBc, is the largest spur). The calibration did its part:
  offsets up to 1.78 mV, sfdr_raw_db 45.4 to 58.3 dB (the fs/2 spur), fs2_dbc after calibration
  -95.5 dBc or lower.
- Runs that set the candidates apart: a scratch deck (pair_sfdr's first 140 ns, 10 ps ceiling,
  TRK, TRKB and each switch's G saved) at seeds 1 to 3, slow_cold: TRKB's rise (50 % of VDD)
  after MCLK's fall, windows 10 to 17, is 130.9 ps in A against 128.3 ps in B at seed 1, 129.4
  against 129.7 at seed 2, 132.7 against 130.5 at seed 3; the mean of the two switches' G falls
  through 0.6 V differs between the channels by -2.3, +0.7 and -3.9 ps (B - A) at the three seeds.
- Cause: mismatch in the sampling path (MCLK's fall, the retiming gate, TRKB's driver, MPD1 and
  MPD2, G): about 2.5 ps sigma over these five seeds, against the 0.45 ps of section 12 (design
  review DR23). phasegen_ti at 3123373 carries first sizes; its commit says the sampling path's
  mismatch sizing follows. Nothing in the pair's top or benches enters this path but the MCLK net,
  which is one node in the hand-written top.
- Fix: not in the pair's files; the sizing belongs to phasegen_ti (branch helper/phasegen_ti).
- After: open; the row stays as section 12 sets it (|skew| <= 4 ps at the five seeds).

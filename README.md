# anaswitch-hold

anaswitch-hold is a power-switchable differential track-and-hold on IHP SG13G2 at 1.2 V. It is the
front end of an 80 MS/s droop-sensing ADC in a processor's power-management tiles. Its open-loop
PMOS source followers draw current only while CLK is high. A switch pulls each follower's gate to
the supply, and a second switch lets the sampling capacitor float so that the pull-up charges only
parasitics. Nothing sits in series with the follower, and the bias node is never switched. A
stopped clock (CLK low) is a powered-down IP that draws only its IREF branch. Its core (th_core)
and bias are drawn in Magic from the kit's device generators, and every row bench simulates their
extracted netlists; the phase generator and the bootstrapped switches are simulated from their
schematics. A real-number SystemVerilog model (model/anaswitch_hold.sv), fitted from block runs at
each corner, stands in for it in chip simulations, and the burst sequencer thctl (rtl/thctl.sv,
through the kit's stock OpenROAD flow) gates CLK for the ADC's bursts. The datasheet is
[docs/datasheet.md](docs/datasheet.md): pins, timing and the ADC's aperture budget, every row
against schematic, extracted and model, and the error budget at each corner.

## Block diagram

```
          +------------------------------- anaswitch_hold ---------------------------------+
 INP -50R-+-> bootswitch+ --VGP--+--> Cs+ (0.5 pF MIM) -- BP+ -- SPD2+ (GON) -- VSS          |
          |  (pedestal           +--> SPD1+ (PON) to VDD                                      |
          |   compensation)      +--> MF+ gate    MF+: source OUTP, drain VSS, n-well WP      |
          |                      +--> MR+ gate    MR+: replica 1/6, source = WP (drives MF's  |
          |                                       well); MWP+ (PON) pulls WP to VDD when off  |
          |                      MCS+ (VBP): VDD -> OUTP; MRCS+ (VBP): VDD -> WP  ---------------> OUTP (1 pF)
          |                      WP: port, 0.10 pF MIM ballast inside, n-well diode at the top  |
 INN -50R-+-> bootswitch- --VGN--  mirror image of the + side (well WN)  -----------------------> OUTN (1 pF)
 CLK -50R-+-> phasegen --> PON, GON to th_core (after a delay line); TRK, TRKB to both switches |
 IREF ----+-> bias ------> VBP (diode of MCS's L, 3200 um2 MOS decap to VDD)                  |
          +------------------------------------------------------------------------------------+
```

One cycle (80 MS/s, CLK high 6.25 ns), at typical: PON rises 0.735 ns after CLK (SPD1 and MWP
open); GON rises 0.082 ns later (Cs's bottom plate grounds, VG falls back to about the last
sample, MF turns on hard); TRK rises 0.125 ns after GON and falls 2.233 ns after CLK, the sampling
instant; the held output is read at 5.0 ns; GON falls 0.596 ns after CLK falls and PON 0.131 ns
after that (VG and the wells go to VDD, MF cuts off, MCS lifts OUT to VDD). The held output is
valid until GON falls, so an ADC that captures on CLK's fall has at least 0.4 ns at every corner
(row gon_after_clk). Figures from the phase generator's block bench (blk_phasegen) in the CI run
below, schematic.

| cell | source | ports | contents |
|---|---|---|---|
| `anaswitch_hold` | spice/anaswitch_hold.spice (hand-written) | VDD VSS CLK INP INN IREF OUTP OUTN | the blocks below, estimated wiring between them, the kit's n-well diode on WP and WN sized from the drawn wells |
| `phasegen` | xschem/phasegen.sch | VDD VSS CLK PON GON TRK TRKB | static CMOS taps, a four-inverter delay line before PON and GON, an RC track delay (rppd, cap_cmim) |
| `bootswitch` (x2) | xschem/bootswitch.sch | VDD VSS TRK TRKB IN VG | bootstrapped NMOS switch 16/0.13 um, 0.6 pF boost MIM, 12 fF pedestal compensation from a delayed TRKB |
| `th_core` | xschem/th_core.sch, layout/th_core.tcl | VDD VSS VBP PON GON VGP VGN OUTP OUTN WP WN | MF 150/0.26, MR 25/0.26, MCS 72/0.4, MRCS 12/0.4, SPD1, SPD2, MWP, Cs (4 MIM units), CWM, per side; 2952 um2 drawn |
| `bias` | xschem/bias.sch, layout/bias.tcl | VDD VSS IREF VBP | PMOS diode 16/0.4 um at IREF, decap 1600/2 um to VDD; 5780 um2 drawn |

Pins: CLK 0 to VDD (80 MS/s, 6.25 ns high; 20 MS/s keeps the high time); INP, INN 0.5 Vpp
differential around 0.15 V; IREF sinks 50 uA (I1 = 225 uA a follower while on); OUTP, OUTN valid
from 5.0 ns after CLK rises until GON falls after CLK's fall, each into 1 pF.

## Results

Two runs make the table, on this machine (8 cores; the kit's models at each corner); the cells
(phasegen, bootswitch, th_core, bias) are those of commit f6861e8 in both:
- "CI run": `.ci/run` on a fresh clone of commit 4ecf632 with an empty HOME, green (its wall time
  below). Its
  `signoff run signoff/anaswitch_hold.toml` simulates th_core and bias extracted from their layouts
  (`make extract`) and phasegen and bootswitch from their schematics: the **extracted** columns.
- "schematic run", at f6861e8: `signoff sim signoff/anaswitch_hold.toml BENCH --schematic` for each row bench,
  every corner and sample of its rows, all four cells from xschem (no wire estimates inside th_core
  any more): the **schematic** columns.

Corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, res/cap wcs), fast_hot (ff, 1.32 V,
100 C, res/cap bcs). "mismatch" is the worst of the fixed-seed samples where a row has them.

| row | limit | extracted typical | extracted slow_cold | extracted fast_hot | extracted mismatch | schematic typical | schematic slow_cold | schematic fast_hot | schematic mismatch |
|---|---|---|---|---|---|---|---|---|---|
| sfdr (dB) | >= 54 | 100.3 | 84.0 | 81.0 | - | 98.3 | 84.2 | 81.0 | - |
| sfdr_mismatch (dB, 5 seeds, fast_hot) | >= 54 | - | - | - | 80.08 (80.08 to 80.95) | - | - | - | 79.73 (79.73 to 80.47) |
| settling (mV) | <= 1 | 0.036 | 0.096 | 0.134 | - | 0.025 | 0.060 | 0.152 | - |
| supply_spur (dB, worst of 10 seeds) | >= 40 | not a corner of the row | 57.4 | 58.3 | worst of the 10 seeds at each corner | not a corner of the row | 58.0 | 58.2 | worst of the 10 seeds at each corner |
| power_80msps (mW) | <= 5 | 0.758 | - | - | - | 0.739 | - | - | - |
| power_20msps (mW) | <= 1.6 | 0.236 | - | - | - | 0.231 | - | - | - |
| offset_sigma (mV, 40 seeds) | <= 4 | - | - | - | 0.744 (typical) | - | - | - | 0.838 (typical) |
| function_typical (mV) | <= 15 | 8.37 | - | - | - | 8.63 | - | - | - |
| function (mV) | <= 15 | 8.37 | 9.07 | 8.38 | - | 8.63 | 9.30 | 8.69 | - |
| gain (project's row) | >= 0.94 | 0.9687 | 0.9664 | 0.9688 | - | 0.9674 | 0.9652 | 0.9673 | - |
| gon_after_clk (ns, project's row) | >= 0.4 | 0.596 | 0.811 | 0.526 | - | the same (phasegen is a schematic in both) | | | |
| th_core_well_forward (mV, th_core.toml) | <= 200 | 108.3 | 107.0 | 102.1 | - | 103.0 | 104.2 | 94.9 | - |
| model_sfdr_match (dB; model 99.13, transistors 100.31) | <= 3 | 1.18 | - | - | - | - | - | - | - |
| model_spur_bin (project's row) | 0 | 0 (bin 6, HD2, both) | - | - | - | - | - | - | - |
| model_sndr (dB, stretch; noise from .noise, an estimate) | >= 56 | 60.3 (model) | - | - | - | - | - | - | - |
| model_function_typical, model_function (mV, project's rows, the model) | <= 15 | 8.30 | 8.96 | 8.33 | - | - | - | - | - |
| logic_bench, logic_reset (Icarus, thctl and the model) | 0, 0 | 0, 0 | - | - | - | - | - | - | - |
| flow_routed; flow_setup, flow_hold (ns, worst of slow and fast) | 0, >= 0, >= 0 | 0; 8.696, 0.106 | - | - | - | - | - | - | - |
| thctl_strobe_edge (ns, project's row, routed thctl) | <= 0.1 | 0.0156 | - | - | - | - | - | - | - |

The model rows' "extracted" column is the model (model/anaswitch_hold.sv) with parameters fitted
from block runs of the extracted core at that corner (benches `model` and `model_fit`); the
logic and flow rows are thctl's.

th_core_well_forward: extracted from the CI run's `signoff run signoff/th_core.toml`; schematic
from `signoff sim signoff/anaswitch_hold.toml blk_th_core --corner C` runs at commit c288655 (th_core's
schematic still with its wire estimates, before the layout). Planted faults in the CI
run: fault_well_tied_vdd caught by the gain row (0.839 to 0.847 against 0.94, extracted);
fault_switch_too_wide (bootswitch's MS at 128 um) caught by model_function_typical (27.26 mV
against 15, model); fault_logic_enable_phase caught by logic_bench (193 failures); fault_layout_well_merged caught by lvs ("the ports VDD and WP are shorted").

More figures (CI run, extracted, unless named): time from power-on to within 1 mV of the final
value (settle, t_settle_1mv_ns) 2.22 / 3.20 / 1.87 ns at typical / slow_cold / fast_hot; MF's
source-to-well forward bias in the whole IP (settle, well_fwd_mv) 89.4 / 83.4 / 85.8 mV; VBP kick
at power-on 1.74 / 1.41 / 2.17 mV (settle); HD2 and HD3 of the sfdr row at fast_hot -101.8 and
-81.0 dBc; gain of the whole IP 0.968 and the first sample after the 1 us stop 2.61 mV off
(function, typical). The bootstrapped switch's largest terminal
voltages (blk_bootswitch, schematic, 3 corners and 5 crossings): Vgs 1.391 V, Vgd 1.378 V, Vds
1.378 V, gate to bulk 1.51 V, junction forward bias 0.113 V for tens of ps at its edges; the kit's
rating for its thin-oxide devices is VGS <= 1.65 V at 125 C (its process specification, sections
2.1 to 2.3), and it gives no Vds rating beyond drain breakdown of at least 2.0 V (NMOS) and 2.2 V
(PMOS).

![function bench at typical](docs/function_typical.png)

docs/function_typical.png is made by `make` (scripts/plot_function.py, from the record of the
function bench at typical): held samples against the input and each sample's error.

### Crossings

`make crossings` on the cells of commit f6861e8 (th_core and bias extracted as in the CI run;
blk_th_core_devices on the schematic, as it probes devices by name), one run each, `--samples 0`;
the whole table with each run's wall time is build/crossings/summary.md. ss_hot: ss, 1.08 V,
100 C, wcs; ff_hot_low: ff, 1.08 V, 100 C, bcs; ff_cold: ff, 1.32 V, 0 C, bcs; ss_bcs: ss, 1.08 V,
0 C with bcs passives; ff_wcs: ff, 1.32 V, 100 C with wcs passives.

| bench: figure | target | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| settle: error_mv | <= 0.5 (row 1) | 0.420 | 0.112 | 0.011 | 0.104 | 0.011 |
| settle: t_settle_1mv_ns | - | 4.35 | 3.28 | 1.96 | 3.64 | 2.82 |
| settle: well_fwd_mv | <= 200 | 74.3 | 73.3 | 94.8 | 86.0 | 84.3 |
| sfdr: sfdr_db | >= 54 | 84.4 | 82.2 | 87.3 | 70.1 | 79.2 |
| sfdr: hd2_dbc | - | -98.5 | -94.5 | -101.5 | -93.4 | -111.4 |
| blk_th_core: fwd_max_mv | <= 200 | 102.5 | 91.7 | 109.9 | 108.3 | 102.9 |
| blk_th_core: gain (core alone) | >= 0.97 (budget) | 0.9723 | 0.9733 | 0.9763 | 0.9712 | 0.9761 |
| blk_th_core: vbp_kick_mv | <= 3 (budget) | 1.61 | 1.76 | 1.92 | 1.37 | 2.15 |
| blk_th_core_devices: mcs_vsd_margin_mv (schematic) | >= 100 (budget) | 128.8 | 229.0 | 446.2 | 115.7 | 465.9 |
| blk_phasegen: t_gon_fall_ns | >= 0.4 | 0.929 | 0.676 | 0.435 | 0.802 | 0.532 |
| blk_phasegen: d0_ns (CLK to PON) | - | 1.114 | 0.815 | 0.536 | 0.990 | 0.632 |
| blk_phasegen: pon_width_err_ps | - | 26.7 | -9.7 | -13.6 | 10.9 | -1.0 |
| blk_phasegen: t_trk_ns | 1.6 to 3.2 | 2.86 | 2.03 | 1.83 | 2.24 | 2.63 |
| blk_bootswitch: vgs_max_v | <= 1.65 (kit) | 1.154 | 1.131 | 1.391 | 1.167 | 1.375 |
| blk_bootswitch: jfwd_max_v | - | 0.096 | 0.085 | 0.108 | 0.113 | 0.090 |

Nothing stops working at a crossing and no row misses. The least margins: settling 0.420 mV at
ss_hot (the R3-1 target is 0.5 mV): the later power-on that DR15 asks for leaves the follower and
well tail less time before the 5 ns read (design notes P5). sfdr 70.1 dB at ss_bcs (HD3 -70.1 dBc,
about 75 uV on 243 mV); not traced yet: incomplete settling at the 5 ns read is the likely cause
(GON rises 1.0 ns after CLK there), but no run has separated it. t_gon_fall_ns 0.435 ns at ff_cold,
35 ps over 0.4.

### Open items

Each is listed in signoff/pending where it is a row, cell or fault:
- signoff/pending is empty: every row, cell and fault is built and met in the CI run.
- The model's SFDR at fast_hot is 68.1 dB against the transistors' 81.0 dB (design notes M9; the
  match row is at typical, as the specification's); its HD3 at typical comes from a 38.75 MHz run
  (M6). The transistor SFDR at typical moved 0.51 dB with every tolerance ten times tighter, over
  the 0.5 dB aim (datasheet, "What is not characterised").
- phasegen and bootswitch have no layout; the row benches simulate their schematics.
- With DR15's delay line PON rises 0.54 to 1.11 ns after CLK (crossings), over the plan's 0.3 ns
  budget for that delay (Architecture, section 4); the settle and sfdr rows above carry it.
- The bootstrapped switch forward-biases some junctions by up to 0.113 V for tens of ps at its
  edges (blk_bootswitch, schematic); not mended (design notes B8).

## Two commands

On a fresh machine with the tools of this kit's workplace (xschem, Magic, ngspice 45, the IHP
SG13G2 kit under $PDK_ROOT, `signoff`, Python 3):

    make            # the main job: netlists, layouts, extraction, the function bench at typical, build/function_typical.png
    make check      # the tests: netlists, layouts, extraction, unit tests, the model in Icarus and Verilator, then `signoff run` on each configuration

`.ci/run` installs what it uses and calls `make check`. While designing: `make sim BENCH=settle
CORNER=fast_hot` runs one bench at one corner; `make layout` draws th_core and bias
(build/layout/CELL.gds, with Magic's DRC count); `make extract` extracts them with parallel fingers
merged (build/extracted_own/CELL.spice); `make layout-png` redraws docs/CELL_layout.png; `make
crossings` runs the block benches, settle and sfdr at the five crossings (build/crossings/summary.md);
`make model-test` runs the model in Icarus and Verilator and compares them; `make model-params`
refits model/params/typical.txt; `make model-plots` draws the model's plots from a model bench run;
`make logic` runs thctl's bench and reset test; `make logic-png` redraws docs/thctl_burst.png;
`make flow` runs thctl through OpenROAD-flow-scripts ($FLOW_HOME).

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). `make check` runs
`signoff run` on each configuration in signoff/ and prints signoff/pending:
- signoff/anaswitch_hold.toml (kind models, which includes the specification's locked limits,
  signoff/anaswitch_hold.limits.toml): every row of the specification and of the project's own, on
  th_core and bias extracted, the model bench (at every corner), the logic bench and the flow, and the faults
  fault_well_tied_vdd, fault_switch_too_wide and fault_logic_enable_phase;
- signoff/th_core.toml (kind analog): drc, lvs and pex of th_core and bias, the row
  th_core_well_forward, and the fault fault_layout_well_merged.

Only a last line of SIGNOFF PASS is signed off. In the CI run both configurations end in SIGNOFF
PASS: `SIGNOFF PASS anaswitch_hold: 3 passed; not applicable: logic, liberty, arcs, reference,
rebuilt, goals` (spec 21 of 21 items, faults 3 of 3, lock) and `SIGNOFF PASS th_core: 6 passed;
not applicable: lef, rebuilt, goals`; signoff/pending is empty. signoff marks the rows of
anaswitch_hold.toml "met on the schematic" because phasegen and bootswitch have no layout; the
runs' netlists (cells.spice in each run folder) hold th_core and bias as extracted.

Wall time of each bench in the CI run (8 cores; signoff runs the corners and seeds side by side;
from each run folder's deck and log times): function 3 runs of 262 to 273 s; sfdr 8 runs (3 corners
and the 5 sfdr_mismatch seeds) of 196 to 240 s; settle 3 runs of 21 to 26 s; supply 20 runs of 90
to 111 s; offset 43 runs (40 seeds and the gain row's 3 corners) of 9 to 16 s; power 1 run of 91 s;
blk_phasegen 3 runs of 23 to 32 s; model 1 run of 449 s (its transistor record 236 s of it);
model_fit 3 runs of 271 to 281 s; logic 6 s; flow 99 s. The spec check took 959 s and the faults
259 s after it (fault_switch_too_wide 257 s, fault_well_tied_vdd 21 s, fault_logic_enable_phase
4 s, side by side); signoff/th_core.toml 3 s for its fault. `make check` took 1257 s (21 minutes)
against the 30 minute limit; a first CI run of this change, with the switch fault aimed at the
every-corner row, took about 30 minutes (faults 573 s), which is why it aims at the typical row.

The extraction that the rows simulate is the project's own (`make extract`, set as `extracted` in
both configurations): Magic with the commands and thresholds of signoff's own, then
scripts/merge_fingers.py, which writes each transistor's parallel fingers as one device with
m = N and keeps every net's junction area and perimeter (design notes L9, L10). signoff's pex
check matches it to the schematic. On signoff's per-finger extraction the sfdr bench took 863 s
at fast_hot, on the merged one 195 s, with the held values within 10 uV (L9).

## Layout

![th_core layout](docs/th_core_layout.png)

th_core (layout/th_core.tcl, 2952 um2): the Cs units A B B A across the top (MIM, Metal5 and
TopMetal1), the well ballasts at the ends; the follower row with MF+ and MF- each split in halves
over four floating well islands, ABBA, MR at the ends; the current sources MCS and MRCS as 14 ABBA
units in one VDD well with SPD1 and MWP, SPD2 at the ends; VGP and VGN at the top, VBP, PON and GON
at the bottom. bias (layout/bias.tcl, docs/bias_layout.png): MD, RL and the decap as ten
160/2 um units in one VDD well. Both images are made by `make layout-png` (scripts/plot_layout.py)
from the GDS.

## Layout of the repository

    xschem/      leaf cells (schematics, the reason for each size beside each device)
    layout/      th_core.tcl and bias.tcl (Magic, the kit's generators; draw.tcl their shared procedures),
                 extract.tcl (the own extraction)
    spice/       the hand-written top level
    model/       anaswitch_hold.sv (the real-number model), bench.py and fit.py (the model bench: block
                 runs, fit, the model beside the transistors), decks/ (the block runs), params/typical.txt
                 (generated: make model-params)
    rtl/         thctl.sv, the burst sequencer
    flow/        run.sh (OpenROAD-flow-scripts on thctl), its config, SDC and per-corner STA script
    benches/     the six row benches (dut.inc holds the common conditions), blocks/ (block benches),
                 logic/ (thctl's self-checking Icarus bench and reset test)
    scripts/     measure.py (the row benches' figures: spectra, settling, offset, function), spectrum.py
                 (the coherent spectrum that measure.py and the model bench share), merge_fingers.py,
                 crossings_summary.py, plot_function.py, plot_layout.py, plot_logic.py, plotting.py (their
                 shared ending), flow_figures.py (the flow's figures from its reports)
    tests/       unit tests of the scripts; tests/cases/ holds the test inputs written here;
                 tests/faults/ the planted faults (patches applied to a copy by signoff)
    crossings/   the crossings' own corners (outside signoff/ and CI)
    signoff/     the two configurations, the locked limits copy, pending
    docs/        datasheet.md, review.md (the review table), design-notes.md (failures, causes, fixes), plots

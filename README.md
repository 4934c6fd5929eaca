# anaswitch-hold

anaswitch-hold is a power-switchable differential track-and-hold on IHP SG13G2 at 1.2 V, drawn as
one placeable macro (167.4 x 137.9 um, GDS and LEF from `make layout`). It is the front end of an
80 MS/s droop-sensing ADC in a processor's power-management tiles. Its open-loop PMOS source
followers draw current only while CLK is high. A switch pulls each follower's gate to the supply,
and a second switch lets the sampling capacitor float so that the pull-up charges only parasitics.
Nothing sits in series with the follower, and the bias node is never switched. A stopped clock
(CLK low) is a powered-down IP that draws only its IREF branch. All four leaf cells (th_core,
bias, bootswitch, phasegen) are drawn in Magic from the kit's device generators and assembled by
a short script with no router; every row bench simulates the drawn macro: its top cell extracted
with the leaves as instances, over each leaf's own extraction. A real-number SystemVerilog model
(model/anaswitch_hold.sv), fitted from block runs at each corner, stands in for it in chip
simulations, and the burst sequencer thctl (rtl/thctl.sv, through the kit's stock OpenROAD flow)
gates CLK for the ADC's bursts. The datasheet is [docs/datasheet.md](docs/datasheet.md): pins and
the macro's LEF, timing and the ADC's aperture budget, every row by view, the model at each
corner and the error budget.

Two channels also come as a time-interleaved pair, anaswitch_hold_ti (338.2 x 137.1 um, GDS and
LEF from `make layout`): 160 MS/s from one input, each channel sampling on the falling edge of one
shared master clock MCLK through mirror-image paths, each powered only in its own window clock's
high time. Its section below gives its block diagram, floorplan, timing and results.

## Block diagram

```
          +------------------------------- anaswitch_hold ---------------------------------+
 INP -50R-+-> bootswitch+ --VGP--+--> Cs+ (0.5 pF MIM) -- BP+ -- SPD2+ (GON) -- VSS          |
          |  (pedestal           +--> SPD1+ (PON) to VDD                                      |
          |   compensation;      +--> MF+ gate    MF+: source OUTP, drain VSS, n-well WP      |
          |   boost well TOPP)   +--> MR+ gate    MR+: replica 1/6, source = WP (drives MF's  |
          |                                       well); MWP+ (PON) pulls WP to VDD when off  |
          |                      MCS+ (VBP): VDD -> OUTP; MRCS+ (VBP): VDD -> WP  ---------------> OUTP (1 pF)
          |                      WP: 0.10 pF MIM ballast inside, the kit's n-well diode on it  |
 INN -50R-+-> bootswitch- --VGN--  mirror image of the + side (well WN, boost well TOPN) -------> OUTN (1 pF)
 CLK -50R-+-> phasegen --> PON, GON to th_core (after a delay line); TRK, TRKB to both switches |
 IREF ----+-> bias ------> VBP (diode of MCS's L, 3200 um2 MOS decap to VDD)                  |
          +------------------------------------------------------------------------------------+
```

Floorplan (layout/anaswitch_hold.tcl; x = 0 is th_core's centre line; docs/anaswitch_hold_layout.png):

```
 +--------------------------- anaswitch_hold 167.4 x 137.9 um -------------------------------+
 | p-tap ring (VSS) on the edge; Metal5 rings: VSS outer, VDD inner     OUTP ^   ^ OUTN      |
 |   +--------------+    +---------------------------------+    +--------------+            |
 |   | bootswitch+  |VGP | th_core: Cs units A B B A,      |VGN | bootswitch-  |            |
INP -| (xswp)       |----| followers, MCS, MRCS            |----| (xswn, the + |- INN       |
 |   | 38.6 x 34.4  | WP | 2952 um2                        | WN |  cell mirrored)           |
 |   +--------------+    +---------------------------------+    +--------------+            |
 |   channel: Metal3 lanes VSS, VDD, VBP, PON | GON, TRKB, TRK; Metal4 risers; TRK and TRKB   |
 |   from one driver at x = 0 to both switches over equal lengths                           |
CLK -          +----------- phasegen (xpg) 66.4 x 16.1 um -----------+                       |
 |             +------------ drivers' pins up, towards the core ------+                       |
 |      +------------------------- bias (xbias), decap ---------------------------+          |
 |      +---------------------------------------------------------------------------+         |
 +-----------------------  IREF v (Metal4)   VSS (Metal5)              VDD v (Metal4) -------+
```

One cycle (80 MS/s, CLK high 6.25 ns), at typical: PON rises 0.736 ns after CLK (SPD1 and MWP
open); GON rises shortly after (Cs's bottom plate grounds, VG falls back to about the last sample,
MF turns on hard); TRK rises after GON and falls 2.211 ns after CLK, the sampling instant; the
held output is read at 5.0 ns; GON falls 0.632 ns after CLK falls, then PON (VG and the wells go
to VDD, MF cuts off, MCS lifts OUT to VDD). The held output is valid until GON falls, so an ADC
that captures on CLK's fall has at least 0.4 ns at every corner (row gon_after_clk). Figures from
the phase generator's block bench (blk_phasegen, extracted) in the CI run below.

| cell | source | ports | contents | area |
|---|---|---|---|---|
| `anaswitch_hold` | layout/anaswitch_hold.tcl (the macro); spice/anaswitch_hold.spice (the hand-written top: the macro's lvs schematic and the schematic view's top) | VDD VSS CLK INP INN IREF OUTP OUTN | the four leaves, straps by coordinates, rails and a substrate-tap ring; the kit's n-well diode on WP, WN, TOPP and TOPN sized from the drawn wells | 23107 um2 (167.38 x 137.94 um) |
| `phasegen` | xschem/phasegen.sch, layout/phasegen.tcl | VDD VSS CLK PON GON TRK TRKB | static CMOS taps, a four-inverter delay line before PON and GON, a straight rppd/MIM track timer | 1076.8 um2 |
| `bootswitch` (x2) | xschem/bootswitch.sch, layout/bootswitch.tcl | VDD VSS TRK TRKB IN VG TOP | bootstrapped NMOS switch 16/0.13 um, 0.6 pF boost MIM (4 units), 12 fF pedestal compensation from a delayed TRKB; TOP the boost PMOS's n-well | 1332.2 um2 |
| `th_core` | xschem/th_core.sch, layout/th_core.tcl | VDD VSS VBP PON GON VGP VGN OUTP OUTN WP WN | MF 150/0.26, MR 25/0.26, MCS 72/0.4, MRCS 12/0.4, SPD1, SPD2, MWP, Cs (4 MIM units), CWM, per side | 2952 um2 |
| `bias` | xschem/bias.sch, layout/bias.tcl | VDD VSS IREF VBP | PMOS diode 16/0.4 um at IREF, decap 1600/2 um to VDD | 5780.4 um2 |

Areas: signoff's figure CELL.area_um2 (drc check) in the CI run. Pins: CLK 0 to VDD (80 MS/s,
6.25 ns high; 20 MS/s keeps the high time); INP, INN 0.5 Vpp differential around 0.15 V; IREF
sinks 50 uA (I1 = 225 uA a follower while on); OUTP, OUTN valid from 5.0 ns after CLK rises
until GON falls after CLK's fall, each into 1 pF.

## Results

Two runs make the table, on this machine (8 cores; the kit's models at each corner):
- "CI run": `.ci/run` on a fresh clone of commit 6776182 with an empty HOME, green, 1639 s. Its
  `signoff run signoff/anaswitch_hold.toml` simulates the drawn macro: the four leaves from their
  own extractions (`make extract`) and the level above them, the macro's top cell extracted by
  Magic with the leaves as instances (build/extracted_own/anaswitch_hold_top.spice, which
  benches/dut.inc includes): the **extracted** columns. Since 6776182 no netlist has changed: a
  procedure that th_core's and bootswitch's scripts shared moved into layout/draw.tcl (their GDS
  compare equal in KLayout's LayoutDiff), and comments and documents.
- "schematic run", at f6861e8: `signoff sim signoff/anaswitch_hold.toml BENCH --schematic` for each
  row bench, every corner and sample of its rows, all four cells from xschem under the
  hand-written top with its wiring estimates: the **schematic** columns. These are the cells of
  that commit, before phasegen and bootswitch were drawn; the schematic run was not repeated on
  the present schematics, but for one bench: `make schematic-view BENCH=settle CORNER=typical` at
  e147da3 gave settling 0.026 mV (well_fwd_mv 99.8, vbp_kick_mv 1.98).

Which top each view simulates: the extracted view, the macro's extracted top cell (straps, their
coupling, the well diodes sized from the drawn wells); the schematic view (`make schematic-view
BENCH=... CORNER=...`, outside CI), the hand-written top spice/anaswitch_hold.spice with its
wiring estimates.

Corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, res/cap wcs), fast_hot (ff, 1.32 V,
100 C, res/cap bcs). "mismatch" is the worst of the fixed-seed samples where a row has them.

| row | limit | extracted typical | extracted slow_cold | extracted fast_hot | extracted mismatch | schematic typical | schematic slow_cold | schematic fast_hot | schematic mismatch |
|---|---|---|---|---|---|---|---|---|---|
| sfdr (dB) | >= 54 | 95.9 | 82.2 | 82.1 | - | 98.3 | 84.2 | 81.0 | - |
| sfdr_mismatch (dB, 5 seeds, fast_hot) | >= 54 | - | - | - | 81.29 (81.29 to 82.37) | - | - | - | 79.73 (79.73 to 80.47) |
| settling (mV) | <= 1 | 0.034 | 0.081 | 0.016 | - | 0.025 | 0.060 | 0.152 | - |
| supply_spur (dB, worst of 10 seeds) | >= 40 | not a corner of the row | 63.0 | 61.4 | worst of the 10 seeds at each corner | not a corner of the row | 58.0 | 58.2 | worst of the 10 seeds at each corner |
| power_80msps (mW) | <= 5 | 0.762 | - | - | - | 0.739 | - | - | - |
| power_20msps (mW) | <= 1.6 | 0.237 | - | - | - | 0.231 | - | - | - |
| offset_sigma (mV, 40 seeds) | <= 4 | - | - | - | 0.854 (typical) | - | - | - | 0.838 (typical) |
| function_typical (mV) | <= 15 | 9.33 | - | - | - | 8.63 | - | - | - |
| function (mV) | <= 15 | 9.33 | 9.99 | 9.48 | - | 8.63 | 9.30 | 8.69 | - |
| gain (project's row) | >= 0.94 | 0.9651 | 0.9625 | 0.9647 | - | 0.9674 | 0.9652 | 0.9673 | - |
| gon_after_clk (ns, project's row) | >= 0.4 | 0.632 | 0.878 | 0.545 | - | 0.596 | 0.811 | 0.526 | - |
| model_sfdr_match (dB; model 94.47, transistors 95.89) | <= 3 | 1.42 | - | - | - | - | - | - | - |
| model_sfdr_match_corners (dB, project's row) | <= 3 | - | 0.09 (model 82.10, transistors 82.19) | 0.56 (model 82.66, transistors 82.09) | - | - | - | - | - |
| model_spur_bin (project's row) | 0 | 0 (bin 55, HD3, both) | 0 (bin 55) | 0 (bin 55) | - | - | - | - | - |
| model_sndr (dB, stretch; noise from .noise, an estimate) | >= 56 | 60.3 (model) | - | - | - | - | - | - | - |
| model_function_typical, model_function (mV, project's rows, the model) | <= 15 | 9.25 | 9.88 | 9.41 | - | - | - | - | - |
| logic_bench, logic_reset (Icarus, thctl and the model) | 0, 0 | 0, 0 | - | - | - | - | - | - | - |
| flow_routed; flow_setup, flow_hold (ns, worst of slow and fast) | 0, >= 0, >= 0 | 0; 8.696, 0.106 | - | - | - | - | - | - | - |
| thctl_strobe_edge (ns, project's row, routed thctl) | <= 0.1 | 0.0156 | - | - | - | - | - | - | - |
| th_core_well_forward (mV, th_core.toml) | <= 200 | 91.2 | 91.6 | 84.7 | - | 103.0 | 104.2 | 94.9 | - |
| bias_vbp_kick (mV, bias.toml) | <= 3 | 1.94 | 1.58 | 2.41 | - | - | - | - | - |
| bootswitch_sfdr (dB, held VG, bootswitch.toml) | >= 72 | 88.3 | 75.9 | 86.4 | - | - | - | - | - |
| blk_phasegen (ps, PON width error, phasegen.toml) | <= 50 | 9.4 | 6.6 | 0.7 | - | - | - | - | - |
| macro_settling (mV, macro.toml) | <= 1 | open: signoff cannot read the macro's extraction (tool row in signoff/pending); the settling row above is the same bench on the same netlist | | | | | | | |

The model rows' "extracted" columns are the model (model/anaswitch_hold.sv) with parameters fitted
from block runs of the drawn macro at that corner (the model bench); the logic and flow rows are
thctl's. The rows of th_core, bias, bootswitch and phasegen come from their own configurations'
`signoff run` in the same CI run, each on its block's extraction: th_core driven by its drawn
neighbours (the phase generator, both switches and bias, their own extractions), bias under
th_core's VBP side as kit devices, the switch pair through kit CMOS drivers sized as phasegen's
and loaded by kit-device copies of th_core's input side, phasegen into its next stages' gates.
The schematic column of gon_after_clk is the CI run at 4ecf632 (phasegen was a schematic in
every view then); th_core_well_forward's schematic column is from `signoff sim
signoff/anaswitch_hold.toml blk_th_core --corner C` runs at commit c288655 (before the layout).

Planted faults in the CI run, each a patch applied by signoff to a copy of the project:
fault_well_tied_vdd (the wells strapped to VDD in the macro's script and the hand-written top;
build `make layout extract`) caught by the gain row (0.8365 to 0.8433 against 0.94, extracted);
fault_switch_too_wide (bootswitch's MS at 128 um in layout/bootswitch.tcl and its schematic;
build `make layout extract`) caught by model_function_typical (29.14 mV against 15, model);
fault_logic_enable_phase caught by logic_bench (193 failures); fault_layout_well_merged
(th_core.toml) caught by lvs; fault_macro_trk_crossed (TRK and TRKB crossed at the - switch in
the macro's script; macro.toml) caught by lvs (the switch's TRK and TRKB nets unmatched).

Offset sigma, drawn against before it was drawn (0.854 mV in the CI run against 0.744 mV at
f6861e8, 40 seeds each): the same spread, as far as 200 seeds can tell. Two runs of `signoff sim
signoff/anaswitch_hold.toml offset --corner typical --samples 200 -j 2`, seeds 1 to 200, on this
session's machine: the drawn macro (netlists as at 5130ce9; extracted) gives 0.842 mV (standard
error 0.042), and the netlist of f6861e8 (th_core and bias extracted, phasegen and bootswitch from
their schematics, the hand-written top; built in a worktree of that commit) gives 0.768 mV (0.038).
Seeds 1 to 40 of each reproduce the figures above (0.854 and 0.744). Split into five groups of 40
seeds, the drawn macro's own sigma ranges from 0.672 to 1.025 mV and the earlier netlist's from
0.744 to 0.807 mV, so the 0.11 mV between the two 40-seed figures is less than one netlist's own
spread over 40 seeds. The ratio of the 200-seed variances is 1.20; its 95 % interval (F with
199 and 199 degrees of freedom) is about 0.91 to 1.59, so the runs cannot exclude a term of up to
0.59 mV rms added in quadrature by the drawing, nor show one. The offsets of the same seed on the
two netlists are uncorrelated (-0.07): the kit's draws follow each netlist's devices, so no seed
compares one device set under both.

More figures (CI run, extracted, unless named): time from power-on to within 1 mV of the final
value (settle, t_settle_1mv_ns) 2.14 / 2.92 / 1.78 ns at typical / slow_cold / fast_hot; MF's
source-to-well forward bias in the whole IP (settle, well_fwd_mv) 88.3 / 82.5 / 84.4 mV; VBP kick
at power-on 1.73 / 1.41 / 2.15 mV (settle); HD2 and HD3 of the sfdr row -103.2 / -103.1 / -101.0
and -95.9 / -82.2 / -82.1 dBc; gain of the whole IP 0.964 (function, typical); the least VDD -
V(OUT) at a held instant 0.288 V at slow_cold (sfdr, mcs_vsd_min_v). The bootstrapped switch
alone (blk_bootswitch, bootswitch.toml): on-resistance at 0.275 V 47.9 / 62.6 / 47.3 ohm, largest
Vgs 1.352 / 1.255 / 1.434 V against the kit's 1.65 V rating for its thin-oxide devices at 125 C
(its process specification, sections 2.1 to 2.3).

![function bench at typical](docs/function_typical.png)

docs/function_typical.png is made by `make` (scripts/plot_function.py, from the record of the
function bench at typical): held samples against the input and each sample's error; its title
names the corner and the view of the run it plots, read from that run's folder
(scripts/run_view.py). The committed plot is from the function record of `.ci/run` on a fresh
clone of 5130ce9 (extracted, the drawn macro).

### Crossings

`make crossings` at commit 5efc71c on the drawn macro (the same cells and extracted top as the
CI run; blk_th_core_devices on the schematic, as it probes devices by name), one run each,
`--samples 0`; the whole table with each run's wall time is build/crossings/summary.md. ss_hot:
ss, 1.08 V, 100 C, wcs; ff_hot_low: ff, 1.08 V, 100 C, bcs; ff_cold: ff, 1.32 V, 0 C, bcs;
ss_bcs: ss, 1.08 V, 0 C with bcs passives; ff_wcs: ff, 1.32 V, 100 C with wcs passives.

| bench: figure | target | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| settle: error_mv | <= 0.5 (row 1) | 0.438 | 0.031 | 0.012 | 0.109 | 0.076 |
| settle: t_settle_1mv_ns | - | 4.37 | 3.33 | 2.07 | 3.67 | 2.90 |
| settle: well_fwd_mv | <= 200 | 73.9 | 72.1 | 93.4 | 85.6 | 83.6 |
| settle: vbp_kick_mv | <= 3 | 1.60 | 1.78 | 1.94 | 1.41 | 2.03 |
| sfdr: sfdr_db | >= 54 | 82.7 | 79.6 | 88.8 | 70.8 | 79.9 |
| sfdr: hd2_dbc | - | -102.3 | -98.2 | -103.4 | -99.5 | -107.7 |
| blk_th_core: fwd_max_mv | <= 200 | 83.6 | 72.4 | 94.1 | 93.4 | 83.7 |
| blk_th_core: gain (core alone) | >= 0.97 (budget) | 0.9722 | 0.9732 | 0.9763 | 0.9713 | 0.9762 |
| blk_th_core: error_mv | <= 0.3 (budget) | 0.425 (misses) | 0.036 | 0.008 | 0.104 | 0.074 |
| blk_th_core: vbp_kick_mv | <= 3 (budget) | 1.60 | 1.76 | 1.92 | 1.37 | 2.15 |
| blk_th_core_devices: mcs_vsd_margin_mv (schematic) | >= 100 (budget) | 128.2 | 239.5 | 456.6 | 122.6 | 468.3 |
| blk_phasegen: t_gon_fall_ns | >= 0.4 | 0.992 | 0.705 | 0.456 | 0.876 | 0.545 |
| blk_phasegen: d0_ns (CLK to PON) | - | 1.127 | 0.810 | 0.531 | 1.027 | 0.613 |
| blk_phasegen: pon_width_err_ps | - | 25.8 | -11.8 | -14.5 | 5.3 | -0.6 |
| blk_phasegen: t_trk_ns | 1.6 to 3.2 | 2.89 | 2.01 | 1.79 | 2.35 | 2.52 |
| blk_bootswitch: sfdr_db (held VG) | >= 72 (row's limit) | 72.5 | 86.3 | 93.7 | 82.8 | 86.8 |
| blk_bootswitch: vgs_max_v | <= 1.65 (kit) | 1.247 | 1.221 | 1.444 | 1.238 | 1.453 |
| blk_bootswitch: jfwd_max_v | - | 0.106 | 0.103 | 0.131 | 0.120 | 0.110 |

No row misses at a crossing. The least margins: settling 0.438 mV at ss_hot (the R3-1 target is
0.5 mV): the later power-on that DR15 asks for leaves the follower and well tail less time before
the 5 ns read (design notes P5). blk_th_core's own settling at ss_hot, 0.425 mV, is over the core's
0.3 mV budget line: that bench now takes its phases from the drawn phase generator, whose PON
comes 1.127 ns after CLK there, against the stand-in's 0.2 ns before (a budget line, not a row;
the whole IP's settle row holds). sfdr 70.8 dB at ss_bcs: set at the sampling, not at the 5 ns read
(design notes R2; review R4-2); not mended. gon_after_clk 0.456 ns at ff_cold, 56 ps over 0.4. The
switch's held-VG SFDR 72.5 dB at ss_hot, 0.5 dB over the bootswitch row's limit (a crossing, not
one of the row's corners).

### Open items

Each is listed in signoff/pending where it is a row, cell or fault:
- macro:pex:anaswitch_hold and macro:spec:macro_settling, open with reasons that start with
  'tool:': signoff's netlist reader knows no kit n-well diode ddnwpsub, which the macro's
  extraction carries on WP, WN and both TOP wells, so signoff/macro.toml ends SIGNOFF OPEN, not
  SIGNOFF PASS (design notes A3). The own checks that stand in are named in the pending rows.
- sfdr at ss MOS with bcs passives 70.8 dB (HD3), set at the sampling; the fix (the track timer
  started after the delay line) is not cheap and not made (design notes R2).
- With DR15's delay line PON rises 0.53 to 1.13 ns after CLK (crossings), over the plan's 0.3 ns
  budget for that delay (Architecture, section 4); the settle and sfdr rows carry it.
- The bootstrapped switch forward-biases some junctions by up to 0.131 V for tens of ps at its
  edges (blk_bootswitch, crossings); not mended (design notes B8).
- The transistor SFDR at typical moved 0.51 dB with every tolerance ten times tighter, over the
  0.5 dB aim (datasheet, "What is not characterised").

## Two commands

On a fresh machine with the tools of this kit's workplace (xschem, Magic, ngspice 45, the IHP
SG13G2 kit under $PDK_ROOT, `signoff`, Python 3 with KLayout's module):

    make            # the main job: netlists, layouts, extraction, the function bench at typical, build/function_typical.png
    make check      # the tests: netlists, layouts, extraction, unit tests, the model in Icarus and Verilator, then `signoff run` on each configuration

`.ci/run` installs what it uses and calls `make check`. While designing: `make sim BENCH=settle
CORNER=fast_hot` runs one bench at one corner; `make layout` draws the four leaves and the macro
(build/layout/CELL.gds, with Magic's DRC count; build/layout/anaswitch_hold.lef); `make extract`
extracts the leaves with parallel fingers merged (build/extracted_own/CELL.spice), the macro's
top cell with the leaves as instances (build/extracted_own/anaswitch_hold_top.spice) and the
well diodes' sizes (build/extracted_own/wells.spice); `make layout-png` redraws docs/CELL_layout.png
and docs/anaswitch_hold_layout.png; `make schematic-view BENCH=settle CORNER=typical` runs a bench on
the schematics under the hand-written top; `make crossings` runs the block benches, settle and
sfdr at the five crossings (build/crossings/summary.md); `make model-test` runs the model in
Icarus and Verilator and compares them; `make model-params` refits model/params/typical.txt;
`make model-plots` draws the model's plots from a model bench run; `make logic` runs thctl's bench
and reset test; `make logic-png` redraws docs/thctl_burst.png; `make flow` runs thctl through
OpenROAD-flow-scripts ($FLOW_HOME).

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`); only a last line of
SIGNOFF PASS is signed off. `make check` runs `signoff run` on each configuration in signoff/ and
prints signoff/pending:
- signoff/anaswitch_hold.toml (kind models, which includes the specification's locked limits,
  signoff/anaswitch_hold.limits.toml): every row of the specification and of the project's own on
  the drawn macro, the model bench (at every corner), the logic bench and the flow, and the
  faults fault_well_tied_vdd, fault_switch_too_wide and fault_logic_enable_phase;
- signoff/th_core.toml, signoff/bias.toml, signoff/bootswitch.toml, signoff/phasegen.toml (kind
  analog): drc, lvs and pex of each leaf, one row on that block at every corner (th_core's also
  the fault fault_layout_well_merged);
- signoff/macro.toml (kind analog): drc, lvs (against the hand-written top's connectivity over
  the leaves' schematics), pex and lef of the macro, the row macro_settling, and the fault
  fault_macro_trk_crossed.
signoff/analog.inc holds the kit, corners and simulator settings that the analog configurations
include; it is not a configuration. The models configuration runs in the background, and the
five small ones run one after another beside its fault phase (they start when signoff makes
that phase's folder).

The same `.ci/run` on fresh clones of 028a167 (the documents' commit; no netlist changed since
6776182) and of bebbdbf (blk_bias's fixture written once, benches/blocks/core_side.inc) took 1626 s
and 1566 s and gave the same verdicts and, compared in report.json, the same figures of every
configuration. Last lines of the CI run (clone of 6776182): `SIGNOFF PASS anaswitch_hold: 2 passed; not
applicable: lock, logic, liberty, arcs, reference, rebuilt, goals` (spec 22 of 22, faults 3 of 3;
lock is not applicable in a clone with no ../shared beside it), `SIGNOFF PASS bias: 4 passed`,
`SIGNOFF PASS bootswitch: 4 passed`, `SIGNOFF OPEN macro (not signed off): 4 passed; open: pex,
spec`, `SIGNOFF PASS phasegen: 4 passed`, `SIGNOFF PASS th_core: 5 passed`. The macro is not
signed off: its two open items are the tool rows above.

Wall time in the CI run (8 cores; `make check` 1639 s against the 28 minute limit): building and
the tests before signoff about 66 s; signoff/anaswitch_hold.toml 1573 s, of which the spec check
1196 s and the faults 375 s after it (fault_switch_too_wide reruns the model bench at typical);
the small configurations beside the faults: bias 12 s, bootswitch 158 s, macro 17 s, phasegen
34 s, th_core 68 s. Each bench's runs (signoff runs the corners and seeds side by side; from each
run folder's deck and log times, the model bench from its own record): function 3 runs of 338 to
347 s; sfdr 8 runs (3 corners and the 5 sfdr_mismatch seeds) of 216 to 313 s; settle 3 of 27 to
28 s; supply 20 of 103 to 131 s; offset 43 (40 seeds and the gain row's 3 corners) of 9 to 13 s;
power 1 of 114 s; blk_phasegen 3 of 41 to 45 s; model 3 of 448 / 388 / 388 s wall and 803 / 759 /
772 s CPU (typical / slow_cold / fast_hot; its block runs three at a time); logic 7 s; flow
131 s; blk_bootswitch 3 of about 157 s; blk_th_core 3 of about 60 s; blk_bias 3 of about 11 s.
An sfdr run on the drawn macro was timed first, before the benches moved to it (`signoff sim
... sfdr --corner typical`, six runs side by side: 258 s wall).

The extraction that the rows simulate is the project's own (`make extract`, set as `extracted`
in each configuration): Magic with the commands and thresholds of signoff's own, then
scripts/merge_fingers.py, which writes each transistor's parallel fingers as one device with
m = N and keeps every net's junction area and perimeter (design notes L9, L10); signoff's pex
check matches each leaf's to its schematic. The macro's top cell is extracted hierarchically
(layout/extract_top.tcl) and written as a netlist over the leaves by scripts/top_netlist.py.

## Layout

![anaswitch_hold layout](docs/anaswitch_hold_layout.png)

The macro (layout/anaswitch_hold.tcl, 167.38 x 137.94 um): th_core in the middle of the top row
with a switch on each side (the - side the + cell mirrored), VGP and VGN straight across 3 um gaps
on Metal3 with nothing else beside them, VSS dropping through each gap between them and the
channel; the channel under the core carries VSS, VDD, VBP, PON, GON, TRKB and TRK on Metal3 lanes,
TRK and TRKB leaving their one driver at x = 0 and reaching both switches over equal lengths;
phasegen centred under the channel with its drivers' pins up; bias at the bottom; a p-tap ring on
the edge under Metal5 VSS and VDD rings. Ports: INP, INN and CLK on Metal3 at the left and right
edges, OUTP and OUTN on Metal4 at the top edge, IREF and VDD on Metal4 and VSS on Metal5 at the
bottom edge. The inner nets that benches probe (VBP, VGP, VGN, PON, GON, TRK, TRKB, WP, WN) are
labelled in the top cell. Magic's DRC finds nothing in the top cell; the kit's deck passes the
whole GDS (macro.toml drc).

![th_core layout](docs/th_core_layout.png)

th_core (layout/th_core.tcl, 2952 um2): the Cs units A B B A across the top (MIM, Metal5 and
TopMetal1), the well ballasts at the ends; the follower row with MF+ and MF- each split in halves
over four floating well islands, ABBA, MR at the ends; the current sources MCS and MRCS as 14 ABBA
units in one VDD well with SPD1 and MWP, SPD2 at the ends; VGP and WP at the left edge, VGN and WN
at the right, OUTP and OUTN up, VDD, VBP, PON and GON down. bias (layout/bias.tcl,
docs/bias_layout.png): MD, RL and the decap as ten 160/2 um units in one VDD well.
bootswitch (layout/bootswitch.tcl, docs/bootswitch_layout.png, 38.6 x 34.4 um): one device row
under a Metal3 channel, CB as 2 x 2 MIM units, MS and CK by VG's pin, the boost PMOS in one n-well
(TOP). phasegen (layout/phasegen.tcl, docs/phasegen_layout.png, 66.4 x 16.1 um): two rows and a
channel, the track timer's rppd straight under the right half with its MIM over it, the PON, GON,
TRK and TRKB drivers on the top edge. All images are made by `make layout-png`
(scripts/plot_layout.py) from the GDS.

## Layout of the repository

    xschem/      leaf cells (schematics, the reason for each size beside each device): th_core, bias,
                 bootswitch, phasegen, phasegen_ti
    layout/      th_core.tcl, bias.tcl, bootswitch.tcl, phasegen.tcl, phasegen_ti.tcl (Magic, the kit's
                 generators; draw.tcl their shared procedures, gates.tcl the rows and columns of gates
                 that both phase generators draw with), channel.tcl (one channel's placement and straps,
                 and the rings and ending that both macros share), anaswitch_hold.tcl (the channel's
                 macro), anaswitch_hold_ti.tcl (the interleaved pair), extract.tcl (the leaves' own
                 extraction), extract_top.tcl (a macro's top cell, leaves as instances)
    spice/       the hand-written tops (anaswitch_hold.spice, anaswitch_hold_ti.spice: the macros' lvs
                 schematics and the schematic view's tops)
    model/       anaswitch_hold.sv (the real-number model), bench.py and fit.py (the model bench: block
                 runs, fit, the model beside the transistors), decks/ (the block runs), params/typical.txt
                 (generated: make model-params)
    rtl/         thctl.sv, the burst sequencer
    flow/        run.sh (OpenROAD-flow-scripts on thctl), its config, SDC and per-corner STA script
    benches/     the channel's six row benches (dut.inc holds the common conditions), the pair's four
                 (pair_sfdr, pair_settle, pair_function, pair_power; pair.inc), blocks/ (block benches),
                 logic/ (thctl's self-checking Icarus bench and reset test)
    scripts/     measure.py (the row benches' figures: spectra, settling, offset, function), pair.py (the
                 pair's: calibration, spurs, skew from each channel's phase, function, settling),
                 spectrum.py (the coherent spectrum that measure.py, pair.py and the model bench share),
                 merge_fingers.py, crossings_summary.py, plot_function.py, plot_layout.py, plot_logic.py,
                 plotting.py (their shared ending), run_view.py (the corner and view of a run folder),
                 flow_figures.py (the flow's figures from its reports), top_netlist.py (a macro's
                 extracted top as a netlist over the leaves), well_area.py (a floating well's area,
                 perimeter and diode sides from the GDS), add_extblock.py (the rppd's EXTBlock in the GDS)
    tests/       unit tests of the scripts; tests/cases/ holds the test inputs written here;
                 tests/faults/ the planted faults (patches applied to a copy by signoff)
    crossings/   the crossings' own corners (outside signoff/ and CI)
    signoff/     the nine configurations, analog.inc (what the analog ones share), the locked limits copy,
                 pending
    docs/        datasheet.md, review.md (the review table), design-notes.md (failures, causes, fixes), plots

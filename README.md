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
- "CI run": `.ci/run` on a fresh clone of commit 678d132 with an empty HOME (this session's run,
  1753 s for `make check`; the whole .ci/run 29 min 13 s wall and 190 CPU-minutes, see "CI time"
  below). Its `signoff run signoff/anaswitch_hold.toml` simulates the drawn macro: the four leaves
  from their own extractions (`make extract`) and the level above them, the macro's top cell
  extracted by Magic with the leaves as instances (build/extracted_own/anaswitch_hold_top.spice,
  which benches/dut.inc includes): the **extracted** columns. Every row figure of the channel's
  configurations is the same as in the CI run of 6776182 that this table showed before and in a
  run of 5130ce9 this session, compared in each configuration's values.csv (power_20msps 0.2366345
  against 0.2366349 mW, the one change, from the power bench's lifted step ceiling in its
  powered-down stretches, design notes C2). Commits after 678d132 change documents and move the
  bias's straps into a procedure of layout/channel.tcl (both macros' GDS compare equal in
  KLayout's LayoutDiff).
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

## The time-interleaved pair (anaswitch_hold_ti)

Two channels, each the drawn channel (th_core and two bootstrapped switches), sample one input at
160 MS/s in all: channel A in even MCLK periods, B in odd ones. Interleaving turns channel
differences into spurs: an offset difference at fs/2, a gain difference and a sampling-time skew
at fs/2 - fin (1 ps of skew is -72.4 dBc at 76.25 MHz). So both channels end their track on the
falling edge of one master clock MCLK, through mirror-image paths (MCLK's fall, the retiming gate,
TRKB's driver and strap, the switch's MPD1 and MPD2, G), and the ADC's back end takes each
channel's offset and gain from two DC levels (+-0.2165 V, sqrt(3)/2 of the peak) and corrects
them; skew is not calibrated. Each channel is powered only in its own window clock's high time
(CLKA, CLKB, one MCLK period each), so a stopped pair (both window clocks low) is powered down
whatever MCLK does.

```
          +------------------------------- anaswitch_hold_ti -------------------------------+
 INP -50R-+-> bootswitch+ A --VGP_A--+                          +--VGP_B-- bootswitch+ B <-+- INP
 INN -50R-+-> bootswitch- A --VGN_A--+-- th_core A (OUTPA,OUTNA) | th_core B --VGN_B-- bootswitch- B
 CLKA ----+-> phasegen_ti A: PON_A, GON_A from CLKA; TRK_A, TRKB_A from MCLK's fall, once a window
 CLKB ----+-> phasegen_ti B: the same from CLKB
 MCLK ----+-> both phasegen_ti (160 MHz; both channels sample on its falling edge)
 IREF ----+-> bias --> VBP to both cores
          +----------------------------------------------------------------------------------+
```

| leaf | count | source | ports | what it does |
|---|---|---|---|---|
| `th_core`, `bootswitch`, `bias` | 2, 4, 1 | as the channel's | as the channel's | the drawn cells; one bias, VBP to both cores |
| `phasegen_ti` | 2 | xschem/phasegen_ti.sch, layout/phasegen_ti.tcl (108.8 x 14.4 um) | VDD VSS CLK MCLK PON GON TRK TRKB | PON and GON from CLK: rising one gate after it, falling after a four-inverter line (so GON falls at least 0.4 ns after CLK); TRK and TRKB from MCLK: one pulse a window, ending on MCLK's fall, none while CLK is low, a NAND latch reset by CLK low; no timer |

Top, hand-written: `anaswitch_hold_ti VDD VSS MCLK CLKA CLKB INP INN IREF OUTPA OUTNA OUTPB OUTNB`
(spice/anaswitch_hold_ti.spice, the pair's lvs schematic and the schematic view's top); drawn by
layout/anaswitch_hold_ti.tcl, which places each channel with the same procedure as the channel's
macro (layout/channel.tcl).

Floorplan (docs/anaswitch_hold_ti_layout.png; x = 0 is the centre line):

```
 +------------------------------ anaswitch_hold_ti 338.2 x 137.1 um -----------------------------+
 |  INP strap (Metal3) over both channels to both outer edges        INN ^ ^ INP (top centre)     |
 | +-------+ +-------------+ +-------+  centre   +-------+ +-------------+ +-------+               |
 | | sw+ A | | th_core A   | | sw- A |  gap:     | sw- B | | th_core B   | | sw+ B |   OUTPA, OUTNA|
 | +-------+ +-------------+ +-------+  VSS, VDD +-------+ +-------------+ +-------+   OUTPB, OUTNB|
 |   A's lanes (TRK, TRKB, PON, GON, VBP, VDD, VSS)  lines,  B's lanes (A's mirror image)  up top  |
CLKA- [ phasegen_ti A, MCLK pin on its right ]  MCLK  [ phasegen_ti B, MCLK pin on its left ] -CLKB
 |                         +-------- bias (VBP on Metal2 to the centre) --------+                 |
 +---------------- IREF v ------------------ MCLK ^ (bottom centre) ------------- VDD v ----------+
```

Channel B is A mirrored about the centre line (every leaf's orientation flipped), so the two
sampling paths are mirror images. MCLK rises on Metal4 up the centre line between two VSS lines
and parts in two mirror-image Metal3 branches to the phase generators' MCLK pins; INN comes down
the centre line from the top edge to both inner switches; INP runs from the top centre over the
cores to both outer edges and down to the outer switches; VBP leaves the bias on Metal2 to the
centre line and parts there to both cores' lanes. Rings as the channel's macro. Magic's DRC finds
nothing in the top cell; the kit's deck passes the whole GDS and lvs matches the hand-written top
(macro_ti.toml in the CI run).

Timing, one window of channel A (t from the MCLK rise that opens it; B the same one MCLK period
later; figures from phasegen_ti's block bench, blk_phasegen_ti, extracted, no mismatch: `signoff
sim signoff/phasegen_ti.toml blk_phasegen_ti --corner C --samples 0` on its helper branch at
0650feb, typical / slow_cold / fast_hot):

| t | event |
|---|---|
| 0.1 to 0.3 ns | CLKA rises (the benches: 0.30 ns; CLKB 0.25 ns after its MCLK rise) |
| CLKA + d_on (0.237 / 0.352 / 0.175 ns) | PON_A rises, then GON_A; TRK_A rises after GON_A (TRKB_A falls 57 / 89 / 41 ps after TRK_A rises) |
| MCLK's fall (3.125 ns at 50 % duty; 2.81 ns at 45 %) + the path's delay | TRK_A falls, TRKB_A rises 35.9 / 46.2 / 32.2 ps later, G falls: A's sampling instant; PON leads it by at least 2.44 / 2.39 / 2.47 ns with MCLK at 45 % and CLKA at 0.3 ns (the plan asks 1.6 ns, design review DR22) |
| CLKA + 5.0 ns | A's held output read |
| 6.25 ns | MCLK rises (B's window): no second TRK pulse in A's window (the latch) |
| CLKA's fall + 0.653 / 0.920 / 0.537 ns | GON_A falls (at least 0.4 ns after CLKA's fall, DR15), then PON_A |

### The pair's results

From the CI run (clone of 678d132), on the drawn pair: its top cell extracted with the leaves as
instances (build/extracted_own/anaswitch_hold_ti_top.spice, which benches/pair.inc includes), with
the kit's n-well diode on each channel's wells, over the leaves' own extractions: the
**extracted** columns. Rows of the project's own (signoff/anaswitch_hold_ti.toml). Mismatch: the
5 fixed seeds of pair_sfdr at slow_cold.

| row | limit | extracted typical | extracted slow_cold | extracted fast_hot | extracted mismatch (slow_cold, 5 seeds) |
|---|---|---|---|---|---|
| pair_sfdr (dB, after calibration) | >= 54 | 73.26 | 71.98 | 71.35 | - |
| pair_sfdr_mismatch (dB) | >= 54 | - | - | - | 67.91 (67.91 to 71.78) |
| pair_skew (ps, \|B - A - 6.25 ns\|) | <= 4 | 0.88 | 0.45 | 1.12 | 1.68 (0.27 to 1.68) |
| pair_settling (mV) | <= 1 | 0.059 | 0.018 | 0.021 | - |
| pair_function_typical, pair_function (mV) | <= 15 | 9.99 | 10.45 | 10.15 | - |
| pair_trk_pulses | 0 | 0 | 0 | 0 | - |
| pair_stopped_current (uA) | <= 125 | 54.5 | - | - | - |
| pair_power (mW, 160 MS/s) | <= 5 | 1.576 | - | - | - |
| phasegen_ti_skew (ps, phasegen_ti.toml, 5 seeds each) | <= 1.5 | 0.60 to 2.12 | 0.51 to 3.00 | 0.40 to 1.89 | misses: 7 of 15 over 1.5 |
| macro_ti_settling (mV, macro_ti.toml) | <= 1 | open: signoff cannot read the pair's extraction (tool row in signoff/pending); pair_settling above is the same bench on the same netlist | | | |

Printed beside them (CI run, extracted, typical / slow_cold / fast_hot): SFDR before calibration
73.15 / 71.98 / 71.29 dB (46.7 to 53.2 dB at the 5 seeds: the offset difference's fs/2 spur,
-46.7 to -53.2 dBc, which calibration takes to -93.8 dBc or below); the largest spur after
calibration the image at fs/2 - fin (-73.3 / -76.8 / -71.3 dBc) or HD3 (bin 55 at slow_cold);
each channel's HD3 -75.6 / -72.0 / -73.3 dBc (A; B within 0.3 dB); each channel's gain 0.960 /
0.958 / 0.960 (A and B within 3e-5 nominal); signed skew -0.88 / -0.45 / -1.12 ps (B early: the
window clocks' 50 ps difference, design notes Q3); offsets after calibration at the seeds -1.03
to +0.68 mV (A) and -0.82 to +0.05 mV (B), input-referred; the VBP kick 1.70 / 1.37 / 2.11 mV
(pair_settle); the stopped pair's current 54.5 uA with MCLK running and 50.7 uA with it stopped
(typical); the first samples after each stop within the function figure (9.98 mV at typical).
The planted faults of the pair in the same run: fault_phasegen_ti_no_reset caught by
pair_function_typical (253 mV against 15), fault_macro_ti_mclk_half by the pair's lvs.

The schematic view of the pair's top (the hand-written spice/anaswitch_hold_ti.spice with its
wiring estimates; `make schematic-view SV_CONFIG=signoff/anaswitch_hold_ti.toml BENCH=...`) was
run only while the pair was not yet drawn, with phasegen_ti from its first schematic (3123373),
at typical: pair_sfdr 72.88 dB, skew -0.92 ps, pair_settle 0.064 mV, pair_function 9.80 mV,
pair_power 1.4635 mW (design notes Q1; not repeated on the present cells).

phasegen_ti alone (blk_phasegen_ti, CI run, extracted): its skew row misses. Two instances on one
MCLK, each driving a drawn switch pair, put their G falls 0.40 to 3.00 ps apart over 5 seeds a
corner, 7 of the 15 over the 1.5 ps row; 20 seeds at slow_cold give a sigma of the difference of
1.43 ps against the plan's 0.45 ps (`signoff sim signoff/phasegen_ti.toml blk_phasegen_ti --corner
slow_cold --samples 20`, on its helper branch). About 0.8 ps of it comes from the drawn switch's
MPD1 and MPD2, which this change keeps, and about 0.4 ps a PMOS stage of the path from the kit's
length mismatch, which does not shrink with area on the finger-merged devices of the project's
extraction (design notes PT). The pair's own skew over 5 seeds stays at 1.68 ps or less, under
its 4 ps row. No nominal skew: 0.005 ps at typical.

![anaswitch_hold_ti layout](docs/anaswitch_hold_ti_layout.png)

### The pair's open items

- phasegen_ti_skew misses (attempt 1 of 3 in signoff/pending).
- CI takes 29 min 13 s and 190 CPU-minutes with the pair (32 min 27 s and 212 in a second run
  of the same project), over the 28 minutes and 180 CPU-minutes it was to fit in; room must come from faster benches with the same figures (the
  channel's sfdr and supply benches and the model bench hold most of the rest: design notes C1 to
  C6).
- The pair's skew fault (its MCLK branches left unequal, with a short row pair_skew at typical)
  is not built: an unequal Metal3 branch adds well under 1 ps, not twice the row's 3 ps margin;
  listed in signoff/pending.
- `make crossings` does not yet run pair_settle and pair_sfdr at the crossings (only
  blk_phasegen_ti: PON leads the sampling instant by 2.38 ns or more, GON falls 0.47 ns or more
  after CLK, at ff_cold the least; its helper's runs).
- The drawn pair's pex and its row are open on signoff's reader (tool rows), as the channel's
  macro's.
- The pair's model and the burst sequencer's pair mode are not built (signoff/pending).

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
  fault_macro_trk_crossed;
- signoff/anaswitch_hold_ti.toml (kind models, the project's own rows): the interleaved pair's ten
  rows on the drawn pair and the fault fault_phasegen_ti_no_reset;
- signoff/phasegen_ti.toml (kind analog): drc, lvs and pex of phasegen_ti and its row
  phasegen_ti_skew at every corner over 5 seeds;
- signoff/macro_ti.toml (kind analog): drc, lvs, pex and lef of the drawn pair, the row
  macro_ti_settling, and the fault fault_macro_ti_mclk_half.
signoff/analog.inc holds the kit, corners and simulator settings that the analog configurations
and the pair's configuration include; it is not a configuration. `make check` runs the channel's
configuration alone until it makes its faults folder, then the pair's configuration and, beside
it, the analog ones one after another.

Last lines of the CI run (clone of 678d132): `SIGNOFF PASS anaswitch_hold: 3 passed; not
applicable: logic, liberty, arcs, reference, rebuilt, goals` (spec 22 of 22, faults 3 of 3, lock
passes with ../shared beside the clone), `SIGNOFF PASS anaswitch_hold_ti: 3 passed` (spec 10 of
10, faults 1 of 1), `SIGNOFF PASS bias: 5 passed`, `SIGNOFF PASS bootswitch: 5 passed`, `SIGNOFF
OPEN macro (not signed off): 5 passed; open: pex, spec`, `SIGNOFF OPEN macro_ti (not signed off):
5 passed; open: pex, spec`, `SIGNOFF PASS phasegen: 5 passed`, `SIGNOFF OPEN phasegen_ti (not
signed off): 4 passed; open: spec`, `SIGNOFF PASS th_core: 6 passed`. Not signed off: the two
macros (the tool rows of signoff/pending: signoff reads no kit n-well diode) and phasegen_ti (its
skew row misses, the first of three attempts, in signoff/pending).

### CI time

The CI run (8 cores, this session's machine with nothing else running): `make check` 1753 s, the
whole .ci/run 29 min 13 s wall and 11393 s CPU (190 CPU-minutes; /usr/bin/time over .ci/run) --
over the 28 minutes and 180 CPU-minutes that the pair was to fit in (design review DR21): a miss,
by 1.2 minutes and 10 CPU-minutes. A second run of the same .ci/run on a fresh clone of 0231f48
(this README's first version with the pair; the layout scripts' change since 678d132 leaves both
GDS equal) gave the same verdicts and, compared in each configuration's values.csv, the same
figures, in 32 min 27 s wall (make check 1946 s) and 12709 s CPU (212 CPU-minutes), with every
bench about 10 % slower (offset's 43 runs 528 s against 414 s in all, sfdr's 8 2447 s against
2195 s) and nothing else running: the machine's speed varies between runs by that much, so the
pair needs more room than the first run shows. A third, on a fresh clone of 832e3ae (the macros'
leaf reading moved into layout/channel.tcl, both GDS equal), gave the same verdicts and figures
again in 32 min 11 s (make check 1930 s) and 12527 s CPU (209 CPU-minutes). The same measure on a fresh clone of 5130ce9 (the channel
alone, before this session's faster benches) gave 153.5 CPU-minutes (and 1904 s of make check
wall, with other runs on the machine). Building and the tests before signoff about 70 s;
signoff/anaswitch_hold.toml 1578 s (its rows about 960 s, then its faults, 625 s beside the
others); signoff/anaswitch_hold_ti.toml 724 s beside that fault phase (rows 573 s, its fault 150
s), which ends the run; the analog configurations one after another beside both: bias 14 s,
bootswitch 239 s, macro 29 s, macro_ti 43 s, phasegen 45 s, phasegen_ti 116 s, th_core 74 s.
Each bench's runs in the CI run, wall seconds from each run folder's deck and log times (signoff
runs the corners and seeds side by side, more runs than cores during the pair's part, so these
are longer than a run alone): function 3 of 29 to 33 s (340 s before the lifted step ceiling,
design notes C1); sfdr 8 of 202 to 323 s; supply 20 of 96 to 118 s; offset 43 of 9 to 12 s;
settle 3 of 20 to 21 s; power 1 of 54 s; blk_phasegen 3 of 24 to 37 s; pair_sfdr 8 of 365 to
441 s (201 s CPU alone at typical, timed first on the drawn pair: `signoff sim
signoff/anaswitch_hold_ti.toml pair_sfdr --corner typical --samples 0 -j 1`); pair_function 3 of
166 to 184 s (about 105 s alone); pair_settle 3 of 79 to 82 s (about 30 s alone); pair_power 1 of
103 s (about 50 s alone); blk_phasegen_ti 15 of 46 to 76 s (about 25 s alone); blk_bootswitch 3
of 222 to 237 s; blk_th_core 3 of 54 to 58 s; blk_bias 3 of 11 to 12 s. The pair added about 43
CPU-minutes; the faster channel benches (function, power, blk_phasegen: the same figures, design
notes C1 to C6) took back about 12.5.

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

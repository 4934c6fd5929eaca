# anaswitch-hold

anaswitch-hold is a power-switchable differential track-and-hold on IHP SG13G2 at 1.2 V. It is the
front end of an 80 MS/s droop-sensing ADC in a processor's power-management tiles. Its open-loop
PMOS source followers draw current only while CLK is high. A switch pulls each follower's gate to
the supply, and a second switch lets the sampling capacitor float so that the pull-up charges only
parasitics. Nothing sits in series with the follower, and the bias node is never switched. A
stopped clock (CLK low) is a powered-down IP that draws only its IREF branch. This landing is the
first cut at transistor level, on the schematic.

## Block diagram

```
          +------------------------------- anaswitch_hold ---------------------------------+
 INP -50R-+-> bootswitch+ --VGP--+--> Cs+ (0.5 pF MIM) -- BP+ -- SPD2+ (GON) -- VSS          |
          |                      +--> SPD1+ (PON) to VDD                                      |
          |                      +--> MF+ gate    MF+: source OUTP, drain VSS, n-well W+      |
          |                      +--> MR+ gate    MR+: replica 1/6, source = W+ (drives MF's |
          |                                       well); MWP+ (PON) pulls W+ to VDD when off  |
          |                      MCS+ (VBP): VDD -> OUTP; MRCS+ (VBP): VDD -> W+  ---------------> OUTP (1 pF)
 INN -50R-+-> bootswitch- --VGN--  mirror image of the + side   ----------------------------------> OUTN (1 pF)
 CLK -50R-+-> phasegen --> PON, GON to th_core; TRK, TRKB to both bootswitches                |
 IREF ----+-> bias ------> VBP (diode of MCS's L, 3200 um2 MOS decap to VDD)               |
          +------------------------------------------------------------------------------------+
```

One cycle (80 MS/s, CLK high 6.25 ns): PON rises 0.25 ns after CLK (SPD1 and MWP open); GON rises
0.14 ns later (Cs's bottom plate grounds, VG falls back to about the last sample, MF turns on
hard); TRK rises 0.13 ns after GON and falls at 2.19 ns, the sampling instant; the held output is
read at 5.0 ns; GON falls 0.12 ns after CLK falls and PON 0.12 ns after that (VG and the wells go
to VDD, MF cuts off, MCS lifts OUT to VDD). Figures at typical from the phase generator's block
bench (blk_phasegen).

| cell | source | ports | contents |
|---|---|---|---|
| `anaswitch_hold` | spice/anaswitch_hold.spice (hand-written) | VDD VSS CLK INP INN IREF OUTP OUTN | the blocks below and estimated wiring between them |
| `phasegen` | xschem/phasegen.sch | VDD VSS CLK PON GON TRK TRKB | static CMOS taps and an RC track delay (rppd, cap_cmim) |
| `bootswitch` (x2) | xschem/bootswitch.sch | VDD VSS TRK TRKB IN VG | bootstrapped NMOS switch 16/0.13 um, 0.6 pF boost MIM |
| `th_core` | xschem/th_core.sch | VDD VSS VBP PON GON VGP VGN OUTP OUTN | MF 150/0.26, MR 25/0.26, MCS 72/0.4, MRCS 12/0.4, SPD1, SPD2, MWP, Cs, per side |
| `bias` | xschem/bias.sch | VDD VSS IREF VBP | PMOS diode 16/0.4 um at IREF, decap 1600/2 um to VDD |

Pins: CLK 0 to VDD (80 MS/s, 6.25 ns high; 20 MS/s keeps the high time); INP, INN 0.5 Vpp
differential around 0.15 V; IREF sinks 50 uA (I1 = 225 uA a follower while on); OUTP, OUTN valid
from 5.0 ns after CLK rises until GON falls after CLK's fall, each into 1 pF.

## Results

Each figure is from the schematic (xschem netlists with estimated wire and well loads, the kit's
models at the corner). "CI run" is the `signoff run signoff/anaswitch_hold.toml` inside
`.ci/run`, on a fresh clone with an empty HOME at commit 507f53c (the cells, benches and configuration of this landing), 2026-12-23, 532 s on 8 cores; its figures are the
worst over each row's corners or samples. "Bench run" is `make sim BENCH=... CORNER=...` on the
same netlists. Corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, res/cap wcs),
fast_hot (ff, 1.32 V, 100 C, res/cap bcs).

| row | limit | typical, schematic | slow_cold, schematic | fast_hot, schematic | mismatch, schematic | extracted |
|---|---|---|---|---|---|---|
| sfdr (dB) | >= 54 | 82.7 (bench run and CI run) | 76.1 (CI run) | 73.3 (CI run) | not yet run | not yet run (no layout) |
| settling (mV) | <= 1 | 0.005 (bench run and CI run) | 0.012 (CI run) | 0.829 (CI run) | not yet run | not yet run |
| supply_spur (dB, worst of 10 seeds) | >= 40 | 61.8 (bench run; typical is not a corner of the row) | 63.0 (bench run and CI run) | 62.0 (CI run) | the row is the worst of 10 seeds at each corner | not yet run |
| power_80msps (mW) | <= 5 | 0.722 (bench run and CI run) | not a corner of the row | not a corner of the row | - | not yet run |
| power_20msps (mW) | <= 1.6 | 0.227 (bench run and CI run) | not a corner of the row | not a corner of the row | - | not yet run |
| offset_sigma (mV, 40 seeds) | <= 4 | 0.747 (bench run and CI run) | not a corner of the row | not a corner of the row | the row is a sigma over 40 seeds | not yet run |
| function_typical (mV) | <= 15 | 9.40 (bench run and CI run) | - | - | not yet run | not yet run |
| function (mV) | <= 15 | 9.40 (CI run) | 9.76 (CI run) | 10.02 (CI run) | not yet run | not yet run |
| model_sfdr_match (dB) | <= 3 | not built (the model) | | | | |
| model_sndr (dB, stretch) | >= 56 | not built (the model) | | | | |
| logic_bench, logic_reset | 0 | not built (the logic) | | | | |
| flow_routed, flow_setup, flow_hold | 0, >= 0, >= 0 | not built (the flow) | | | | |

More figures that the benches print (typical, schematic, bench runs): gain of the whole IP 0.9625
(function); first sample after the 1 us stop 3.1 mV off (function; the gain error at its level);
worst VSD margin of MCS at the held instants 306 mV (sfdr, function); VBP kick 2.0 mV and VBP
drift from 5 to 50 ns 0.67 mV (settle); worst source-to-well forward bias of MF 140 mV (settle);
idle current with CLK low 50.7 uA (power, from a transient). Block bench figures at all three
corners are in docs/design-notes.md and docs/review.md.

![function bench at typical](docs/function_typical.png)

docs/function_typical.png is made by `make` (scripts/plot_function.py, from the record of the
function bench at typical, schematic): held samples against the input and each sample's error.

Open items, each listed in signoff/pending where it is a row, cell or fault:
- Settling at fast_hot is 0.829 mV of the 1 mV limit. A settle run at fast_hot that also probed
  VGP and VGN (scratch copy of the bench, schematic) shows why: the held node of the side near
  0 V (about 4 mV below VSS after the switch's pedestal) rises 0.70 mV between 5 and 50 ns, while
  the other side falls 0.16 mV; most likely the sampling switch's off-leakage, with its gate at
  VSS and about 0 V from gate to held node (the leakage paths were not separated in that run). VBP's recovery after its kick moves both outputs by about
  0.6 mV alike, which cancels. A longer or narrower switch, or a held node kept off VSS, would
  cut it; not tried in this landing.
- The phase generator's CLK-to-PON delay is 0.367 ns at slow_cold (0.3 ns budgeted) and its edges
  there are 109 to 138 ps (block bench).
- The MF source-to-well forward bias (140 mV at typical, up to 182 mV at ff, 1.32 V, 0 C in the
  block bench) depends on the estimated well capacitance until the wells are drawn.
- The bootstrapped switch lets some device pairs exceed VDD by up to 0.1 V for tens of ps at its
  edges, and some junctions see up to 0.11 V forward bias there (block bench).
- Not built yet: the th_core layout, the model, the logic, the flow and the faults.

## Two commands

On a fresh machine with the tools of this kit's workplace (xschem, ngspice 45, the IHP SG13G2 kit
under $PDK_ROOT, `signoff`, Python 3):

    make            # the main job: netlists, the function bench at typical, build/function_typical.png
    make check      # the tests: netlists, unit tests, then `signoff run` on each configuration

`.ci/run` installs what it uses and calls `make check`. While designing, `make sim BENCH=settle
CORNER=fast_hot` runs one bench at one corner.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). `make check` runs
`signoff run` on each configuration in signoff/ (today signoff/anaswitch_hold.toml, kind models,
which includes the specification's locked limits, signoff/anaswitch_hold.limits.toml) and prints
signoff/pending. Only a last line of SIGNOFF PASS is signed off. The current verdict is SIGNOFF
OPEN: the rows of the model, the logic and the flow are pending, with the parts not built yet.

Wall time of each bench in the CI run above (8 cores; signoff runs the corners and seeds side by
side; from each run folder's deck and log times): function 3 runs of about 190 s; sfdr 3 runs of
about 170 s; settle 3 runs of about 16 s; supply 20 runs of about 89 s (351 s from first to last);
offset 40 runs of about 8 s (79 s); power 1 run of 79 s. The sum over all runs is 55 CPU-minutes,
so a 2-core machine would need about 28 minutes against the 30 minute aim.

## Layout of the repository

    xschem/      leaf cells (schematics, the reason for each size beside each device)
    spice/       the hand-written top level
    benches/     the six row benches (dut.inc holds the common conditions) and blocks/ (block benches)
    scripts/     measure.py (coherent spectrum, settling, offset and function figures), plot_function.py
    tests/       unit tests of scripts/measure.py; tests/cases/ holds the test inputs we wrote
    signoff/     the configuration, the locked limits copy, pending
    docs/        review.md (the review table), design-notes.md (failures, causes, fixes), plots

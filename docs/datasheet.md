# anaswitch-hold: datasheet

A power-switchable differential track-and-hold on IHP SG13G2 at 1.2 V, the front end of an
80 MS/s droop-sensing ADC, delivered as one placeable macro (GDS and LEF). Open-loop PMOS source
followers draw current only while CLK is high: while CLK is low a switch pulls each follower's
gate to VDD and the sampling capacitor floats, so a stopped clock is a powered-down IP. The burst
sequencer thctl gates CLK for the ADC's short conversion bursts, and a real-number SystemVerilog
model stands in for the transistors in chip simulations.

Every figure names its run and its view: **extracted** (the drawn macro: its top cell extracted
with the four leaves as instances, over each leaf's own extraction), **schematic** (every cell
from xschem under the hand-written top with its wiring estimates) or **model**
(model/anaswitch_hold.sv with parameters fitted from block runs of the drawn macro at that corner).

Runs behind the figures, all on this machine (8 cores), the kit's models at each corner:
- **CI run**: `.ci/run` on a fresh clone of commit 6776182 with an empty HOME (`make check`:
  every configuration's `signoff run`), green, 1639 s. Its anaswitch_hold configuration simulates
  the drawn macro (the **extracted** column); its model bench fits and runs the model at each
  corner; the configurations th_core, bias, bootswitch and phasegen each run their block's row on
  its extraction.
- **schematic run**: `signoff sim signoff/anaswitch_hold.toml BENCH --schematic` for each row bench
  at commit f6861e8, every cell from xschem as it was then, before phasegen and bootswitch were
  drawn (not repeated on the present schematics).
- **crossings**: `make crossings` at commit 5efc71c (build/crossings/summary.md), the drawn macro.

## Pins

| pin | direction | what | condition |
|---|---|---|---|
| VDD | supply | 1.2 V | 1.08 to 1.32 V |
| VSS | supply | ground | |
| CLK | input | high = power-on window | 0 to VDD, 6.25 ns high; 80 MS/s (12.5 ns period) or slower with the same high time; low for any time = powered down |
| INP, INN | input | differential input | 0.5 Vpp differential (+-0.25 V) around 0.15 V common mode; tested through 50 ohm a side |
| IREF | input | bias current, sunk from the pin | 50 uA, constant (the followers run at 225 uA each while on) |
| OUTP, OUTN | output | held differential output | into 1 pF each (the ADC's input) |

Conditions of every figure below unless it says otherwise: CLK from 50 ohm with 100 ps edges, the
inputs through 50 ohm, 1 pF kit MIM load on each output, IREF 50 uA with 1 Mohm beside it.
Corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistors and capacitors wcs),
fast_hot (ff, 1.32 V, 100 C, bcs).

## The macro

`make layout` writes build/layout/anaswitch_hold.gds (the four leaves inside, as cells) and
build/layout/anaswitch_hold.lef (Magic's `lef write -hide`: CLASS BLOCK, SIZE 167.380 BY 137.940,
ORIGIN 83.690 0.000, every layer around the pins an obstruction). The LEF's rectangles are in the
layout's own frame (x = 0 on th_core's centre line); the table gives them from the macro's lower
left corner (x plus 83.69), in um. Each pin is the whole strap that reaches the edge.

| pin | layer | edge | rectangle (from the lower left corner) | use |
|---|---|---|---|---|
| VDD | Metal4 | bottom | x 155.18 to 155.58, y 0 to 3.90 (a tab from the inner Metal5 VDD ring) | POWER |
| VSS | Metal5 | bottom | x 10.10 to 17.90, y 0 to 2.00 (the outer Metal5 ring over the p-tap ring) | GROUND |
| CLK | Metal3 | left | x 0 to 53.21, y 71.28 to 71.58 | signal |
| INP | Metal3 | left | x 0 to 24.58, y 98.76 to 99.06 | signal |
| INN | Metal3 | right | x 142.80 to 167.38, y 98.76 to 99.06 | signal |
| IREF | Metal4 | bottom | x 36.91 to 37.31, y 0 to 9.10 | signal |
| OUTP | Metal4 | top | x 68.79 to 69.19, y 96.91 to 137.94 | signal |
| OUTN | Metal4 | top | x 98.19 to 98.59, y 97.81 to 137.94 | signal |

The macro's own configuration (signoff/macro.toml) passes drc (the kit's deck on the whole GDS),
lvs (against the hand-written top's connectivity over the leaves' schematics) and lef (3 of 3)
in the CI run; its pex and its row are open (a tool row in signoff/pending: signoff reads no kit
n-well diode, which the macro's extraction carries). Area 23107 um2, of which bias 5780, th_core
2952, the two switches 2 x 1332 and phasegen 1077 um2 (signoff's area figures).

## The time-interleaved pair anaswitch_hold_ti: pins and timing

Two channels at 160 MS/s in all from one input (README, "The time-interleaved pair"); its full
pages (the model of the pair, its error budget) come with its model. Top:
`anaswitch_hold_ti VDD VSS MCLK CLKA CLKB INP INN IREF OUTPA OUTNA OUTPB OUTNB`.

| pin | direction | what | condition |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V, ground | 1.08 to 1.32 V |
| MCLK | input | the sampling clock: each channel samples on its falling edge | 160 MHz (6.25 ns), duty 45 to 55 %, 0 to VDD; may run or stop while the pair is stopped |
| CLKA, CLKB | input | the window clocks: high = that channel's power-on window | each high for one MCLK period, A on even periods and B on odd, rising 0.1 to 0.3 ns after an MCLK rise and within 50 ps of each other; both low = the pair powered down; bursts start on A |
| INP, INN | input | differential input, shared | as the channel's: 0.5 Vpp differential around 0.15 V, through 50 ohm a side |
| IREF | input | bias current, sunk | 50 uA (one bias for both channels) |
| OUTPA, OUTNA | output | channel A's held output | into 1 pF each; valid from CLKA's rise + 5.0 ns until GON_A falls (at least 0.4 ns after CLKA falls) |
| OUTPB, OUTNB | output | channel B's held output | likewise from CLKB |

Sampling instants: A's is MCLK's fall inside A's window plus the path's delay (the retiming gate,
TRKB's driver and strap, the switch's MPD1 and MPD2, G); B's the same path, mirrored, one MCLK
period later. The back end takes each channel's offset and gain from windows at +0.2165 V and
-0.2165 V differential and corrects that channel's samples; the skew between the channels is not
calibrated (its rows: pair_skew, pair_skew_mismatch, and phasegen_ti_skew on the phase generators
and switches alone).

`make layout` writes build/layout/anaswitch_hold_ti.gds and .lef (CLASS BLOCK, SIZE 338.160 BY
137.140, ORIGIN 169.080 0.000). Pins from the lower left corner (x plus 169.08), in um:

| pin | layer | edge | rectangle | use |
|---|---|---|---|---|
| VDD | Metal4 | bottom | x 325.96 to 326.36, y 0 to 3.90 | POWER |
| VSS | Metal5 | bottom | x 10.10 to 17.90, y 0 to 2.00 (the outer ring) | GROUND |
| MCLK | Metal4 | bottom | x 168.88 to 169.28, y 0 to 71.93 (up the centre line) | signal |
| CLKA | Metal3 | left | x 0 to 33.07, y 71.28 to 71.58 | signal |
| CLKB | Metal3 | right | x 305.09 to 338.16, y 71.28 to 71.58 | signal |
| INP | Metal3 | top | x 169.68 to 169.98, y 132.54 to 137.14 | signal |
| INN | Metal4 | top | x 168.88 to 169.28, y 98.21 to 137.14 (down the centre line) | signal |
| IREF | Metal4 | bottom | x 122.30 to 122.70, y 0 to 9.10 | signal |
| OUTPA, OUTNA | Metal4 | top | x 69.79 to 70.19 and 99.19 to 99.59, from y 96.11 and 97.01 | signal |
| OUTPB, OUTNB | Metal4 | top | x 267.97 to 268.37 and 238.57 to 238.97, from y 96.11 and 97.01 | signal |

## Timing: the valid window and the capture edge

```
 CLK   ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
 PON   _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________   d0 after each CLK edge
 TRK   _______/‾‾‾‾‾‾‾‾\_________________________________   falls about 2.2 ns after CLK: the sampling instant
 OUT   ‾‾‾‾‾‾‾‾\__coth__ held ______________________/‾‾‾‾‾   reset at VDD, settles, holds
                          |<-- valid: 5.0 ns after CLK's rise until GON falls -->|
 GON   ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________   falls t_gon after CLK's fall
```

The held output is valid from 5.0 ns after CLK's rise (every row reads it there) until GON falls
after CLK's fall; then the sampling capacitor's bottom plate floats and PON lifts the follower's
gate and the output to VDD. The ADC captures on CLK's falling edge: thctl's adc_strobe is its
gated clock th_clk sent on with no flop, so the strobe's fall is CLK's fall at the track-and-hold.

Power-up: after VDD and IREF come up, the held output is valid only once VBP has settled
behind its decoupling capacitor. The bias's 3200 um2 MOS decap ties VBP to VDD, so VBP comes up
with VDD and only IREF pulls it down to its operating point. After a fast VDD ramp (10 ns), the
first windows read far too low. The function benches (the channel's and the pair's) are the ones
that bring VDD up: they ramp VDD and the IREF sink together from zero over 200 ns, open the first
window 1.5 us after the ramp starts, and their rows count that first window with the others. The
other benches start from the DC operating point, VBP settled. No bench here opens a first window
sooner than 1.5 us after the ramp starts.

Aperture budget (the ADC's capture against the end of the valid window):

| item | figure | run |
|---|---|---|
| GON's fall after CLK's fall at the track-and-hold's pin (row gon_after_clk, at least 0.4 ns) | 0.632 / 0.878 / 0.545 ns (typical / slow_cold / fast_hot) | blk_phasegen, extracted, CI run |
| the same at the five crossings, least | 0.456 ns (ff, 1.32 V, 0 C) | crossings, extracted |
| adc_strobe against th_clk at thctl's ports, either way (row thctl_strobe_edge, at most 0.1 ns) | 0.0156 ns at slow, 0.0064 ns at fast | flow bench (routed, slow and fast, 5 % derate), CI run |
| left for the ADC: its strobe buffer and switch turn-off after the strobe, and the wiring mismatch of the two clock nets outside thctl | at most 0.4 - 0.1 = 0.3 ns at every corner | budget |
| the ADC's own tracking of the held output before its capture | 5.0 ns to 6.25 ns after CLK's rise: 1.25 ns | the 6.25 ns high time |

CLK to PON (d0), which delays both edges alike, is 0.736 / 1.031 / 0.611 ns (blk_phasegen,
extracted, CI run); TRK falls (the sampling instant) 2.211 / 2.929 / 1.903 ns after CLK's rise,
1.79 to 2.89 ns at the crossings; PON's high time is CLK's within 9.4 ps at the three corners
(row blk_phasegen of phasegen.toml, at most 50 ps) and within 25.8 ps at the crossings.

## Results against the specification

Corners: typical / slow_cold / fast_hot. "mismatch" is the worst of the fixed-seed samples.

| row | limit | extracted (CI run) | schematic | model (CI run) |
|---|---|---|---|---|
| sfdr, 38.125 MHz, 128 points (dB) | >= 54 | 95.9 / 82.2 / 82.1 | 98.3 / 84.2 / 81.0 | 94.5 / 82.1 / 82.7 (model bench, its own record) |
| sfdr_mismatch, 5 seeds at fast_hot (dB) | >= 54 | 81.29 | 79.73 | no mismatch in the model |
| settling, 5 ns after power-on (mV) | <= 1 | 0.034 / 0.081 / 0.016 | 0.025 / 0.060 / 0.152 | 0.00002 / 0.0009 / 0.000003 (the coth residue alone) |
| supply_spur, 10 seeds (dB) | >= 40 | - / 63.0 / 61.4 | - / 58.0 / 58.2 | 79.2 / 84.5 / 76.8 (no mismatch) |
| power_80msps (mW) | <= 5 | 0.762 | 0.739 | not modelled |
| power_20msps (mW) | <= 1.6 | 0.237 | 0.231 | not modelled |
| offset_sigma, 40 seeds (mV) | <= 4 | 0.854 | 0.838 | no mismatch in the model |
| function_typical, function (mV) | <= 15 | 9.33 / 9.99 / 9.48 | 8.63 / 9.30 / 8.69 | 9.25 / 9.88 / 9.41 (rows model_function_typical, model_function) |
| gain (project's row) | >= 0.94 | 0.9651 / 0.9625 / 0.9647 | 0.9674 / 0.9652 / 0.9673 | 0.9644 / 0.9618 / 0.9639 (function record) |
| gon_after_clk (ns, project's row) | >= 0.4 | 0.632 / 0.878 / 0.545 | 0.596 / 0.811 / 0.526 (CI run at 4ecf632) | a parameter of the model |
| model_sfdr_match, model_sfdr_match_corners (dB) | <= 3 | - | - | 1.42 / 0.09 / 0.56: model 94.47 / 82.10 / 82.66 against transistors 95.89 / 82.19 / 82.09 |
| model_spur_bin (project's row) | 0 | - | - | 0 at every corner: both largest spurs in bin 55 (HD3) |
| model_sndr, 4096 points, noise on (dB, stretch) | >= 56 | - | - | 60.3 at typical (noise an estimate from .noise); 61.0 / 59.0 at slow_cold / fast_hot |
| logic_bench, logic_reset | 0, 0 | - | - | 0 failures, 0 unknown outputs (Icarus, thctl with the model) |
| flow_routed, flow_setup, flow_hold | 0, >= 0 ns, >= 0 ns | - | - | 0 violations; worst setup 8.696 ns, hold 0.106 ns (slow and fast, routed thctl) |
| thctl_strobe_edge (ns, project's row) | <= 0.1 | - | - | 0.0156 (routed thctl) |

Rows on one block, each in its own configuration and on its block's extraction (CI run): th_core
MF's source-to-well forward bias 91.2 / 91.6 / 84.7 mV (at most 200; blk_th_core, the core driven
by its drawn neighbours); bias VBP kick 1.94 / 1.58 / 2.41 mV (at most 3; blk_bias, th_core's VBP
side as kit devices); the switch pair's held-VG SFDR 88.3 / 75.9 / 86.4 dB (at least 72;
blk_bootswitch); PON's width error 9.4 / 6.6 / 0.7 ps (at most 50; blk_phasegen).

The model at each corner: the model bench fits the parameters from block runs at that corner and
compares the model with the transistors on the sfdr row's record; since design notes M9 was
mended (the window loop counting each window's phases from its own CLK rise) the model's SFDR is
within 1.42 dB of the transistors' at every corner, with the same largest spur. A user simulating
the chip at a corner takes that corner's model_params.txt from the model bench's run folder.

Planted faults (CI run), each a patch to a copy: fault_well_tied_vdd (wells strapped to VDD in the
macro's layout script and the hand-written top) caught by the gain row (0.8365 to 0.8433 against
0.94); fault_switch_too_wide (bootswitch's sampling switch at 128 um in its layout script and
schematic) caught by model_function_typical (29.14 mV against 15, model);
fault_logic_enable_phase (the clock-gate enable from a falling-edge flop) caught by logic_bench
(193 failures); fault_layout_well_merged (th_core's configuration) and fault_macro_trk_crossed
(the macro's configuration) caught by lvs.

## Error budget

From the model bench at each corner (CI run), the model with the parameters fitted there, at
38.125 MHz full scale (241 mV differential amplitude). Noise terms are estimates from .noise
(ngspice has no periodic noise analysis; devices are silent in transient): kT/C of the sampling
capacitor behind the switch from the track state's dominant pole, and the follower with its
current source at the held output, both sides together, rms differential.

| term | typical | slow_cold | fast_hot |
|---|---|---|---|
| kT/C noise (uV rms, estimate) | 102.2 | 96.0 | 117.4 |
| follower and MCS noise (uV rms, estimate) | 129.8 | 119.2 | 151.4 |
| noise in all (uV rms, estimate) | 165.2 | 153.0 | 191.6 |
| SNR from that noise (dB, estimate) | 60.28 | 60.92 | 58.99 |
| distortion: HD2 / HD3 (dBc) | -102.6 / -94.5 | -102.6 / -82.1 | -105.6 / -82.7 |
| distortion: THD (dBc) | -93.8 | -82.1 | -82.6 |
| settling: the coth residue 5 ns after power-on (uV) | 0.020 | 0.897 | 0.003 |
| supply injection: a 20 mV, 10 MHz tone on VDD (uV at the output, and dB below the tone) | 2.21, 79.2 | 1.19, 84.5 | 2.91, 76.8 |

Noise sets the SNDR at every corner (the model's SNDR over 4096 points 60.3 / 61.0 / 59.0 dB);
harmonic distortion stays 20 dB or more below it. The settling residue of the model is its
follower alone; the transistors' settle row (0.034 / 0.081 / 0.016 mV, extracted) carries what the
model does not: the held node's pedestal, the well and VBP's tails. The model has no mismatch, so
its supply injection comes from the drawn macro's asymmetry alone; the supply row's figures with
mismatch (63.0 and 61.4 dB, worst of 10 seeds) are the ones to design the ADC to.

## Plots

![held-output spectrum, model against transistors](model_spectrum.png)

docs/model_spectrum.png: the sfdr row's record at typical, transistors (the drawn macro) against
the model with its noise off, from the CI run's model bench at typical (sfdr 95.89 and 94.47 dB,
both largest spurs in bin 55), drawn by `make model-plots MODEL_RUN=...` (model/plot_model.py) on
that run's folder.

![settling from reset](model_settling.png)

docs/model_settling.png: one window of the levels block run (transistors, the drawn macro,
typical, the same run) against the coth branch from VDD with the fitted a, s and rate, started at
GON's rise, and the model's own output. The transistors come down later than the bare branch: the
held node first returns to the last sample and then tracks, which the model carries as its
switch; by 5 ns all three agree within the settle row's figures.

![anaswitch_hold layout](anaswitch_hold_layout.png)

docs/anaswitch_hold_layout.png: the macro as drawn (layout/anaswitch_hold.tcl), `make
layout-png`; the leaves' own plots are docs/th_core_layout.png, docs/bias_layout.png,
docs/bootswitch_layout.png and docs/phasegen_layout.png.

## The model in a chip simulation

model/anaswitch_hold.sv is a real-number SystemVerilog module with the pins of the transistor top
(`anaswitch_hold (VDD, VSS, CLK, INP, INN, IREF, OUTP, OUTN)`; VDD, VSS, the inputs, IREF and the
outputs are `real`, CLK a wire). Icarus (`iverilog -g2012`) and Verilator 5 (`--timing`) both take it;
`make model-test` runs both on one record and compares them (same held samples, noise on and off).
Its lines follow the settling equations: the switch tracks as a first-order switch whose time
constant depends on the input; from the reset at VDD each output comes down on the coth branch
V = a + s coth(t sqrt(k I1)/C_L + arcoth((V(0) - a)/s)), and uses the tanh form only for
a - s < V(0) < a + s; a distortion polynomial a side; VBP's kick at each power-on, recovering
between windows (so 80 MS/s, 20 MS/s and the first window after a stop differ); the supply's
coupling to each side; kT/C and follower noise (estimates from .noise). Plusargs: +params=FILE
(required: the parameter file that the model bench writes at its corner, model_params.txt in its run folder;
model/params/typical.txt is the one at typical, fitted on the drawn macro by its generator `make
model-params`; in the run that wrote it the model gave 94.47 dB on the sfdr row's record against
the transistors' 95.89 dB, both largest spurs in bin 55, the CI run's figures at typical),
+noise=0|1, +seed=N, +dt_ps=N. The model has no mismatch: its offset is that of the drawn macro's
asymmetry, and its supply spur is far below the supply row's, which comes from mismatch.

## The burst sequencer thctl

rtl/thctl.sv (synthesisable SystemVerilog) runs the track-and-hold's clock for N windows on a
request, through the kit's clock-gate cell sg13g2_lgcp_1 (instantiated; its enable comes from a
rising-edge flop, so it changes only while clk is high and every window is a whole high time).

| port | dir | what |
|---|---|---|
| clk | in | 80 MHz master clock |
| rst_n | in | asynchronous reset, active low; released through two flops (the third rising edge after release takes a request) |
| req | in | burst request, sampled on clk's rise; ignored while busy |
| nwin[7:0] | in | windows per burst, 1 to 255 (0: no window, busy for one cycle and done, so a handshake never hangs) |
| slow | in | 1: 20 MS/s, one window in four master cycles, the same 6.25 ns high time |
| th_clk | out | CLK of the track-and-hold: whole high times of clk, low (powered down) at rest |
| adc_strobe | out | th_clk sent on with no flop: the ADC captures on its falling edge |
| busy, done | out | busy from the request's edge to the first rising edge after the last window; done one cycle there |

![two bursts of the logic bench](thctl_burst.png)

docs/thctl_burst.png (`make logic-png`, scripts/plot_logic.py): two bursts of the logic bench in
Icarus, thctl with the model at its typical parameters (model/params/typical.txt), zero delay.

## What is not characterised

- A first window sooner than 1.5 us after VDD and IREF start to come up (Timing, "Power-up").
- The macro's own pex check and its row macro_settling: signoff reads no kit n-well diode (tool
  rows in signoff/pending); the locked settling row runs the same bench on the same netlist.
- The model: no mismatch; power not modelled; its HD3 at typical carried from a 38.75 MHz run
  (design notes M6).
- The transistor SFDR at typical moved 0.51 dB when reltol, abstol, vntol and chgtol were all
  made ten times tighter (100.31 to 99.80 dB, HD2 in bin 6 both times, a scratch run of the sfdr
  deck at typical on the core of an earlier landing); the aim was under 0.5 dB. Runs at reltol
  1e-6 stopped with 'timestep too small'. Not repeated on the drawn macro.
- Noise: estimates from .noise, never a transient noise simulation.
- Crossings (ss with bcs passives): sfdr 70.8 dB, the least, set at the sampling (design notes
  R2); not mended.
- The schematic view was last run at f6861e8, before phasegen and bootswitch were drawn.

# anaswitch-hold: datasheet

A power-switchable differential track-and-hold on IHP SG13G2 at 1.2 V, the front end of an
80 MS/s droop-sensing ADC. Open-loop PMOS source followers draw current only while CLK is high:
while CLK is low a switch pulls each follower's gate to VDD and the sampling capacitor floats, so a
stopped clock is a powered-down IP. The burst sequencer thctl gates CLK for the ADC's short
conversion bursts, and a real-number SystemVerilog model stands in for the transistors in chip
simulations.

Every figure names its run and its view: **extracted** (th_core and bias from their layouts,
phasegen and bootswitch from their schematics), **schematic** (every cell from xschem) or
**model** (model/anaswitch_hold.sv with parameters fitted from block runs at that corner).

Runs behind the figures, all on this machine (8 cores), the kit's models at each corner:
- **CI run**: `.ci/run` on a fresh clone of commit 4ecf632 with an empty HOME (`make check`: every
  configuration's `signoff run`). Its anaswitch_hold configuration simulates th_core and bias
  extracted from their layouts and phasegen and bootswitch from their schematics (the
  **extracted** column); the model benches run the model with parameters fitted at each corner.
- **schematic run**: `signoff sim signoff/anaswitch_hold.toml BENCH --schematic` for each row bench
  at commit f6861e8 (the cells are unchanged since), every cell from xschem.
- **crossings**: `make crossings` at commit f6861e8 (build/crossings/summary.md), extracted core.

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

Aperture budget (the ADC's capture against the end of the valid window):

| item | figure | run |
|---|---|---|
| GON's fall after CLK's fall at the track-and-hold's pin (row gon_after_clk, at least 0.4 ns) | 0.596 / 0.811 / 0.526 ns (typical / slow_cold / fast_hot) | blk_phasegen, schematic, CI run |
| the same at the five crossings, least | 0.435 ns (ff, 1.32 V, 0 C) | `make crossings`, schematic phasegen, at f6861e8 (phasegen unchanged since) |
| adc_strobe against th_clk at thctl's ports, either way (row thctl_strobe_edge, at most 0.1 ns) | 0.0156 ns at slow, 0.0064 ns at fast | flow bench (routed, slow and fast, 5 % derate), CI run |
| left for the ADC: its strobe buffer and switch turn-off after the strobe, and the wiring mismatch of the two clock nets outside thctl | at most 0.4 - 0.1 = 0.3 ns at every corner | budget |
| the ADC's own tracking of the held output before its capture | 5.0 ns to 6.25 ns after CLK's rise: 1.25 ns | the 6.25 ns high time |

CLK to PON (d0), which delays both edges alike, is 0.735 ns at typical (blk_phasegen, schematic);
TRK falls (the sampling instant) about 2.2 ns after CLK's rise (1.83 to 2.86 ns over the corners and
crossings).

## Results against the specification

Corners: typical / slow_cold / fast_hot. "mismatch" is the worst of the fixed-seed samples.

| row | limit | extracted (CI run) | schematic | model (CI run) |
|---|---|---|---|---|
| sfdr, 38.125 MHz, 128 points (dB) | >= 54 | 100.3 / 84.0 / 81.0 | 98.3 / 84.2 / 81.0 | 99.1 / 83.7 / 68.1 (model_fit) |
| sfdr_mismatch, 5 seeds at fast_hot (dB) | >= 54 | 80.08 | 79.73 | no mismatch in the model |
| settling, 5 ns after power-on (mV) | <= 1 | 0.036 / 0.096 / 0.134 | 0.025 / 0.060 / 0.152 | 0.00001 / 0.0013 / 0.00015 (the coth residue alone) |
| supply_spur, 10 seeds (dB) | >= 40 | - / 57.4 / 58.3 | - / 58.0 / 58.2 | 79.3 / 90.1 / 64.5 (no mismatch) |
| power_80msps (mW) | <= 5 | 0.758 | 0.739 | not modelled |
| power_20msps (mW) | <= 1.6 | 0.236 | 0.231 | not modelled |
| offset_sigma, 40 seeds (mV) | <= 4 | 0.744 | 0.838 | no mismatch in the model |
| function_typical, function (mV) | <= 15 | 8.37 / 9.07 / 8.38 | 8.63 / 9.30 / 8.69 | 8.30 / 8.96 / 8.33 (rows model_function_typical, model_function) |
| gain (project's row) | >= 0.94 | 0.9687 / 0.9664 / 0.9688 | 0.9674 / 0.9652 / 0.9673 | 0.9681 / 0.9657 / 0.9680 (function record) |
| gon_after_clk (ns, project's row) | >= 0.4 | 0.596 / 0.811 / 0.526 (phasegen is a schematic) | the same | a parameter of the model |
| model_sfdr_match (dB) | <= 3 | - | - | 1.18 at typical: model 99.13, transistors 100.31 (both in bin 6, HD2) |
| model_spur_bin (project's row) | 0 | - | - | 0 |
| model_sndr, 4096 points, noise on (dB, stretch) | >= 56 | - | - | 60.3 (noise an estimate from .noise) |
| logic_bench, logic_reset | 0, 0 | - | - | 0 failures, 0 unknown outputs (Icarus, thctl with the model) |
| flow_routed, flow_setup, flow_hold | 0, >= 0 ns, >= 0 ns | - | - | 0 violations; worst setup 8.696 ns, hold 0.106 ns (slow and fast, routed thctl) |
| thctl_strobe_edge (ns, project's row) | <= 0.1 | - | - | 0.0156 (routed thctl) |

The model's SFDR at fast_hot (68.1 dB) is 12.9 dB under the transistors' (81.0 dB): its largest
spurs are in bins 56 and 62, beside the signal (bin 61), not at a harmonic (HD2 -87.6, HD3
-82.1 dBc), so the model modulates the signal's amplitude over the record there; the cause is not
traced (design notes M9). The row model_sfdr_match compares at typical only, as the specification
does; a user of the model at fast_hot gets a pessimistic SFDR.

Planted faults (CI run), each a patch to a copy: fault_well_tied_vdd (wells tied to VDD) caught by
the gain row (0.839 to 0.847 against 0.94); fault_switch_too_wide (bootswitch's sampling switch at 128 um) caught by
model_function_typical (27.26 mV against 15, model); fault_logic_enable_phase (the clock-gate
enable from a falling-edge flop) caught by logic_bench (193 failures); fault_layout_well_merged
(th_core's configuration) caught by lvs.

## Error budget

From the model_fit bench at each corner (CI run), the model with the parameters fitted there, at
38.125 MHz full scale (242 mV differential amplitude, 172 mV rms). Noise terms are estimates from
.noise (ngspice has no periodic noise analysis; devices are silent in transient): kT/C of the
sampling capacitor behind the switch from the track state's dominant pole, and the follower with
its current source at the held output, both sides together, rms differential.

| term | typical | slow_cold | fast_hot |
|---|---|---|---|
| kT/C noise (uV rms, estimate) | 102.8 | 96.6 | 118.2 |
| follower and MCS noise (uV rms, estimate) | 130.0 | 119.4 | 151.7 |
| noise in all (uV rms, estimate) | 165.7 | 153.6 | 192.3 |
| SNR from that noise (dB, estimate) | 60.28 | 60.92 | 58.99 |
| distortion: HD2 / HD3 (dBc) | -99.1 / -100.8 | -98.2 / -83.7 | -87.6 / -82.1 |
| distortion: THD (dBc) | -96.9 | -83.5 | -79.5 |
| settling: the coth residue 5 ns after power-on (uV) | 0.009 | 1.29 | 0.147 |
| supply injection: a 20 mV, 10 MHz tone on VDD (uV at the output, and dB below the tone) | 2.17, 79.3 | 0.62, 90.1 | 11.94, 64.5 |

Noise sets the SNDR at every corner (the model's SNDR over 4096 points, 60.3 dB at typical, model
bench); harmonic distortion stays 20 dB or more below it (the model's sidebands at fast_hot,
-68 dBc, design notes M9, are 9 dB below it). The settling residue of the model is its follower
alone; the transistors' settle row (0.036 / 0.096 / 0.134 mV, extracted) carries what the model
does not: the held node's pedestal, the well and VBP's tails. The model has no mismatch, so its
supply injection comes from the extracted layout's asymmetry alone; the supply row's figures with
mismatch (57.4 and 58.3 dB, worst of 10 seeds) are the ones to design the ADC to.

## Plots

![held-output spectrum, model against transistors](model_spectrum.png)

docs/model_spectrum.png: the sfdr row's record at typical, transistors (th_core extracted) against
the model with its noise off, from `signoff sim signoff/anaswitch_hold.toml model --corner typical`
at commit 5f1eb25 (sfdr 100.31 and 99.13 dB, both largest spurs in bin 6; the same figures as the
CI run) and `make model-plots` (model/plot_model.py).

![settling from reset](model_settling.png)

docs/model_settling.png: one window of the levels block run (transistors, th_core extracted,
typical) against the coth branch from VDD with the fitted a, s and rate, started at GON's rise,
and the model's own output, from the same run. The transistors come down later than the bare
branch: the held node first returns to the last sample and then tracks, which the model carries
as its switch; by 5 ns all three agree within the settle row's figures.

![th_core layout](th_core_layout.png)

docs/th_core_layout.png: th_core as drawn (layout/th_core.tcl, 2952 um2), `make layout-png`.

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
model/params/typical.txt is the one at typical, committed with its generator `make model-params`),
+noise=0|1, +seed=N, +dt_ps=N. The model has no mismatch: its offset is that of the extracted
layout's asymmetry, and its supply spur is far below the supply row's, which comes from mismatch.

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

- Layout of phasegen and bootswitch: not drawn; the rows simulate their schematics.
- The model: no mismatch; power not modelled; its SFDR at fast_hot 12.9 dB under the transistors'
  (design notes M9); its HD3 at typical carried from a 38.75 MHz run (design notes M6).
- The transistor SFDR at typical moved 0.51 dB when reltol, abstol, vntol and chgtol were all
  made ten times tighter (100.31 to 99.80 dB, HD2 in bin 6 both times, a scratch run of the sfdr
  deck at typical, extracted core); the aim was under 0.5 dB. Runs at reltol 1e-6 stopped with
  'timestep too small'. The 3 dB match holds either way (1.18 dB, or 0.67 dB against 99.80).
- Noise: estimates from .noise, never a transient noise simulation.
- Crossings (ss with bcs passives): sfdr 70.1 dB, the least, cause not separated.

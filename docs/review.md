# Review table

The project's answer to each finding of the design review of the plan (DR1 to DR10), and to each
case of the second review of the plan (R2-n). For each: what the design does about it, and the
test or run that shows it, or "open" with the part that will close it. Figures are from the
schematic; "CI" is the `signoff run` of `.ci/run` (all corners and mismatch samples of each row).

| ID | finding | what the design does | shown by | status |
|---|---|---|---|---|
| DR1 | each power-on kicks the bias node | MCS 72/0.4 um and MRCS 12/0.4 um (small gate charge at I1 = 225 uA); VBP decap 1600/2 um to VDD, 48 x the switched gate area; VBP is IREF's diode node with no series resistance | settle prints vbp_kick_mv and vbp_drift_mv: 2.0 mV and 0.67 mV at typical (`make sim BENCH=settle`); the held differential error 5 to 50 ns is 0.005 mV; function's first sample after the 1 us stop: 3.1 mV, the gain error of its level; power at 20 MS/s in CI | met at typical; corners in CI; the model's per-rate bias step is open (model) |
| DR2 | no headroom for the current source at the slow corner | I1 = 225 uA with MF 150/0.26 um (VSG 0.46 V typical) and MCS vdss 0.19 V | sfdr and function print mcs_vsd_margin_mv: 306 mV at typical; blk_th_core 116 mV at slow_cold and 128 mV at ss, 1.08 V, 100 C (`--at`) | met at typical and in the block bench at slow_cold; the slow-and-hot crossing of the whole IP is open (crossings) |
| DR3 | the function row needs a gain budget | MF at 2 x minimum L (gm/gds 64), MCS at 3 x (gm/gds 69): core gain 0.975 | function prints gain: 0.9625 for the whole IP at typical, max error 9.4 mV against 15 mV; blk_th_core gain 0.971 at slow_cold | met at typical; every corner in CI (function row) |
| DR4 | the SFDR terms add in amplitude | differential core, bootstrapped switch sized against leakage droop (B3 in the design notes) | sfdr 82.7 dB at typical; blk_bootswitch switch alone 93.1 / 96.3 / 77.1 dB (typical / slow_cold / fast_hot); sfdr at every corner in CI | met at typical; the datasheet's error-budget split is open (model) |
| DR5 | floating n-well capacitance left out; source-to-well forward bias | each MF/MR well carries a 77 fF estimate (cparasitic) from its planned area; MWP pulls each well to VDD while powered down; N = 6 | settle prints well_fwd_mv: 140 mV at typical (whole IP); blk_th_core 174 / 166 / 165 mV, 182 mV at ff, 1.32 V, 0 C (`--at`) | met at typical, thin; depends on the estimate until the drawn wells replace it (th_core layout) |
| DR6 | the reset from VDD is on the coth branch | - | - | open: the model |
| DR7 | the fault plan would not have caught | - | - | open: the faults, each worked out on a short bench (pending fault_*) |
| DR8 | the noise budget was optimistic | Cs 0.5 pF; budget SNR 59 dB | - | open: the model bench's .noise estimate |
| DR9 | one settle window for two directions | one 50 ns power-on window per direction, each after cycles at the opposite full scale | settle.txt has one line per direction; scripts/measure.py takes the worse (tests in tests/test_measure.py) | done |
| DR10 | CI time | every run starts from an operating point with CLK low and at most four lead-in cycles (function starts cold, as its row says); signoff runs the mismatch samples in parallel | the README lists each bench's wall time from the CI run | done for this landing |

## Second review of the plan

| ID | case | what the design does | shown by | status |
|---|---|---|---|---|
| R2-1 | the burst sequencer's strobe has no defined edge: the held output is valid from 5.0 ns after CLK rises until GON falls, a flop on CLK's falling edge races GON and PON, and zero-delay RTL with a model that keeps its old value hides the race | the phase generator makes GON fall 0.116 / 0.167 / 0.088 ns after CLK falls (typical / slow_cold / fast_hot); GON's fall lets Cs's bottom plate float, and PON's fall then pulls the held node to VDD, so the valid window ends there; the rule for the sequencer: capture is CLK's falling edge, sent to the ADC with no flop, its arrival constrained to precede GON's fall at every corner and checked with real delays in the logic bench | blk_phasegen prints t_gon_fall_ns at each corner | holds for the plan; not built yet (pending thctl_strobe_edge, with the logic) |

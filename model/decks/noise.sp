* model noise: .noise estimates of the model's two noise terms, per side (model/fit.py)
*
* A block run of the model benches (model/bench.py runs it at the bench's corner through the
* header and the netlist of the run, one ngspice thread). ngspice has no periodic noise analysis
* and its devices are silent in transient, so each term is an estimate from .noise at a DC state:
*   kT/C   track state (PON, GON, TRK at VDD, TRKB at 0, DC sources on the phases): the bootstrapped
*          switches on, each input at 0.15 V through 50 ohm, th_core and bias as in the IP; the
*          output noise spectrum at the held node VGP (VGN), 1 kHz to 1 THz, written to
*          noise_vgp.txt (noise_vgn.txt). model/fit.py takes the noise that Cs samples when TRK
*          falls from its dominant pole: S0^2 (pi/2) f3, S0 the density at low frequency and f3
*          where it has fallen by 3 dB (kT/C for one resistance on one capacitance); the shelf
*          above f3 (the series resistance of the capacitors, tens of GHz) is not held charge.
*          The switch's DC gate drive is not its bootstrapped one (the boost capacitor holds no
*          charge at DC); its on-resistance sets f3 and S0, and their product does not depend on it.
*   follower  hold state: a second th_core and bias whose held nodes are DC sources at 0.15 V
*          (noiseless: the kT/C term is the one above), PON and GON at VDD; the output noise at
*          OUTP (OUTN), integrated from 1 kHz to 1 THz: MF, MR, MCS, MRCS and the bias, each output
*          with its 1 pF load (the ADC samples it at the held instant).
* Writes noise.txt (fol_p, fol_n in V rms) and the two spectra.
.include header.spice
.include cells.spice
.param cm=0.15
vdd VDD 0 {vdd}

** track state: switches on
vpon PON 0 {vdd}
vtrk TRK 0 {vdd}
vtrkb TRKB 0 0
vinp inps 0 dc {cm} ac 1
vinn inns 0 dc {cm} ac 1
rinp inps INP 50
rinn inns INN 50
xswp VDD 0 TRK TRKB INP VGP TOPP bootswitch
xswn VDD 0 TRK TRKB INN VGN TOPN bootswitch
xcore VDD 0 VBP PON PON VGP VGN OUTP OUTN WP WN th_core
xdwp WP 0 ddnwpsub w=40.29u l=3.798u
xdwn WN 0 ddnwpsub w=40.29u l=3.798u
iref IREF 0 50u
rref IREF 0 1meg
xbias VDD 0 IREF VBP bias
xclp OUTP 0 cap_cmim w=25.77u l=25.77u
xcln OUTN 0 cap_cmim w=25.77u l=25.77u

** hold state: held nodes at DC
vgp2 VGP2 0 dc {cm} ac 1
vgn2 VGN2 0 dc {cm} ac 1
xcore2 VDD 0 VBP2 PON PON VGP2 VGN2 OUTP2 OUTN2 WP2 WN2 th_core
xdwp2 WP2 0 ddnwpsub w=40.29u l=3.798u
xdwn2 WN2 0 ddnwpsub w=40.29u l=3.798u
iref2 IREF2 0 50u
rref2 IREF2 0 1meg
xbias2 VDD 0 IREF2 VBP2 bias
xclp2 OUTP2 0 cap_cmim w=25.77u l=25.77u
xcln2 OUTN2 0 cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
set sqrnoise = 0
echo "# model noise: integrated output noise at OUT, V rms (.noise estimates)" > noise.txt
* the held nodes: their spectra (V/sqrt(Hz)), for the fit's dominant-pole kT/C
noise v(VGP) vinp dec 20 1k 1T
setplot noise1
wrdata noise_vgp.txt onoise_spectrum
noise v(VGN) vinn dec 20 1k 1T
setplot noise3
wrdata noise_vgn.txt onoise_spectrum
* the outputs in hold: integrated
noise v(OUTP2) vgp2 dec 20 1k 1T
let fol_p = onoise_total
echo "fol_p $&fol_p" >> noise.txt
print fol_p
noise v(OUTN2) vgn2 dec 20 1k 1T
let fol_n = onoise_total
echo "fol_n $&fol_n" >> noise.txt
print fol_n
.endc
.end

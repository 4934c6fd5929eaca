v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {th_core: power-switched PMOS follower pair (gate pull-up, floating Cs, replica-driven wells)} -400 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -400 -300 0 0 {name=p4 lab=PON}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=GON}
C {devices/ipin.sym} -400 -260 0 0 {name=p6 lab=VGP}
C {devices/ipin.sym} -400 -240 0 0 {name=p7 lab=VGN}
C {devices/opin.sym} -400 -220 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} -400 -200 0 0 {name=p9 lab=OUTN}
C {devices/iopin.sym} -400 -180 0 0 {name=p10 lab=WP}
C {devices/iopin.sym} -400 -160 0 0 {name=p11 lab=WN}
T {WP, WN: the floating n-wells of MF+ and MF- (with MR, MRCS, MWP on them), brought out because the} -380 -150 0 0 0.2 0.2 {}
T {kit's MOS model and its extraction both leave the n-well junction out: the top level hangs ddnwpsub on each} -380 -136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MFP l=0.26u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VGP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=WP}
T {MF+ 150/0.26 um, ng=30 (5 um fingers): follower at I1 = 225 uA; gm/Id 15, gm 3.5 mS (CL/gm 0.28 ns), gm/gds 64} 60 -40 0 0 0.2 0.2 {}
T {wide for a low VSG (0.46 V tt, 0.52 V ss 0 C at VG 0.15 V): headroom for MCS at +FS; 39 um2: 0.35 mV sigma a device} 60 -26 0 0 0.2 0.2 {}
T {source = OUT, drain = VSS, well = W driven by MR: no body effect, no well load on OUT; two halves of 15 for the ABBA wells} 60 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MRP l=0.26u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=WP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=VGP}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=WP}
T {MR+ 25/0.26 um, ng=5: replica, 1/N of MF with N = 6 (<= CL/C_well, about 7 here), same L and 5 um fingers;} 60 160 0 0 0.2 0.2 {}
T {at I1/N = 37.5 uA it has MF's current density, so W sits at OUT; gate on the held VG, source = its own well = W} 60 174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MCSP l=0.4u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
T {MCS+ 72/0.4 um, ng=18 (4 um fingers): I1 = 4.5 x IREF = 225 uA; L 3x min for gm/gds 69 (gain 0.975 with MF);} 60 360 0 0 0.2 0.2 {}
T {gm/Id 10, vdss 0.19 V: 116 mV margin at ss 1.08 V 0 C, +FS; 29 um2 of gate sets the VBP kick (bias decap)} 60 374 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRCSP l=0.4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=WP}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VDD}
T {MRCS+ 12/0.4 um, ng=3: I1/6 = 37.5 uA for MR; MCS's L and 4 um fingers, so the 1:6 ratio tracks} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=SPD1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=PON}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=VGP}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
T {SPD1+ 1/0.3 um: pulls VG (about 0.6 pF with MF's gate) to VDD in the 6 ns powered-down time (12 mV short at ss);} 60 760 0 0 0.2 0.2 {}
T {L 0.3 um: its off-current moves the held VG 0.08 mV over 45 ns at ff 100 C (0.25 mV with 2/0.2 um)} 60 774 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MWPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=PON}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 lab=WP}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VDD}
T {MWP+ 2/0.13 um: holds MF's well at VDD while powered down and lifts it ahead of OUT at power-down} 60 960 0 0 0.2 0.2 {}
T {(OUT rises at I1/CL = 0.23 V/ns): the well leads, source-to-well reverse; small, little drain load on W} 60 974 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=SPD2P l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l25 lab=BPP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=GON}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 lab=VSS}
T {SPD2+ 40/0.13 um, ng=8: grounds Cs's bottom plate while powered; Ron 16 ohm tt, 19 ohm ss (VG at 0.15 V),} 60 1160 0 0 0.2 0.2 {}
T {a small part of the track path (R_src + R_on + R_SPD2)(Cs + Cp) <= 80 ps; open while powered down: Cs floats} 60 1174 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 1400 0 0 {name=CSP model=cap_cmim w=9.08e-6 l=9.07e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l29 lab=VGP}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l30 lab=BPP}
T {CS+ cap_cmim 4 units of 9.08 x 9.07 um (m=4): C = 1.5 fF/um2 * w*l + 0.04 fF/um * 2(w+l) = 123.53 + 1.45 = 124.99 fF a unit,} 80 1360 0 0 0.2 0.2 {}
T {0.500 pF (kT/C), 2 x 2 common centroid with the other side; PLUS (top plate) on VG, the smaller parasitic; MINUS = BP to SPD2} 80 1374 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MFN l=0.26u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 lab=VGN}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l44 lab=WN}
T {MF- 150/0.26 um, ng=30 (5 um fingers): follower at I1 = 225 uA; gm/Id 15, gm 3.5 mS (CL/gm 0.28 ns), gm/gds 64} 1460 -40 0 0 0.2 0.2 {}
T {wide for a low VSG (0.46 V tt, 0.52 V ss 0 C at VG 0.15 V): headroom for MCS at +FS; 39 um2: 0.35 mV sigma a device} 1460 -26 0 0 0.2 0.2 {}
T {source = OUT, drain = VSS, well = W driven by MR: no body effect, no well load on OUT; two halves of 15 for the ABBA wells} 1460 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MRN l=0.26u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l45 lab=WN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=VGN}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l48 lab=WN}
T {MR- 25/0.26 um, ng=5: replica, 1/N of MF with N = 6 (<= CL/C_well, about 7 here), same L and 5 um fingers;} 1460 160 0 0 0.2 0.2 {}
T {at I1/N = 37.5 uA it has MF's current density, so W sits at OUT; gate on the held VG, source = its own well = W} 1460 174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MCSN l=0.4u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l51 lab=OUTN}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l52 lab=VDD}
T {MCS- 72/0.4 um, ng=18 (4 um fingers): I1 = 4.5 x IREF = 225 uA; L 3x min for gm/gds 69 (gain 0.975 with MF);} 1460 360 0 0 0.2 0.2 {}
T {gm/Id 10, vdss 0.19 V: 116 mV margin at ss 1.08 V 0 C, +FS; 29 um2 of gate sets the VBP kick (bias decap)} 1460 374 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MRCSN l=0.4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l54 lab=VBP}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l55 lab=WN}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l56 lab=VDD}
T {MRCS- 12/0.4 um, ng=3: I1/6 = 37.5 uA for MR; MCS's L and 4 um fingers, so the 1:6 ratio tracks} 1460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=SPD1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 lab=PON}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l59 lab=VGN}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l60 lab=VDD}
T {SPD1- 1/0.3 um: pulls VG (about 0.6 pF with MF's gate) to VDD in the 6 ns powered-down time (12 mV short at ss);} 1460 760 0 0 0.2 0.2 {}
T {L 0.3 um: its off-current moves the held VG 0.08 mV over 45 ns at ff 100 C (0.25 mV with 2/0.2 um)} 1460 774 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MWPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l62 lab=PON}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l63 lab=WN}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l64 lab=VDD}
T {MWP- 2/0.13 um: holds MF's well at VDD while powered down and lifts it ahead of OUT at power-down} 1460 960 0 0 0.2 0.2 {}
T {(OUT rises at I1/CL = 0.23 V/ns): the well leads, source-to-well reverse; small, little drain load on W} 1460 974 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=SPD2N l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l65 lab=BPN}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l66 lab=GON}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l68 lab=VSS}
T {SPD2- 40/0.13 um, ng=8: grounds Cs's bottom plate while powered; Ron 16 ohm tt, 19 ohm ss (VG at 0.15 V),} 1460 1160 0 0 0.2 0.2 {}
T {a small part of the track path (R_src + R_on + R_SPD2)(Cs + Cp) <= 80 ps; open while powered down: Cs floats} 1460 1174 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 1400 0 0 {name=CSN model=cap_cmim w=9.08e-6 l=9.07e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l69 lab=VGN}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l70 lab=BPN}
T {CS- cap_cmim 4 units of 9.08 x 9.07 um (m=4): C = 1.5 fF/um2 * w*l + 0.04 fF/um * 2(w+l) = 123.53 + 1.45 = 124.99 fF a unit,} 1480 1360 0 0 0.2 0.2 {}
T {0.500 pF (kT/C), 2 x 2 common centroid with the other side; PLUS (top plate) on VG, the smaller parasitic; MINUS = BP to SPD2} 1480 1374 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 1600 0 0 {name=CWMP model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l101 lab=WP}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l102 lab=VSS}
T {CWM+ cap_cmim 8.2 x 8.2 um = 0.10 pF: well ballast. MF+ discharges CL = 1 pF and MR+ its well at N = 6 times} 80 1560 0 0 0.2 0.2 {}
T {less current, so the well keeps pace with OUT only if C_well = CL/N = 0.17 pF; the drawn wells' junction gives 42 fF} 80 1574 0 0 0.2 0.2 {}
T {at 1 V (top-level diode, 153 um2 and 88 um a side); with 8.2 um the forward bias at power-on is 108 mV (blk_th_core typ, extracted)} 80 1588 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 1600 0 0 {name=CWMN model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l103 lab=WN}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l104 lab=VSS}
T {CWM- cap_cmim 8.2 x 8.2 um = 0.10 pF: well ballast. MF- discharges CL = 1 pF and MR- its well at N = 6 times} 1480 1560 0 0 0.2 0.2 {}
T {less current, so the well keeps pace with OUT only if C_well = CL/N = 0.17 pF; the drawn wells' junction gives 42 fF} 1480 1574 0 0 0.2 0.2 {}
T {at 1 V (top-level diode, 153 um2 and 88 um a side); with 8.2 um the forward bias at power-on is 108 mV (blk_th_core typ, extracted)} 1480 1588 0 0 0.2 0.2 {}

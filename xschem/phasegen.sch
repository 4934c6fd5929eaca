v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phasegen: non-overlapping phase generator of anaswitch-hold (static CMOS gates, no static current)} -400 -420 0 0 0.25 0.25 {}
T {Taps of the buffered clock (inverted tap CKB = NOT A): CKB -> delay line (4 inverters, d1) -> CKD; P2 -> PON (A + d1 + delta), D2B (A + d1 + 2 delta)} -400 -398 0 0 0.25 0.25 {}
T {GON = NOR(CKD, D2B) = (A + d1) AND (A + d1 + 2 delta): rises after PON, falls before it (SPD1/SPD2 never both on); d1 delays both edges alike, so GON falls >= 0.4 ns after CLK falls (DR15) and the PON window stays the high time} -400 -376 0 0 0.25 0.25 {}
T {TRK delay: AT -> MNR + R1 discharge C1 (node Y), MPR resets it; Y -> I11 (+MFB) -> I12 = YY = NOT(A delayed by T_trk)} -400 -354 0 0 0.25 0.25 {}
T {TB = NAND3(GON, YY, AT);  TRK = I15(TB);  TRKB = I17(I16(TB));  T_trk = CLK to AT + tau ln(1/0.42) + gate delays (AT is before the delay line: the sampling instant does not move with d1; AT in the NAND keeps TRK low once CLK falls, while GON is still high and YY resets)} -400 -332 0 0 0.25 0.25 {}
T {Static CMOS only: no current with CLK held low or high (leakage); power is CV^2 f} -400 -310 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -300 -40 0 0 {name=p4 lab=PON}
C {devices/opin.sym} -300 -20 0 0 {name=p5 lab=GON}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=TRK}
C {devices/opin.sym} -300 20 0 0 {name=p7 lab=TRKB}
T {MP1 10/0.13 ng=4: 2x MN1; 2.5 um fingers,} -60 -130 0 0 0.15 0.15 {}
T {the rows' height; CKB drives the delay line,} -60 -116 0 0 0.15 0.15 {}
T {I13 and 22 fF of drawn track (extracted)} -60 -102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=CKB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MN1 5/0.13 ng=2: first inverter, half of} -60 170 0 0 0.15 0.15 {}
T {MP1 (threshold near VDD/2, PON width} -60 184 0 0 0.15 0.15 {}
T {error about -13 ps)} -60 198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 330 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {MP2 1/0.18: PON path; L 0.18 adds about} 280 -130 0 0 0.15 0.15 {}
T {15 ps so PON falls 61 ps or more after} 280 -116 0 0 0.15 0.15 {}
T {GON (extracted, corners and crossings)} 280 -102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MP2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 lab=CKD}
C {devices/lab_pin.sym} 360 30 0 0 {name=l11 lab=P1}
C {devices/lab_pin.sym} 360 0 0 0 {name=l12 lab=VDD}
T {MN2 0.5/0.18: half of MP2} 280 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 0 {name=MN2 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 0 {name=l13 lab=P1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l14 lab=CKD}
C {devices/lab_pin.sym} 360 330 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 360 300 0 0 {name=l16 lab=VSS}
T {MP3 2.4/0.13: drives I4 (9 um) and I5,} 620 -130 0 0 0.15 0.15 {}
T {fanout 3} 620 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MP3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 0 {name=l18 lab=P1}
C {devices/lab_pin.sym} 700 30 0 0 {name=l19 lab=P2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l20 lab=VDD}
T {MN3 1.2/0.13: half of MP3} 620 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 300 0 0 {name=MN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l21 lab=P2}
C {devices/lab_pin.sym} 660 300 0 0 {name=l22 lab=P1}
C {devices/lab_pin.sym} 700 330 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l24 lab=VSS}
T {MP4 6/0.13 ng=3: PON rise 10-90 66 ps into} 960 -130 0 0 0.15 0.15 {}
T {SPD1+-, MWP+- and the 15 fF strap (typical)} 960 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MP4 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l26 lab=P2}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l27 lab=PON}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l28 lab=VDD}
T {MN4 3/0.13 ng=2: PON fall 66 ps (typical)} 960 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 300 0 0 {name=MN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l29 lab=PON}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l30 lab=P2}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l32 lab=VSS}
T {MP5 3/0.13 ng=2: with I6 the late tap: GON} 1300 -130 0 0 0.15 0.15 {}
T {rises 60-130 ps after PON (ff to ss): short, as the delay line already makes GON late} 1300 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MP5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l34 lab=P2}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l35 lab=D1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l36 lab=VDD}
T {MN5 1.5/0.13: half of MP5} 1300 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 300 0 0 {name=MN5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l37 lab=D1}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l38 lab=P2}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l40 lab=VSS}
T {MP6 5/0.13 ng=2: drives the NOR's D2B input} 1640 -130 0 0 0.15 0.15 {}
T {(25 um), fanout 3} 1640 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MP6 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l42 lab=D1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l43 lab=D2B}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l44 lab=VDD}
T {MN6 2.5/0.13: half of MP6} 1640 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MN6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l45 lab=D2B}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l46 lab=D1}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l48 lab=VSS}
T {MPG1 20/0.13 ng=8: NOR series pull-up on} 1980 -130 0 0 0.15 0.15 {}
T {the VDD side (early input CKD); GON rise} 1980 -116 0 0 0.15 0.15 {}
T {130 ps into SPD2+- (80 um of gate) and the strap} 1980 -102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=MPG1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -30 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l50 lab=CKD}
C {devices/lab_pin.sym} 2060 30 0 0 {name=l51 lab=NG}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l52 lab=VDD}
T {MPG2 20/0.13 ng=8: NOR series pull-up at} 2320 -130 0 0 0.15 0.15 {}
T {the output (late input D2B)} 2320 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=MPG2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l53 lab=NG}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l54 lab=D2B}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l55 lab=GON}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l56 lab=VDD}
T {MNG1 5/0.13 ng=2: GON fall from CKD,} 1980 170 0 0 0.15 0.15 {}
T {113 ps (typical): GON falls two stages before} 1980 184 0 0 0.15 0.15 {}
T {PON} 1980 198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 300 0 0 {name=MNG1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 270 0 0 {name=l57 lab=GON}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l58 lab=CKD}
C {devices/lab_pin.sym} 2060 330 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l60 lab=VSS}
T {MNG2 5/0.13 ng=2: parallel pull-down from} 2320 170 0 0 0.15 0.15 {}
T {D2B, as MNG1} 2320 184 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 300 0 0 {name=MNG2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l61 lab=GON}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l62 lab=D2B}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2400 300 0 0 {name=l64 lab=VSS}
T {MP13 2/0.13: AT, a copy of A ahead of the delay line, for the} 2660 -130 0 0 0.15 0.15 {}
T {T_trk delay, keeps MPR/MNR off the PON} 2660 -116 0 0 0.15 0.15 {}
T {path; also the NAND's third input} 2660 -102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 -30 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l66 lab=CKB}
C {devices/lab_pin.sym} 2740 30 0 0 {name=l67 lab=AT}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l68 lab=VDD}
T {MN13 1/0.13: half of MP13} 2660 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 300 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 270 0 0 {name=l69 lab=AT}
C {devices/lab_pin.sym} 2700 300 0 0 {name=l70 lab=CKB}
C {devices/lab_pin.sym} 2740 330 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2740 300 0 0 {name=l72 lab=VSS}
T {MPR 1.5/0.13: resets Y to VDD within} 3000 -130 0 0 0.15 0.15 {}
T {about 0.4 ns while CLK is low (same T_trk} 3000 -116 0 0 0.15 0.15 {}
T {at 80 and 20 MS/s)} 3000 -102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 0 0 0 {name=MPR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 -30 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 3040 0 0 0 {name=l74 lab=AT}
C {devices/lab_pin.sym} 3080 30 0 0 {name=l75 lab=Y}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l76 lab=VDD}
T {MNR 4/0.13 ng=2: Ron about 0.5 kohm, 5 % of} 3000 170 0 0 0.15 0.15 {}
T {R1, so T_trk follows R1 C1} 3000 184 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 300 0 0 {name=MNR l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 270 0 0 {name=l77 lab=Z}
C {devices/lab_pin.sym} 3040 300 0 0 {name=l78 lab=AT}
C {devices/lab_pin.sym} 3080 330 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l80 lab=VSS}
T {R1 rppd 0.5/21, straight (about 10.9 kohm, +-10 %} 3340 170 0 0 0.15 0.15 {}
T {at the corners): with C1, the I11 gates and Y's} 3340 184 0 0 0.15 0.15 {}
T {10 fF of drawn wiring, tau about 1.7 ns sets most of} 3340 198 0 0 0.15 0.15 {}
T {T_trk; 21 um for 22.5 once drawn: T_trk 2.21 ns (typical)} 3340 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3400 300 0 0 {name=R1 w=0.5e-6 l=21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3400 270 0 0 {name=l81 lab=Y}
C {devices/lab_pin.sym} 3400 330 0 0 {name=l82 lab=Z}
T {C1 cap_cmim 9x9 um (122 fF, +-10 %): the} 3680 170 0 0 0.15 0.15 {}
T {delay capacitor, bottom plate on VSS} 3680 184 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3740 300 0 0 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3740 270 0 0 {name=l83 lab=Y}
C {devices/lab_pin.sym} 3740 330 0 0 {name=l84 lab=VSS}
T {MFB 1/0.13: regenerative: once YB rises} 3340 -130 0 0 0.15 0.15 {}
T {it shorts R1, Y snaps down and the sensed} 3340 -116 0 0 0.15 0.15 {}
T {edge is sharp} 3340 -102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l85 lab=Y}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l86 lab=YB}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l87 lab=Z}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l88 lab=VSS}
T {MP11 3/0.13 ng=2: sense inverter pull-up;} 4020 -130 0 0 0.15 0.15 {}
T {limits the crowbar current at the trip} 4020 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 0 0 0 {name=MP11 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 4060 0 0 0 {name=l90 lab=Y}
C {devices/lab_pin.sym} 4100 30 0 0 {name=l91 lab=YB}
C {devices/lab_pin.sym} 4100 0 0 0 {name=l92 lab=VDD}
T {MN11 12/0.13 ng=5: N-strong sense, trips} 4020 170 0 0 0.15 0.15 {}
T {near 0.42 VDD: the trip fraction rises} 4020 184 0 0 0.15 0.15 {}
T {with Vt at ss and falls at ff, partly} 4020 198 0 0 0.15 0.15 {}
T {offsetting the gate delays; wide, so YB} 4020 212 0 0 0.15 0.15 {}
T {moves fast near threshold at ss 0 C} 4020 226 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 300 0 0 {name=MN11 l=0.13u w=12u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 270 0 0 {name=l93 lab=YB}
C {devices/lab_pin.sym} 4060 300 0 0 {name=l94 lab=Y}
C {devices/lab_pin.sym} 4100 330 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 4100 300 0 0 {name=l96 lab=VSS}
T {MP12 2/0.13: sharpens YB into YY, drives} 4360 -130 0 0 0.15 0.15 {}
T {the NAND} 4360 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 0 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4440 -30 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 4400 0 0 0 {name=l98 lab=YB}
C {devices/lab_pin.sym} 4440 30 0 0 {name=l99 lab=YY}
C {devices/lab_pin.sym} 4440 0 0 0 {name=l100 lab=VDD}
T {MN12 1/0.13: half of MP12} 4360 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 300 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4440 270 0 0 {name=l101 lab=YY}
C {devices/lab_pin.sym} 4400 300 0 0 {name=l102 lab=YB}
C {devices/lab_pin.sym} 4440 330 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 4440 300 0 0 {name=l104 lab=VSS}
T {MPT1 3/0.13 ng=2: NAND pull-up from GON} 4700 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 0 0 0 {name=MPT1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4780 -30 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 4740 0 0 0 {name=l106 lab=GON}
C {devices/lab_pin.sym} 4780 30 0 0 {name=l107 lab=TB}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l108 lab=VDD}
T {MPT2 3/0.13 ng=2: NAND pull-up from YY: TB} 5040 -130 0 0 0.15 0.15 {}
T {rises at the sampling instant} 5040 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 0 0 0 {name=MPT2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -30 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l110 lab=YY}
C {devices/lab_pin.sym} 5120 30 0 0 {name=l111 lab=TB}
C {devices/lab_pin.sym} 5120 0 0 0 {name=l112 lab=VDD}
T {MNT1 6/0.13 ng=3: series of three (6 um each, as} 4700 170 0 0 0.15 0.15 {}
T {4 um for two), GON at the output: TRK rises after GON} 4700 184 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 300 0 0 {name=MNT1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4780 270 0 0 {name=l113 lab=TB}
C {devices/lab_pin.sym} 4740 300 0 0 {name=l114 lab=GON}
C {devices/lab_pin.sym} 4780 330 0 0 {name=l115 lab=NT}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l116 lab=VSS}
T {MNT2 6/0.13 ng=3: middle of the series three} 5040 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 300 0 0 {name=MNT2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 270 0 0 {name=l117 lab=NT}
C {devices/lab_pin.sym} 5080 300 0 0 {name=l118 lab=YY}
C {devices/lab_pin.sym} 5120 330 0 0 {name=l119 lab=NT2}
C {devices/lab_pin.sym} 5120 300 0 0 {name=l120 lab=VSS}
T {MP15 12/0.13 ng=6: TRK rise 65 ps (typical)} 5380 -130 0 0 0.15 0.15 {}
T {into both switches' gates and the 20 fF strap} 5380 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 0 0 0 {name=MP15 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5460 -30 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 5420 0 0 0 {name=l122 lab=TB}
C {devices/lab_pin.sym} 5460 30 0 0 {name=l123 lab=TRK}
C {devices/lab_pin.sym} 5460 0 0 0 {name=l124 lab=VDD}
T {MN15 6/0.13 ng=3: TRK fall (the sampling} 5380 170 0 0 0.15 0.15 {}
T {edge) 72 ps (typical)} 5380 184 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 300 0 0 {name=MN15 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5460 270 0 0 {name=l125 lab=TRK}
C {devices/lab_pin.sym} 5420 300 0 0 {name=l126 lab=TB}
C {devices/lab_pin.sym} 5460 330 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 5460 300 0 0 {name=l128 lab=VSS}
T {MP16 4/0.13 ng=2: TRKB predriver, fanout 4.5} 5720 -130 0 0 0.15 0.15 {}
T {into I17} 5720 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 0 0 0 {name=MP16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5800 -30 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 5760 0 0 0 {name=l130 lab=TB}
C {devices/lab_pin.sym} 5800 30 0 0 {name=l131 lab=TBB}
C {devices/lab_pin.sym} 5800 0 0 0 {name=l132 lab=VDD}
T {MN16 2/0.13: half of MP16} 5720 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 300 0 0 {name=MN16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5800 270 0 0 {name=l133 lab=TBB}
C {devices/lab_pin.sym} 5760 300 0 0 {name=l134 lab=TB}
C {devices/lab_pin.sym} 5800 330 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 5800 300 0 0 {name=l136 lab=VSS}
T {MP17 12/0.13 ng=6: TRKB rise 56 ps (typical)} 6060 -130 0 0 0.15 0.15 {}
T {into both switches' gates and the 20 fF strap} 6060 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 0 0 0 {name=MP17 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6140 -30 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 6100 0 0 0 {name=l138 lab=TBB}
C {devices/lab_pin.sym} 6140 30 0 0 {name=l139 lab=TRKB}
C {devices/lab_pin.sym} 6140 0 0 0 {name=l140 lab=VDD}
T {MN17 6/0.13 ng=3: TRKB fall 48 ps (typical)} 6060 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 300 0 0 {name=MN17 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6140 270 0 0 {name=l141 lab=TRKB}
C {devices/lab_pin.sym} 6100 300 0 0 {name=l142 lab=TBB}
C {devices/lab_pin.sym} 6140 330 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 6140 300 0 0 {name=l144 lab=VSS}
T {MPL1 2/0.4: delay line d1, first of four} -60 1270 0 0 0.15 0.15 {}
T {inverters; long L sets about 0.1 ns} -60 1284 0 0 0.15 0.15 {}
T {a stage at typical; P/N 4:1 so rise and} -60 1298 0 0 0.15 0.15 {}
T {fall match (PON width error)} -60 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPL1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l176 lab=CKB}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l177 lab=DA}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l178 lab=VDD}
T {MNL1 0.5/0.4: as MPL1} -60 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MNL1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l179 lab=DA}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l180 lab=CKB}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l182 lab=VSS}
T {MPL2 2/0.4: second stage, as MPL1;} 280 1270 0 0 0.15 0.15 {}
T {a pair passes each edge once up and} 280 1284 0 0 0.15 0.15 {}
T {once down, so both edges see one delay;} 280 1298 0 0 0.15 0.15 {}
T {L 0.4 for 0.45 once drawn (design notes N3)} 280 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1400 0 0 {name=MPL2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1370 0 0 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l184 lab=DA}
C {devices/lab_pin.sym} 360 1430 0 0 {name=l185 lab=DB}
C {devices/lab_pin.sym} 360 1400 0 0 {name=l186 lab=VDD}
T {MNL2 0.5/0.4: as MPL1} 280 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1700 0 0 {name=MNL2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1670 0 0 {name=l187 lab=DB}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l188 lab=DA}
C {devices/lab_pin.sym} 360 1730 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 360 1700 0 0 {name=l190 lab=VSS}
T {MPL3 2/0.3: third stage, shorter L:} 620 1270 0 0 0.15 0.15 {}
T {it drives MPL4/MNL4 (12 um)} 620 1284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1400 0 0 {name=MPL3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1370 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l192 lab=DB}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l193 lab=DC}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l194 lab=VDD}
T {MNL3 0.5/0.3: as MPL3} 620 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1700 0 0 {name=MNL3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l195 lab=DC}
C {devices/lab_pin.sym} 660 1700 0 0 {name=l196 lab=DB}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l198 lab=VSS}
T {MPL4 8/0.13 ng=4: drives CKD into I2 and} 960 1270 0 0 0.15 0.15 {}
T {the NOR (MPG1 20 um, MNG1 5 um) and 20 fF} 960 1284 0 0 0.15 0.15 {}
T {of drawn track, as MP1 drives CKB} 960 1298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1400 0 0 {name=MPL4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l200 lab=DC}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l201 lab=CKD}
C {devices/lab_pin.sym} 1040 1400 0 0 {name=l202 lab=VDD}
T {MNL4 4/0.13 ng=2: half of MPL4} 960 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1700 0 0 {name=MNL4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l203 lab=CKD}
C {devices/lab_pin.sym} 1000 1700 0 0 {name=l204 lab=DC}
C {devices/lab_pin.sym} 1040 1730 0 0 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1040 1700 0 0 {name=l206 lab=VSS}
T {MNT3 6/0.13 ng=3: NAND3 bottom, AT: TRK only} 1300 1570 0 0 0.15 0.15 {}
T {while CLK is high (GON now outlasts CLK)} 1300 1584 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1700 0 0 {name=MNT3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1670 0 0 {name=l207 lab=NT2}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=l208 lab=AT}
C {devices/lab_pin.sym} 1380 1730 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l210 lab=VSS}
T {MPT3 3/0.13 ng=2: NAND3 pull-up from AT:} 1300 1270 0 0 0.15 0.15 {}
T {TB high (TRK low) as soon as CLK falls} 1300 1284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1400 0 0 {name=MPT3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1370 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l212 lab=AT}
C {devices/lab_pin.sym} 1380 1430 0 0 {name=l213 lab=TB}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l214 lab=VDD}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phasegen_ti: the time-interleaved pair's phase generator, one a channel (static CMOS of kit sg13_lv devices, no timer, no static current)} -400 -420 0 0 0.3 0.3 {}
T {PON, GON from the window clock CLK: SB = NOR(CLK, CKL), CKL = CLK through four inverters (DL1..DL4); SB falls one gate after CLK rises (d_on short, DR22) and rises only after the line once CLK falls (GON late, DR15)} -400 -398 0 0 0.25 0.25 {}
T {PON = SB inverted three times (I2, I3, I4); GON = NOR(SB, D2B), D2B = SB through I2, I3, I5, I6: GON rises two gates after PON and falls two gates before it (SPD1 and SPD2 never on together; phasegen's taps)} -400 -376 0 0 0.25 0.25 {}
T {One TRK pulse a window, from MCLK's fall: EN = NOT ENB, ENB = NAND3(GON, QB, CLK); TB = NAND(MCLK, EN) -> I16 -> I17 = TRKB (the sampling path); TK = NAND(MCLK, EN) -> I15 = TRK, one stage ahead of TRKB} -400 -354 0 0 0.25 0.25 {}
T {Q (done): NAND latch, set by SS = NAND(GON, MB) (GON high and MCLK low: after the sampling edge), reset while CLK is low (QB = NAND(CLK, Q) forced high); the next MCLK high phase, which starts while GON is still high, finds EN low} -400 -332 0 0 0.25 0.25 {}
T {Power-up with CLK low comes up reset (QB = 1, Q = 0); TRK is low whenever CLK is low (CLK in ENB), whatever MCLK does} -400 -310 0 0 0.25 0.25 {}
T {Sampling path (DR23): MCLK's fall -> MPT1 (TB rises) -> MN16 (TBB falls) -> MP17 (TRKB rises) -> the switch's MPD2, MPD1 -> G. Estimate (schematic, slow_cold, each device moved by the kit's 1-sigma L, 2 nm at any W, and delvto): MPT1 0.44, MP17 0.43, MN16 0.22 ps, every other device < 0.08 ps: 0.66 ps a channel, 0.93 ps for the channels' difference} -400 -288 0 0 0.25 0.25 {}
T {Mismatch run (signoff sim signoff/phasegen_ti.toml blk_phasegen_ti --corner slow_cold --samples 20, extracted, seeds 1 to 20): sigma of the difference (B - A) 1.43 ps, g_skew 0.10 to 3.00 ps. On the same sampling path before the last two sizes (other draws): 1.71 ps; with mismatch in phasegen_ti alone 1.20 ps, in the switches alone 1.01 ps (MPD1 and MPD2 alone 0.80 ps). The 0.45 ps target is not met (design notes PT3)} -400 -266 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=MCLK}
C {devices/opin.sym} -300 -20 0 0 {name=p5 lab=PON}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=GON}
C {devices/opin.sym} -300 20 0 0 {name=p7 lab=TRK}
C {devices/opin.sym} -300 40 0 0 {name=p8 lab=TRKB}
T {MPL1 2/0.4: delay line, first of four} -60 -130 0 0 0.15 0.15 {}
T {inverters on CLK (L 0.4: about 0.1 ns a} -60 -116 0 0 0.15 0.15 {}
T {stage at typical); only CKL's fall counts} -60 -102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=DA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MNL1 0.5/0.4: as MPL1 (P/N 4:1)} -60 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNL1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 lab=DA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 330 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {MPL2 2/0.4: second stage, as MPL1} 280 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MPL2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 lab=DA}
C {devices/lab_pin.sym} 360 30 0 0 {name=l11 lab=DB}
C {devices/lab_pin.sym} 360 0 0 0 {name=l12 lab=VDD}
T {MNL2 0.5/0.4: as MPL1} 280 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 0 {name=MNL2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 0 {name=l13 lab=DB}
C {devices/lab_pin.sym} 320 300 0 0 {name=l14 lab=DA}
C {devices/lab_pin.sym} 360 330 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 360 300 0 0 {name=l16 lab=VSS}
T {MPL3 2/0.3: third stage, shorter L:} 620 -130 0 0 0.15 0.15 {}
T {it drives DL4} 620 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MPL3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 0 {name=l18 lab=DB}
C {devices/lab_pin.sym} 700 30 0 0 {name=l19 lab=DC}
C {devices/lab_pin.sym} 700 0 0 0 {name=l20 lab=VDD}
T {MNL3 0.5/0.3: as MPL3} 620 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 300 0 0 {name=MNL3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l21 lab=DC}
C {devices/lab_pin.sym} 660 300 0 0 {name=l22 lab=DB}
C {devices/lab_pin.sym} 700 330 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l24 lab=VSS}
T {MPL4 4/0.13 ng=2: CKL into MPS2 (4 um)} 960 -130 0 0 0.15 0.15 {}
T {and MNS2} 960 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MPL4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l26 lab=DC}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l27 lab=CKL}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l28 lab=VDD}
T {MNL4 2/0.13: CKL's fall, which ends} 960 170 0 0 0.15 0.15 {}
T {the window: half of MPL4} 960 184 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 300 0 0 {name=MNL4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l29 lab=CKL}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l30 lab=DC}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l32 lab=VSS}
T {MPS1 4/0.13 ng=2: NOR series pull-up,} 1300 -130 0 0 0.15 0.15 {}
T {VDD side (CLK, the early input at} 1300 -116 0 0 0.15 0.15 {}
T {SB's rise)} 1300 -102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MPS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l35 lab=NS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l36 lab=VDD}
T {MPS2 4/0.13 ng=2: NOR series pull-up at} 1640 -130 0 0 0.15 0.15 {}
T {SB (CKL, the late input): SB rises once} 1640 -116 0 0 0.15 0.15 {}
T {CKL falls; 2 um of series PMOS into SB's} 1640 -102 0 0 0.15 0.15 {}
T {27 um of gates add to the line: GON falls} 1640 -88 0 0 0.15 0.15 {}
T {0.43 ns after CLK at ff_cold with 8 um, 0.47} 1640 -74 0 0 0.15 0.15 {}
T {with 4 um (blk_phasegen_ti, extracted)} 1640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l37 lab=NS}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l38 lab=CKL}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l39 lab=SB}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l40 lab=VDD}
T {MNS1 6/0.13 ng=3: SB's fall from CLK's} 1300 170 0 0 0.15 0.15 {}
T {rise, one gate (d_on): into I2 and} 1300 184 0 0 0.15 0.15 {}
T {the GON NOR (MPG1 20 um, MNG1 5 um)} 1300 198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 300 0 0 {name=MNS1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l41 lab=SB}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l44 lab=VSS}
T {MNS2 1/0.13: holds SB low after CLK} 1640 170 0 0 0.15 0.15 {}
T {falls until CKL falls} 1640 184 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l45 lab=SB}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l46 lab=CKL}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l48 lab=VSS}
T {MP2 1/0.18: PON path (phasegen's I2);} 1980 -130 0 0 0.15 0.15 {}
T {L 0.18 keeps PON's fall after GON's} 1980 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=MP2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -30 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l50 lab=SB}
C {devices/lab_pin.sym} 2060 30 0 0 {name=l51 lab=P1}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l52 lab=VDD}
T {MN2 0.5/0.25: P1's fall from SB's rise, L 0.25:} 1980 170 0 0 0.15 0.15 {}
T {PON falls later after GON (thr_gap_fall 15 ps} 1980 184 0 0 0.15 0.15 {}
T {at ff_cold with L 0.18, extracted)} 1980 198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 300 0 0 {name=MN2 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 270 0 0 {name=l53 lab=P1}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l54 lab=SB}
C {devices/lab_pin.sym} 2060 330 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l56 lab=VSS}
T {MP3 2.4/0.13: drives I4 and I5, fanout 3} 2320 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=MP3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l58 lab=P1}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l59 lab=P2}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l60 lab=VDD}
T {MN3 1.2/0.13: half of MP3} 2320 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 300 0 0 {name=MN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l61 lab=P2}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l62 lab=P1}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2400 300 0 0 {name=l64 lab=VSS}
T {MP4 6/0.13 ng=3: PON's rise into SPD1+-,} 2660 -130 0 0 0.15 0.15 {}
T {MWP+- and the 15 fF strap (phasegen's)} 2660 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MP4 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 -30 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l66 lab=P2}
C {devices/lab_pin.sym} 2740 30 0 0 {name=l67 lab=PON}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l68 lab=VDD}
T {MN4 3/0.13 ng=2: PON's fall} 2660 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 300 0 0 {name=MN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 270 0 0 {name=l69 lab=PON}
C {devices/lab_pin.sym} 2700 300 0 0 {name=l70 lab=P2}
C {devices/lab_pin.sym} 2740 330 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2740 300 0 0 {name=l72 lab=VSS}
T {MP5 3/0.13 ng=2: with I6 the late tap} 3000 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 0 0 0 {name=MP5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 -30 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 3040 0 0 0 {name=l74 lab=P2}
C {devices/lab_pin.sym} 3080 30 0 0 {name=l75 lab=D1}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l76 lab=VDD}
T {MN5 1.5/0.13: half of MP5} 3000 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 300 0 0 {name=MN5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 270 0 0 {name=l77 lab=D1}
C {devices/lab_pin.sym} 3040 300 0 0 {name=l78 lab=P2}
C {devices/lab_pin.sym} 3080 330 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l80 lab=VSS}
T {MP6 5/0.13 ng=2: drives the NOR's D2B} 3340 -130 0 0 0.15 0.15 {}
T {input (25 um)} 3340 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MP6 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l82 lab=D1}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l83 lab=D2B}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l84 lab=VDD}
T {MN6 2.5/0.13: half of MP6} 3340 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MN6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 270 0 0 {name=l85 lab=D2B}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l86 lab=D1}
C {devices/lab_pin.sym} 3420 330 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l88 lab=VSS}
T {MPG1 20/0.13 ng=8: GON NOR series pull-up,} 3680 -130 0 0 0.15 0.15 {}
T {VDD side (SB); GON's rise into SPD2+-} 3680 -116 0 0 0.15 0.15 {}
T {(80 um of gate) and the strap} 3680 -102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 0 0 0 {name=MPG1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 -30 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l90 lab=SB}
C {devices/lab_pin.sym} 3760 30 0 0 {name=l91 lab=NG}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l92 lab=VDD}
T {MPG2 20/0.13 ng=8: at the output (D2B,} 4020 -130 0 0 0.15 0.15 {}
T {the late input)} 4020 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 0 0 0 {name=MPG2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=l93 lab=NG}
C {devices/lab_pin.sym} 4060 0 0 0 {name=l94 lab=D2B}
C {devices/lab_pin.sym} 4100 30 0 0 {name=l95 lab=GON}
C {devices/lab_pin.sym} 4100 0 0 0 {name=l96 lab=VDD}
T {MNG1 5/0.13 ng=2: GON's fall from SB's} 3680 170 0 0 0.15 0.15 {}
T {rise, two gates before PON's} 3680 184 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 300 0 0 {name=MNG1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 270 0 0 {name=l97 lab=GON}
C {devices/lab_pin.sym} 3720 300 0 0 {name=l98 lab=SB}
C {devices/lab_pin.sym} 3760 330 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 3760 300 0 0 {name=l100 lab=VSS}
T {MNG2 5/0.13 ng=2: parallel pull-down} 4020 170 0 0 0.15 0.15 {}
T {from D2B, as MNG1} 4020 184 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 300 0 0 {name=MNG2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 270 0 0 {name=l101 lab=GON}
C {devices/lab_pin.sym} 4060 300 0 0 {name=l102 lab=D2B}
C {devices/lab_pin.sym} 4100 330 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 4100 300 0 0 {name=l104 lab=VSS}
T {MPB 1/0.13: MB = NOT MCLK for the latch's} -60 1270 0 0 0.15 0.15 {}
T {set; small, off the sampling path} -60 1284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l106 lab=MCLK}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l107 lab=MB}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l108 lab=VDD}
T {MNB 0.5/0.13: half of MPB} -60 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l109 lab=MB}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l110 lab=MCLK}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l112 lab=VSS}
T {MPS3 1/0.13: SS = NAND(GON, MB), the} 280 1270 0 0 0.15 0.15 {}
T {latch's set (low once MCLK falls in the} 280 1284 0 0 0.15 0.15 {}
T {window); minimum: 3 ns to act} 280 1298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1400 0 0 {name=MPS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1370 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l114 lab=GON}
C {devices/lab_pin.sym} 360 1430 0 0 {name=l115 lab=SS}
C {devices/lab_pin.sym} 360 1400 0 0 {name=l116 lab=VDD}
T {MPS4 1/0.13: SS's pull-up from MB} 620 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1400 0 0 {name=MPS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1370 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l118 lab=MB}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l119 lab=SS}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l120 lab=VDD}
T {MNS3 1/0.13: series, GON at SS} 280 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1700 0 0 {name=MNS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1670 0 0 {name=l121 lab=SS}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l122 lab=GON}
C {devices/lab_pin.sym} 360 1730 0 0 {name=l123 lab=NSS}
C {devices/lab_pin.sym} 360 1700 0 0 {name=l124 lab=VSS}
T {MNS4 1/0.13: series, MB at VSS} 620 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1700 0 0 {name=MNS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l125 lab=NSS}
C {devices/lab_pin.sym} 660 1700 0 0 {name=l126 lab=MB}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l128 lab=VSS}
T {MPQ1 1/0.13: Q = NAND(SS, QB): set} 960 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1400 0 0 {name=MPQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l130 lab=SS}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l131 lab=Q}
C {devices/lab_pin.sym} 1040 1400 0 0 {name=l132 lab=VDD}
T {MPQ2 1/0.13: Q's pull-up from QB} 1300 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1400 0 0 {name=MPQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1370 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l134 lab=QB}
C {devices/lab_pin.sym} 1380 1430 0 0 {name=l135 lab=Q}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l136 lab=VDD}
T {MNQ1 1/0.13: series, SS at Q} 960 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1700 0 0 {name=MNQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l137 lab=Q}
C {devices/lab_pin.sym} 1000 1700 0 0 {name=l138 lab=SS}
C {devices/lab_pin.sym} 1040 1730 0 0 {name=l139 lab=NQ}
C {devices/lab_pin.sym} 1040 1700 0 0 {name=l140 lab=VSS}
T {MNQ2 1/0.13: series, QB at VSS} 1300 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1700 0 0 {name=MNQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1670 0 0 {name=l141 lab=NQ}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=l142 lab=QB}
C {devices/lab_pin.sym} 1380 1730 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l144 lab=VSS}
T {MPR1 1/0.13: QB = NAND(CLK, Q): the reset,} 1640 1270 0 0 0.15 0.15 {}
T {QB high whenever CLK is low} 1640 1284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1400 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1370 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l146 lab=CLK}
C {devices/lab_pin.sym} 1720 1430 0 0 {name=l147 lab=QB}
C {devices/lab_pin.sym} 1720 1400 0 0 {name=l148 lab=VDD}
T {MPR2 1/0.13: QB's pull-up from Q} 1980 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1400 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 1370 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l150 lab=Q}
C {devices/lab_pin.sym} 2060 1430 0 0 {name=l151 lab=QB}
C {devices/lab_pin.sym} 2060 1400 0 0 {name=l152 lab=VDD}
T {MNR1 1/0.13: series, Q at QB} 1640 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l153 lab=QB}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l154 lab=Q}
C {devices/lab_pin.sym} 1720 1730 0 0 {name=l155 lab=NR}
C {devices/lab_pin.sym} 1720 1700 0 0 {name=l156 lab=VSS}
T {MNR2 1/0.13: series, CLK at VSS} 1980 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1700 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 1670 0 0 {name=l157 lab=NR}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=l158 lab=CLK}
C {devices/lab_pin.sym} 2060 1730 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2060 1700 0 0 {name=l160 lab=VSS}
T {MPE1 1.5/0.13: ENB = NAND3(GON, QB, CLK)} 2320 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1400 0 0 {name=MPE1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 2360 1400 0 0 {name=l162 lab=GON}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l163 lab=ENB}
C {devices/lab_pin.sym} 2400 1400 0 0 {name=l164 lab=VDD}
T {MPE2 1.5/0.13: ENB's pull-up from QB: EN} 2660 1270 0 0 0.15 0.15 {}
T {falls once Q is set} 2660 1284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1400 0 0 {name=MPE2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 1370 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 2700 1400 0 0 {name=l166 lab=QB}
C {devices/lab_pin.sym} 2740 1430 0 0 {name=l167 lab=ENB}
C {devices/lab_pin.sym} 2740 1400 0 0 {name=l168 lab=VDD}
T {MPE3 1.5/0.13: ENB's pull-up from CLK:} 3000 1270 0 0 0.15 0.15 {}
T {no TRK while CLK is low} 3000 1284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 1400 0 0 {name=MPE3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 1370 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 3040 1400 0 0 {name=l170 lab=CLK}
C {devices/lab_pin.sym} 3080 1430 0 0 {name=l171 lab=ENB}
C {devices/lab_pin.sym} 3080 1400 0 0 {name=l172 lab=VDD}
T {MNE1 2/0.13: series of three, GON (the} 2320 1570 0 0 0.15 0.15 {}
T {late input) at ENB: TRK's start} 2320 1584 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1700 0 0 {name=MNE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 1670 0 0 {name=l173 lab=ENB}
C {devices/lab_pin.sym} 2360 1700 0 0 {name=l174 lab=GON}
C {devices/lab_pin.sym} 2400 1730 0 0 {name=l175 lab=NE1}
C {devices/lab_pin.sym} 2400 1700 0 0 {name=l176 lab=VSS}
T {MNE2 2/0.13: middle, QB} 2660 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1700 0 0 {name=MNE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 1670 0 0 {name=l177 lab=NE1}
C {devices/lab_pin.sym} 2700 1700 0 0 {name=l178 lab=QB}
C {devices/lab_pin.sym} 2740 1730 0 0 {name=l179 lab=NE2}
C {devices/lab_pin.sym} 2740 1700 0 0 {name=l180 lab=VSS}
T {MNE3 2/0.13: bottom, CLK} 3000 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 1700 0 0 {name=MNE3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 1670 0 0 {name=l181 lab=NE2}
C {devices/lab_pin.sym} 3040 1700 0 0 {name=l182 lab=CLK}
C {devices/lab_pin.sym} 3080 1730 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 3080 1700 0 0 {name=l184 lab=VSS}
T {MPEN 7.5/0.13 ng=3: EN into MNT2, MNK2} 3340 1270 0 0 0.15 0.15 {}
T {(27.5 um) and MPT2, MPK2: TRK's start} 3340 1284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1400 0 0 {name=MPEN l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 1370 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 3380 1400 0 0 {name=l186 lab=ENB}
C {devices/lab_pin.sym} 3420 1430 0 0 {name=l187 lab=EN}
C {devices/lab_pin.sym} 3420 1400 0 0 {name=l188 lab=VDD}
T {MNEN 5/0.13 ng=2: EN's fall once Q is set} 3340 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1700 0 0 {name=MNEN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 1670 0 0 {name=l189 lab=EN}
C {devices/lab_pin.sym} 3380 1700 0 0 {name=l190 lab=ENB}
C {devices/lab_pin.sym} 3420 1730 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 3420 1700 0 0 {name=l192 lab=VSS}
T {MPT1 32.5/0.18 ng=13: the retiming gate: TB} 3680 1270 0 0 0.15 0.15 {}
T {rises on MCLK's fall, first stage of the sampling} 3680 1284 0 0 0.15 0.15 {}
T {path (a PMOS edge). The kit's L mismatch (2 nm a} 3680 1298 0 0 0.15 0.15 {}
T {device at any W) moves it 0.41 ps at slow_cold:} 3680 1312 0 0 0.15 0.15 {}
T {at L 0.13 (24 um) 0.50, at 0.25 (40 um) 0.38;} 3680 1326 0 0 0.15 0.15 {}
T {0.18 for 2.5 um fingers into I16 (sensitivity runs)} 3680 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 1400 0 0 {name=MPT1 l=0.18u w=32.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 1370 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 3720 1400 0 0 {name=l194 lab=MCLK}
C {devices/lab_pin.sym} 3760 1430 0 0 {name=l195 lab=TB}
C {devices/lab_pin.sym} 3760 1400 0 0 {name=l196 lab=VDD}
T {MPT2 2/0.13: TB high while EN is low} 4020 1270 0 0 0.15 0.15 {}
T {(off the sampling edge)} 4020 1284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 1400 0 0 {name=MPT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 1370 0 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 4060 1400 0 0 {name=l198 lab=EN}
C {devices/lab_pin.sym} 4100 1430 0 0 {name=l199 lab=TB}
C {devices/lab_pin.sym} 4100 1400 0 0 {name=l200 lab=VDD}
T {MNT1 15/0.13 ng=6: series, MCLK at TB, so} 3680 1570 0 0 0.15 0.15 {}
T {TB's rise does not charge NT; with MNT2 pulls} 3680 1584 0 0 0.15 0.15 {}
T {TB down as EN rises (track start)} 3680 1598 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 1700 0 0 {name=MNT1 l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 1670 0 0 {name=l201 lab=TB}
C {devices/lab_pin.sym} 3720 1700 0 0 {name=l202 lab=MCLK}
C {devices/lab_pin.sym} 3760 1730 0 0 {name=l203 lab=NT}
C {devices/lab_pin.sym} 3760 1700 0 0 {name=l204 lab=VSS}
T {MNT2 15/0.13 ng=6: series, EN at VSS} 4020 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 1700 0 0 {name=MNT2 l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 1670 0 0 {name=l205 lab=NT}
C {devices/lab_pin.sym} 4060 1700 0 0 {name=l206 lab=EN}
C {devices/lab_pin.sym} 4100 1730 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 4100 1700 0 0 {name=l208 lab=VSS}
T {MPK1 25/0.13 ng=10: TRK's own retiming gate,} 4360 1270 0 0 0.15 0.15 {}
T {TK = NAND(MCLK, EN): TK rises on MCLK's fall} 4360 1284 0 0 0.15 0.15 {}
T {and keeps I15 off TB} 4360 1298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 1400 0 0 {name=MPK1 l=0.13u w=25u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4440 1370 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 4400 1400 0 0 {name=l210 lab=MCLK}
C {devices/lab_pin.sym} 4440 1430 0 0 {name=l211 lab=TK}
C {devices/lab_pin.sym} 4440 1400 0 0 {name=l212 lab=VDD}
T {MPK2 2/0.13: TK high while EN is low} 4700 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 1400 0 0 {name=MPK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4780 1370 0 0 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 4740 1400 0 0 {name=l214 lab=EN}
C {devices/lab_pin.sym} 4780 1430 0 0 {name=l215 lab=TK}
C {devices/lab_pin.sym} 4780 1400 0 0 {name=l216 lab=VDD}
T {MNK1 12.5/0.13 ng=5: series, MCLK at TK} 4360 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 1700 0 0 {name=MNK1 l=0.13u w=12.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4440 1670 0 0 {name=l217 lab=TK}
C {devices/lab_pin.sym} 4400 1700 0 0 {name=l218 lab=MCLK}
C {devices/lab_pin.sym} 4440 1730 0 0 {name=l219 lab=NK}
C {devices/lab_pin.sym} 4440 1700 0 0 {name=l220 lab=VSS}
T {MNK2 12.5/0.13 ng=5: series, EN at VSS} 4700 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 1700 0 0 {name=MNK2 l=0.13u w=12.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4780 1670 0 0 {name=l221 lab=NK}
C {devices/lab_pin.sym} 4740 1700 0 0 {name=l222 lab=EN}
C {devices/lab_pin.sym} 4780 1730 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 4780 1700 0 0 {name=l224 lab=VSS}
T {MP15 12.5/0.13 ng=5: TRK's rise into both} 5040 1270 0 0 0.15 0.15 {}
T {switches' MPC, MPU, MPS and the 20 fF strap:} 5040 1284 0 0 0.15 0.15 {}
T {71 ps 10-90 (typical, extracted)} 5040 1298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 1400 0 0 {name=MP15 l=0.13u w=12.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 1370 0 0 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 5080 1400 0 0 {name=l226 lab=TK}
C {devices/lab_pin.sym} 5120 1430 0 0 {name=l227 lab=TRK}
C {devices/lab_pin.sym} 5120 1400 0 0 {name=l228 lab=VDD}
T {MN15 32.5/0.13 ng=13: TRK's fall, 20 ps, two} 5040 1570 0 0 0.15 0.15 {}
T {stages from MCLK: TRKB rises 36 ps later} 5040 1584 0 0 0.15 0.15 {}
T {(typical, extracted), so MPU turns MG off} 5040 1598 0 0 0.15 0.15 {}
T {before MPD2 pulls G down} 5040 1612 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1700 0 0 {name=MN15 l=0.13u w=32.5u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 1670 0 0 {name=l229 lab=TRK}
C {devices/lab_pin.sym} 5080 1700 0 0 {name=l230 lab=TK}
C {devices/lab_pin.sym} 5120 1730 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 5120 1700 0 0 {name=l232 lab=VSS}
T {MP16 15/0.13 ng=6: TBB's rise at the track} 5380 1270 0 0 0.15 0.15 {}
T {start, into MP17 (TRKB falls 57 ps after TRK} 5380 1284 0 0 0.15 0.15 {}
T {rises, typical; phasegen's gap)} 5380 1298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 1400 0 0 {name=MP16 l=0.13u w=15u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5460 1370 0 0 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 5420 1400 0 0 {name=l234 lab=TB}
C {devices/lab_pin.sym} 5460 1430 0 0 {name=l235 lab=TBB}
C {devices/lab_pin.sym} 5460 1400 0 0 {name=l236 lab=VDD}
T {MN16 32.5/0.13 ng=13: TBB's fall, second stage} 5380 1570 0 0 0.15 0.15 {}
T {of the sampling path: an NMOS edge, which the} 5380 1584 0 0 0.15 0.15 {}
T {kit's L mismatch hardly moves; its delvto} 5380 1598 0 0 0.15 0.15 {}
T {moves it 0.21 ps at slow_cold} 5380 1612 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 1700 0 0 {name=MN16 l=0.13u w=32.5u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5460 1670 0 0 {name=l237 lab=TBB}
C {devices/lab_pin.sym} 5420 1700 0 0 {name=l238 lab=TB}
C {devices/lab_pin.sym} 5460 1730 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 5460 1700 0 0 {name=l240 lab=VSS}
T {MP17 65/0.18 ng=26: TRKB's rise, third stage,} 5720 1270 0 0 0.15 0.15 {}
T {into both switches' MPD2, MCB, MPK1, MNK1 and} 5720 1284 0 0 0.15 0.15 {}
T {the 20 fF strap: 26 ps 10-90 (typical). Self-} 5720 1298 0 0 0.15 0.15 {}
T {loaded (at 64/0.15, 5 % more W moved it 0.04} 5720 1312 0 0 0.15 0.15 {}
T {ps), so its L mismatch (0.42 ps, slow_cold) stays} 5720 1326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 1400 0 0 {name=MP17 l=0.18u w=65u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5800 1370 0 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 5760 1400 0 0 {name=l242 lab=TBB}
C {devices/lab_pin.sym} 5800 1430 0 0 {name=l243 lab=TRKB}
C {devices/lab_pin.sym} 5800 1400 0 0 {name=l244 lab=VDD}
T {MN17 15/0.13 ng=6: TRKB's fall at the} 5720 1570 0 0 0.15 0.15 {}
T {track start} 5720 1584 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 1700 0 0 {name=MN17 l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5800 1670 0 0 {name=l245 lab=TRKB}
C {devices/lab_pin.sym} 5760 1700 0 0 {name=l246 lab=TBB}
C {devices/lab_pin.sym} 5800 1730 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 5800 1700 0 0 {name=l248 lab=VSS}

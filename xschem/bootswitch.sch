v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MS 16/0.13 ng=4: the switch. R_on 43-47 ohm over IN (tt,
ff), 54-62 ohm (ss 1.08 V 0 C): track tau (50+R_on+25)(0.58
pF) <= 80 ps; W capped by its off leakage at ff 100 C (droop
from 2.2 to 5 ns sets HD3 -77 dBc) and by charge injection
(pedestal -21 mV tt, common mode, mostly undone by CK).
L at the minimum: the kit's LV NMOS leaks more at
longer L (reverse short-channel effect)} 160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MPC l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l6 lab=TRK}
C {devices/lab_pin.sym} 920 30 0 0 {name=l7 lab=G}
C {devices/lab_pin.sym} 920 0 0 0 {name=l8 lab=VSS}
T {MPC 8/0.13 ng=4 (2 um fingers, the layout's row): at TRK rise charges G from VDD to about VDD-Vth,
so CB gives only the last ~0.4 V: BOT dips < 70 mV, Vgs(MS)
1.13 V (tt); off in track (gate TRK = VDD < G)} 1060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l9 lab=BOT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l11 lab=IN}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l12 lab=VSS}
T {MB 4/0.13 ng=2: joins BOT to IN once G is up; stiff enough to
hold BOT within 70 mV of VSS/IN while MG empties CB into G} 1960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MCB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l13 lab=BOT}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l14 lab=TRKB}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l16 lab=VSS}
T {MCB 0.5/0.5: weak on purpose: BOT to VSS in hold (tau ~3 ns,
2-4 mV left after 10 ns), yet draws little from IN through
MB in the 70 ps turn-off} 2860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MPD1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 lab=G}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 lab=X}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 lab=VSS}
T {MPD1 4/0.13 ng=2, gate VDD: cascode; X stays below VDD-Vth while
G = IN+VDD} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MPD2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l21 lab=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l22 lab=TRKB}
C {devices/lab_pin.sym} 920 430 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l24 lab=VSS}
T {MPD2 4/0.13 ng=2: with MPD1, G falls from IN+VDD to 0.3 V in ~70
ps (toff): a sharp sampling edge} 1060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MCT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l26 lab=G}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l27 lab=TOP}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l28 lab=TOP}
T {MCT 2/0.13, well on TOP: recharges CB to VDD in hold (it
loses ~C_G x 0.4 V a cycle); gate G, so off in track} 1960 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MG l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l29 lab=TOP}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l30 lab=P}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l31 lab=G}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l32 lab=TOP}
T {MG 4/0.13 ng=2, well on TOP: TOP to G in track; gate P = IN keeps
|Vgs| = V(CB)} 2860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=TRK}
C {devices/lab_pin.sym} 20 830 0 0 {name=l35 lab=P}
C {devices/lab_pin.sym} 20 800 0 0 {name=l36 lab=VDD}
T {MPU 2/0.13: P to VDD at TRK fall, fast enough that MG is off
before G is down (TOP dips < 0.1 V); P held at VDD in hold} 160 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l37 lab=P}
C {devices/lab_pin.sym} 880 800 0 0 {name=l38 lab=TRK}
C {devices/lab_pin.sym} 920 830 0 0 {name=l39 lab=BOT}
C {devices/lab_pin.sym} 920 800 0 0 {name=l40 lab=VSS}
T {MPS 1/0.13: P to BOT at TRK rise (MG on); P then follows IN} 1060 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CB1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l41 lab=TOP}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l42 lab=BOT}
T {CB1..CB4: the boost cap, 4 units of 10x10 um cmim
(151.6 fF each, 606 fF; 2x2 in the layout, one bottom
plate), ~8x C_G (~75 fF): Vgs(MS) 1.12 V at 1.2 V (tt)} 1960 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 800 0 0 {name=CB2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 770 0 0 {name=l43 lab=TOP}
C {devices/lab_pin.sym} 2700 830 0 0 {name=l44 lab=BOT}
T {CB2: unit of CB} 2860 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CB3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l45 lab=TOP}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l46 lab=BOT}
T {CB3: unit of CB} 160 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CB4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l47 lab=TOP}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l48 lab=BOT}
T {CB4: unit of CB} 1060 1160 0 0 0.2 0.2 {}
T {bootswitch: bootstrapped NMOS sampling switch, IN to VG (one side of the pair); no static current} 0 -300 0 0 0.3 0.3 {}
T {Track (TRK=1): MPC lifts G toward VDD-Vth, MPS pulls P to BOT so MG joins TOP to G, MB ties BOT to IN: G = IN + V(CB).} 0 -265 0 0 0.3 0.3 {}
T {Hold (TRK=0, TRKB=1): MPD1/MPD2 pull G to VSS (MS, MB off), MPU lifts P to VDD (MG off), MCT recharges TOP to VDD, MCB pulls BOT to VSS; then KB rises and CK lifts VG by a fixed step that undoes most of the pedestal.} 0 -230 0 0 0.3 0.3 {}
T {Powered down (TRK=0, VG pulled to VDD): G held at VSS, MS off with Vgs = -IN.} 0 -195 0 0 0.3 0.3 {}
T {Drawn in layout/bootswitch.tcl: the wiring is the extraction's, so no wire estimate stands here. TOP (the n-well of MCT and MG) is a port: the kit's extraction carries no n-well capacitance, and the level above hangs the kit's n-well diode ddnwpsub on it, sized from the drawn well.} 0 -335 0 0 0.3 0.3 {}
T {Terminal pairs stay within VDD in steady state; edges reach up to 0.07 V over VDD for tens of ps (BOT dips under VSS at turn-on: MPS, MPC; KA kicked by TRKB). G reaches IN+VDD over the p-substrate (MS, MB, MPC, MPD1). blk_bootswitch, schematic, 3 corners and 3 crossings: largest Vgs 1.39 V, Vgd 1.38 V, Vds 1.38 V, gate-to-bulk 1.50 V (ff, 1.32 V), junction forward bias 0.11 V (MCT, MPU: TOP under VDD, P over it, tens of ps); the kit's rating for its thin-oxide devices is VGS <= 1.65 V at 125 C (its process specification).} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=TRK}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=TRKB}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=IN}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=VG}
C {devices/iopin.sym} -300 120 0 0 {name=p7 lab=TOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l54 lab=KA}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l55 lab=TRKB}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l56 lab=VDD}
T {MPK1 1/0.13 with MNK1: first of two
minimum inverters that delay TRKB by
two gate delays, so the kick below
lands after MS is off (G is pulled
down from TRKB's rise)} 160 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MNK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l57 lab=KA}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l59 lab=TRKB}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l60 lab=VSS}
T {MNK1 0.5/0.13: half of MPK1} 1060 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l62 lab=KB}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l63 lab=KA}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l64 lab=VDD}
T {MPK2 2/0.13 with MNK2: second inverter;
KB rises 0 -> VDD once a sample. Twice
MPK1's width: its gates load KA, which
TRKB's edge kicks through MPK1/MNK1's
gate-drain overlap (1/0.5 um here gave
KA 0.115 V over VDD, 2/1 um 0.058 V;
blk_bootswitch, slow_cold and typical)} 1960 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1600 0 0 {name=MNK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1570 0 0 {name=l65 lab=KB}
C {devices/lab_pin.sym} 2720 1630 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l67 lab=KA}
C {devices/lab_pin.sym} 2720 1600 0 0 {name=l68 lab=VSS}
T {MNK2 1/0.13: half of MPK2} 2860 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CK model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l69 lab=VG}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l70 lab=KB}
T {CK 2.8x2.8 um cmim, about 12 fF, VG on PLUS:
pedestal compensation. MS's channel charge
leaves the held node 20-30 mV below IN (tt,
ff), so the low side sat near VSS with about
0 V from G to VG and 30 mV across MS: at ff
100 C MS leaked 11 nA into the held node (0.7
mV in 45 ns, design note B6). KB's rise adds
back CK VDD / C_VG (about 26 mV at ff), a
fixed charge through a linear cap, so the
held node returns near IN and MS leaks about
3 nA. 2.4 um left 5.6 nA} 160 1960 0 0 0.2 0.2 {}

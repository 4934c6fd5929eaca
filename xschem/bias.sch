v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: IREF diode of MCS's L and the VBP decap to VDD} -400 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -400 -300 0 0 {name=p4 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IREF}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MD 16/0.4 um, ng=4: diode at IREF = 50 uA, MCS's L and 4 um fingers: MCS (72 um) mirrors 4.5x = 225 uA,} 60 -40 0 0 0.2 0.2 {}
T {MRCS (12 um) 0.75x = 37.5 uA; gm 0.51 mS: VBP recovers from a kick with C_VBP/gm, about 80 ns} 60 -26 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 200 0 0 {name=RL model=rsil w=1e-6 l=0.5e-6 b=0 m=1 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=IREF}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 lab=VBP}
T {RL rsil 1 x 0.5 um, about 12 ohm: the IREF pin is VBP; xschem names one net once, so this short silicide link joins} 80 160 0 0 0.2 0.2 {}
T {the two pins. 12 ohm against 1/gm of MD (2 kohm): no extra pole, the cold start stays C_VBP x VSG / IREF} 80 174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MDC l=2u w=1600u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l8 lab=VBP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l10 lab=VDD}
T {MDC 1600/2 um, ng=200: decap from VBP to VDD (VBP rides VDD), 3200 um2 = 48x the gate area of MCS+- and MRCS+- (67 um2),} 60 360 0 0 0.2 0.2 {}
T {inverted at VSG 0.54 V; VBP kick at power-on after a stop 1.9 mV tt, 2.4 mV ff 100 C (2304 um2, 30x, with a first} 60 374 0 0 0.2 0.2 {}
T {MCS of 80/0.4 um gave 3.0 and 3.7 mV);} 60 388 0 0 0.2 0.2 {}
T {L 2 um keeps the channel fast against the 0.1 ns kick; cold start to 1 mV of VBP in 0.48 us tt} 60 402 0 0 0.2 0.2 {}
T {Drawn (layout/bias.tcl) as ten equal units of 160/2 um, ng=20; LVS merges them into this one device} 60 416 0 0 0.2 0.2 {}

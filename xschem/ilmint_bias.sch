v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS DISTRIBUTION} -300 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=IREF}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=IB_INT}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=IB_X1}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=IB_X8}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=IB_SERVO}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=IB_REP}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VSS}
T {IREF SINK AND TURN} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IREF diode, L 2 for matching, Vov ~0.2 V} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PGATE}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {copy of MN0, 10 uA into the PMOS diode} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP0 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PGATE}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=PGATE}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {PMOS diode, lvt so Vsg stays near 0.75 V at ss_cold} 640 -10 0 0 0.2 0.2 {}
T {ONE COPY FOR EACH BLOCK} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP1 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=PGATE}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=IB_INT}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VDD}
T {10 uA, integrator} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MP2 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=PGATE}
C {lab_pin.sym} 320 330 0 0 {name=l19 lab=IB_X1}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=VDD}
T {10 uA, x1} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MP3 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=PGATE}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=IB_X8}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=VDD}
T {10 uA, x8} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MP4 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l26 lab=PGATE}
C {lab_pin.sym} 920 330 0 0 {name=l27 lab=IB_SERVO}
C {lab_pin.sym} 920 300 0 0 {name=l28 lab=VDD}
T {10 uA, servo} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP5 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=PGATE}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=IB_REP}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VDD}
T {10 uA, replica, sets I_TAU so tau follows IREF} 1240 290 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=PGATE}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=VSS}
T {wire load estimate, gate line along the channel} 20 490 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 300 470 0 0 {name=l35 lab=IREF}
C {lab_pin.sym} 300 530 0 0 {name=l36 lab=VSS}
T {wire load estimate} 320 490 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VG}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VCM}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VTAU}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
T {BIAS AND I_TAU = IBIAS/22} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0a L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {diode, 11 units of 4/16 share 10 uA} 30 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MN0b L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 230 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 270 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 270 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN0c L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 520 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=MN0d L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 730 200 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 770 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 770 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN0e L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 980 200 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1020 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=MN0f L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=l21 lab=IBIAS}
C {lab_pin.sym} 1230 200 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 1270 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1270 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN0g L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l25 lab=IBIAS}
C {lab_pin.sym} 1480 200 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 1520 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 200 0 0 {name=MN0h L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 170 0 0 {name=l29 lab=IBIAS}
C {lab_pin.sym} 1730 200 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 1770 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1770 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN0i L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=IBIAS}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=MN0j L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l37 lab=IBIAS}
C {lab_pin.sym} 230 400 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 270 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 270 400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN0k L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l41 lab=IBIAS}
C {lab_pin.sym} 480 400 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 520 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 400 0 0 {name=MN1 L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l45 lab=PTAU}
C {lab_pin.sym} 730 400 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 770 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 770 400 0 0 {name=l48 lab=VSS}
T {one unit, IBIAS/11, long for 1% matching} 780 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MP1a L=12 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=PTAU}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=PTAU}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=VDD}
T {diode, 2 units of 12/12} 1030 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 400 0 0 {name=MP1b L=12 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1230 400 0 0 {name=l54 lab=PTAU}
C {lab_pin.sym} 1270 430 0 0 {name=l55 lab=PTAU}
C {lab_pin.sym} 1270 400 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MP2 L=12 W=11.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l58 lab=PTAU}
C {lab_pin.sym} 1520 430 0 0 {name=l59 lab=DREP}
C {lab_pin.sym} 1520 400 0 0 {name=l60 lab=VDD}
T {one unit narrowed to 11.7, I_TAU = IBIAS/22.56, centres the decay constant between ff_cold at 1 mA and ss_cold at full scale} 1530 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN2 L=16 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=PB}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=IBIAS}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=VSS}
T {two units, 1.8 uA} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=MP3 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 230 600 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 270 630 0 0 {name=l67 lab=PB}
C {lab_pin.sym} 270 600 0 0 {name=l68 lab=VDD}
T {2 units of 4/1} 280 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MP4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 520 630 0 0 {name=l71 lab=TAIL}
C {lab_pin.sym} 520 600 0 0 {name=l72 lab=VDD}
T {tail 0.9 uA} 530 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 730 600 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 770 630 0 0 {name=l75 lab=VG}
C {lab_pin.sym} 770 600 0 0 {name=l76 lab=VDD}
T {0.9 uA, W/L 4 for 0.2 V headroom at ss_hot} 780 590 0 0 0.2 0.2 {}
T {REPLICA, 11 SERIES UNITS (LEAK HAS 11)} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MR1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l77 lab=DREP}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=VG}
C {lab_pin.sym} 20 1030 0 0 {name=l79 lab=RP1}
C {lab_pin.sym} 20 1000 0 0 {name=l80 lab=VSS}
T {11 leak units of 2.5/2 lvt, matched one to one with the leak} 30 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 1000 0 0 {name=MR2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l81 lab=RP1}
C {lab_pin.sym} 230 1000 0 0 {name=l82 lab=VG}
C {lab_pin.sym} 270 1030 0 0 {name=l83 lab=RP2}
C {lab_pin.sym} 270 1000 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1000 0 0 {name=MR3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l85 lab=RP2}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=VG}
C {lab_pin.sym} 520 1030 0 0 {name=l87 lab=RP3}
C {lab_pin.sym} 520 1000 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 1000 0 0 {name=MR4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 970 0 0 {name=l89 lab=RP3}
C {lab_pin.sym} 730 1000 0 0 {name=l90 lab=VG}
C {lab_pin.sym} 770 1030 0 0 {name=l91 lab=RP4}
C {lab_pin.sym} 770 1000 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MR5 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l93 lab=RP4}
C {lab_pin.sym} 980 1000 0 0 {name=l94 lab=VG}
C {lab_pin.sym} 1020 1030 0 0 {name=l95 lab=RP5}
C {lab_pin.sym} 1020 1000 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 1000 0 0 {name=MR6 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 970 0 0 {name=l97 lab=RP5}
C {lab_pin.sym} 1230 1000 0 0 {name=l98 lab=VG}
C {lab_pin.sym} 1270 1030 0 0 {name=l99 lab=RP6}
C {lab_pin.sym} 1270 1000 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=MR7 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l101 lab=RP6}
C {lab_pin.sym} 1480 1000 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 1520 1030 0 0 {name=l103 lab=RP7}
C {lab_pin.sym} 1520 1000 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 1000 0 0 {name=MR8 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 970 0 0 {name=l105 lab=RP7}
C {lab_pin.sym} 1730 1000 0 0 {name=l106 lab=VG}
C {lab_pin.sym} 1770 1030 0 0 {name=l107 lab=RP8}
C {lab_pin.sym} 1770 1000 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MR9 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l109 lab=RP8}
C {lab_pin.sym} -20 1200 0 0 {name=l110 lab=VG}
C {lab_pin.sym} 20 1230 0 0 {name=l111 lab=RP9}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 1200 0 0 {name=MR10 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 1170 0 0 {name=l113 lab=RP9}
C {lab_pin.sym} 230 1200 0 0 {name=l114 lab=VG}
C {lab_pin.sym} 270 1230 0 0 {name=l115 lab=RP10}
C {lab_pin.sym} 270 1200 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=MR11 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l117 lab=RP10}
C {lab_pin.sym} 480 1200 0 0 {name=l118 lab=VG}
C {lab_pin.sym} 520 1230 0 0 {name=l119 lab=VCM}
C {lab_pin.sym} 520 1200 0 0 {name=l120 lab=VSS}
T {LOOP AMPLIFIER} 0 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M1 L=12 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l121 lab=TAIL}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=DREP}
C {lab_pin.sym} 20 1630 0 0 {name=l123 lab=X}
C {lab_pin.sym} 20 1600 0 0 {name=l124 lab=TAIL}
T {WL 480 um2, 0.5 mV Avt} 30 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1600 0 0 {name=M2 L=12 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 1570 0 0 {name=l125 lab=TAIL}
C {lab_pin.sym} 230 1600 0 0 {name=l126 lab=VTAU}
C {lab_pin.sym} 270 1630 0 0 {name=l127 lab=Y}
C {lab_pin.sym} 270 1600 0 0 {name=l128 lab=TAIL}
T {matched to M1} 280 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=M3 L=14 W=56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l129 lab=Y}
C {lab_pin.sym} 480 1600 0 0 {name=l130 lab=Y}
C {lab_pin.sym} 520 1630 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 520 1600 0 0 {name=l132 lab=VSS}
T {deep in weak inversion, X and Y sit low enough to keep the lvt-chain pair saturated at ff_hot, WL 784 um2} 530 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1600 0 0 {name=M4 L=14 W=56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1570 0 0 {name=l133 lab=X}
C {lab_pin.sym} 730 1600 0 0 {name=l134 lab=Y}
C {lab_pin.sym} 770 1630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 770 1600 0 0 {name=l136 lab=VSS}
T {matched to M3} 780 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=M5 L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l137 lab=VG}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l140 lab=VSS}
T {twice M3 density, 0.9 uA} 1030 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 1600 0 0 {name=Cc W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1250 1570 0 0 {name=l141 lab=X}
C {lab_pin.sym} 1250 1630 0 0 {name=l142 lab=VG}
T {Miller, sets 100 kHz loop crossover} 1280 1590 0 0 0.2 0.2 {}

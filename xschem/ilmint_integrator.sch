v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {10 uA bias diode} 40 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB1 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {10 uA to the tail bias} 340 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPB1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {tail bias diode, MT is 90x} 640 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MT L=1 W=360 nf=36 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {tail 0.87 mA, holds full-scale pair steering near 40%} 940 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M1 L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=F1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {input pair, gm/Id 8.5 so the larger tail keeps f_t, 0.70 mV sigma, body to VDD} 1240 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M2 L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=F2}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {input pair, gm/Id 8.5 so the larger tail keeps f_t, 0.70 mV sigma, body to VDD} 1540 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN1 L=4 W=165 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=F1}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=VSS}
T {fold mirror 1:1 at 0.58 mA, L=4 for 1/f noise, W for F1 headroom} 40 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN2 L=4 W=165 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 lab=F2}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 320 280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 250 0 0 {name=l32 lab=VSS}
T {fold mirror 1:1 at 0.58 mA, L=4 for 1/f noise, W for F2 headroom} 340 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MC1 L=0.35 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=D1}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=NBC}
C {lab_pin.sym} 620 280 0 0 {name=l35 lab=F1}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=VSS}
T {NMOS cascode, short L keeps the fold pole high} 640 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MC2 L=0.35 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l37 lab=GN}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=NBC}
C {lab_pin.sym} 920 280 0 0 {name=l39 lab=F2}
C {lab_pin.sym} 920 250 0 0 {name=l40 lab=VSS}
T {NMOS cascode, short L keeps the fold pole high} 940 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MP1 L=2 W=532 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=PBL}
C {lab_pin.sym} 1220 280 0 0 {name=l43 lab=E1}
C {lab_pin.sym} 1220 250 0 0 {name=l44 lab=VDD}
T {fold source, MP2 plus the class-AB branch so PBL noise cancels} 1240 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=MP2 L=2 W=340 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=PBL}
C {lab_pin.sym} 1520 280 0 0 {name=l47 lab=E2}
C {lab_pin.sym} 1520 250 0 0 {name=l48 lab=VDD}
T {fold source 93 uA keeps MC2 on while INT is stopped after full scale, L=2 for 1/f noise} 1540 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MPC1 L=0.5 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=E1}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=PBC}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=D1}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VDD}
T {PMOS cascode, short L for the GN pole} 40 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MPC2 L=0.5 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l53 lab=E2}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=PBC}
C {lab_pin.sym} 320 530 0 0 {name=l55 lab=GN}
C {lab_pin.sym} 320 500 0 0 {name=l56 lab=VDD}
T {PMOS cascode, short L for the GN pole} 340 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MB5 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l57 lab=PBL}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 620 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l60 lab=VSS}
T {10 uA to the low-Vov PMOS bias} 640 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=MPBL L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 880 500 0 0 {name=l62 lab=PBL}
C {lab_pin.sym} 920 530 0 0 {name=l63 lab=PBL}
C {lab_pin.sym} 920 500 0 0 {name=l64 lab=VDD}
T {low-Vov PMOS bias diode, 10 uA} 940 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MBC L=2 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l65 lab=NBC}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=NBC}
C {lab_pin.sym} 1220 530 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l68 lab=VSS}
T {NMOS cascode bias, fold nodes near 0.4 V} 1240 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MPB2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 1520 530 0 0 {name=l71 lab=NBC}
C {lab_pin.sym} 1520 500 0 0 {name=l72 lab=VDD}
T {10 uA into NMOS cascode bias} 1540 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=MPBC L=1 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=PBC}
C {lab_pin.sym} 20 780 0 0 {name=l75 lab=PBC}
C {lab_pin.sym} 20 750 0 0 {name=l76 lab=VDD}
T {PMOS cascode bias} 40 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MB2 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l77 lab=PBC}
C {lab_pin.sym} 280 750 0 0 {name=l78 lab=IBIAS}
C {lab_pin.sym} 320 780 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 320 750 0 0 {name=l80 lab=VSS}
T {10 uA from PMOS cascode bias} 340 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 750 0 0 {name=MPF L=2 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 580 750 0 0 {name=l82 lab=PBL}
C {lab_pin.sym} 620 780 0 0 {name=l83 lab=EF}
C {lab_pin.sym} 620 750 0 0 {name=l84 lab=VDD}
T {class-AB branch 50 uA, long L for GN impedance} 640 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 750 0 0 {name=MPFC L=1 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l85 lab=EF}
C {lab_pin.sym} 880 750 0 0 {name=l86 lab=PBF}
C {lab_pin.sym} 920 780 0 0 {name=l87 lab=GP}
C {lab_pin.sym} 920 750 0 0 {name=l88 lab=VDD}
T {cascode, keeps GN high impedance} 940 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 750 0 0 {name=MPBF L=1 W=2.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 750 0 0 {name=l90 lab=PBF}
C {lab_pin.sym} 1220 780 0 0 {name=l91 lab=PBF}
C {lab_pin.sym} 1220 750 0 0 {name=l92 lab=VDD}
T {class-AB cascode bias} 1240 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MB4 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l93 lab=PBF}
C {lab_pin.sym} 1480 750 0 0 {name=l94 lab=IBIAS}
C {lab_pin.sym} 1520 780 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 750 0 0 {name=l96 lab=VSS}
T {10 uA from class-AB cascode bias} 1540 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPO L=1 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=GP}
C {lab_pin.sym} 20 1030 0 0 {name=l99 lab=OUT}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDD}
T {output source, saturated at INT 1.40 V with VDD 1.62 V} 40 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MNO L=1 W=160 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l101 lab=OUT}
C {lab_pin.sym} 280 1000 0 0 {name=l102 lab=GN}
C {lab_pin.sym} 320 1030 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l104 lab=VSS}
T {output sink, L=1 for A0} 340 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MFN L=0.25 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l105 lab=GP}
C {lab_pin.sym} 580 1000 0 0 {name=l106 lab=VBN2}
C {lab_pin.sym} 620 1030 0 0 {name=l107 lab=GN}
C {lab_pin.sym} 620 1000 0 0 {name=l108 lab=VSS}
T {class-AB control, near 30 uA} 640 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=MFP L=0.35 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l109 lab=GP}
C {lab_pin.sym} 880 1000 0 0 {name=l110 lab=VBP2}
C {lab_pin.sym} 920 1030 0 0 {name=l111 lab=GN}
C {lab_pin.sym} 920 1000 0 0 {name=l112 lab=GP}
T {class-AB control, body to source} 940 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MPB3 L=1 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l114 lab=PBL}
C {lab_pin.sym} 1220 1030 0 0 {name=l115 lab=VBN2}
C {lab_pin.sym} 1220 1000 0 0 {name=l116 lab=VDD}
T {20 uA into class-AB bias} 1240 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=MFNR L=0.25 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l117 lab=VBN2}
C {lab_pin.sym} 1480 1000 0 0 {name=l118 lab=VBN2}
C {lab_pin.sym} 1520 1030 0 0 {name=l119 lab=RN}
C {lab_pin.sym} 1520 1000 0 0 {name=l120 lab=VSS}
T {replica of MFN} 1540 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=MNOR L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l121 lab=RN}
C {lab_pin.sym} -20 1250 0 0 {name=l122 lab=RN}
C {lab_pin.sym} 20 1280 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1250 0 0 {name=l124 lab=VSS}
T {replica of MNO, 1/32} 40 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1250 0 0 {name=MPOR L=1 W=55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 280 1250 0 0 {name=l126 lab=RP}
C {lab_pin.sym} 320 1280 0 0 {name=l127 lab=RP}
C {lab_pin.sym} 320 1250 0 0 {name=l128 lab=VDD}
T {replica of MPO, 1/14.5} 340 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1250 0 0 {name=MFPR L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l129 lab=RP}
C {lab_pin.sym} 580 1250 0 0 {name=l130 lab=VBP2}
C {lab_pin.sym} 620 1280 0 0 {name=l131 lab=VBP2}
C {lab_pin.sym} 620 1250 0 0 {name=l132 lab=RP}
T {replica of MFP, body to source for headroom} 640 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MB3 L=3 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l133 lab=VBP2}
C {lab_pin.sym} 880 1250 0 0 {name=l134 lab=IBIAS}
C {lab_pin.sym} 920 1280 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 920 1250 0 0 {name=l136 lab=VSS}
T {20 uA from class-AB bias} 940 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1250 0 0 {name=CC1 W=30 L=30 MF=10 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l137 lab=OUT}
C {lab_pin.sym} 1200 1280 0 0 {name=l138 lab=CM}
T {Miller T-network, MF=10 for phase margin at cold corners} 1240 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1250 0 0 {name=CC2A W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l139 lab=GP}
C {lab_pin.sym} 1500 1280 0 0 {name=l140 lab=CM}
T {Miller T-network to PMOS gate} 1540 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CC2B W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l141 lab=GN}
C {lab_pin.sym} 0 1530 0 0 {name=l142 lab=CM}
T {Miller T-network to NMOS gate} 40 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=RM W=2 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1470 0 0 {name=l143 lab=CM}
C {lab_pin.sym} 300 1530 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 280 1500 0 0 {name=l145 lab=VSS}
T {sets the T-network zero} 340 1430 0 0 0.18 0.18 {}

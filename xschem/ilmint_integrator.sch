v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR AND FOLDED CASCODE} 300 -360 0 0 0.3 0.3 {}
T {M1, M2 input pair, gm/Id 8.5 so the larger tail
keeps f_t, 0.70 mV sigma, body to VDD
MT tail 0.87 mA, holds full-scale pair steering
near 40%} 300 -280 0 0 0.2 0.2 {}
T {MP1, MP2 fold sources. MP2 93 uA keeps MC2 on while
INT is stopped after full scale, L=2 for 1/f noise.
MP1 carries MP2 plus the class-AB branch, so PBL
noise cancels
MPC1, MPC2 PMOS cascodes, short L for the GN pole
MC1, MC2 NMOS cascodes, short L keeps the fold pole high
MN1, MN2 fold mirror 1:1 at 0.58 mA, L=4 for 1/f noise,
W for F1 and F2 headroom} 880 -300 0 0 0.2 0.2 {}
T {CLASS-AB OUTPUT} 1480 -360 0 0 0.3 0.3 {}
T {MPF class-AB branch 50 uA, long L for GN impedance
MPFC cascode, keeps GN high impedance
MFN, MFP class-AB control near 30 uA,
MFP body to source} 1480 -280 0 0 0.2 0.2 {}
T {MPO output source, saturated at
INT 1.40 V with VDD 1.62 V
MNO output sink, L=1 for A0} 2280 -200 0 0 0.2 0.2 {}
T {MILLER T-NETWORK} 1960 540 0 0 0.3 0.3 {}
T {CC1 MF=10 for phase margin at cold corners
CC2A to the PMOS gate, CC2B to the NMOS gate
RM sets the T-network zero} 1960 590 0 0 0.2 0.2 {}
T {BIAS} 0 600 0 0 0.3 0.3 {}
T {MB0 10 uA bias diode, MB1 10 uA to the tail bias
MPB1 tail bias diode, MT is 90x
MPB2 10 uA into the NMOS cascode bias
MBC NMOS cascode bias, fold nodes near 0.4 V} 60 1120 0 0 0.2 0.2 {}
T {MB5 10 uA to the low-Vov PMOS bias
MPBL low-Vov PMOS bias diode, 10 uA
MPB3 20 uA into the class-AB bias
MFNR replica of MFN
MNOR replica of MNO, 1/32} 760 1120 0 0 0.2 0.2 {}
T {MB2 10 uA from the PMOS cascode bias MPBC
MB4 10 uA from the class-AB cascode bias MPBF
MPOR replica of MPO, 1/14.5
MFPR replica of MFP, body to source for headroom
MB3 20 uA from the class-AB bias} 1240 1120 0 0 0.2 0.2 {}
N 580 -30 580 0 {lab=VDD}
N 580 -50 580 -30 {lab=VDD}
N 580 30 580 100 {lab=TAIL}
N 420 100 420 170 {lab=TAIL}
N 420 100 580 100 {lab=TAIL}
N 580 100 740 100 {lab=TAIL}
N 740 100 740 170 {lab=TAIL}
N 420 200 520 200 {lab=VDD}
N 640 200 740 200 {lab=VDD}
N 300 200 380 200 {lab=INP}
N 300 -100 800 -100 {lab=INN}
N 800 -100 800 200 {lab=INN}
N 780 200 800 200 {lab=INN}
N 980 30 980 60 {lab=E1}
N 980 60 980 90 {lab=E1}
N 980 150 980 180 {lab=D1}
N 980 180 980 210 {lab=D1}
N 980 270 980 300 {lab=F1}
N 980 300 980 330 {lab=F1}
N 1220 30 1220 60 {lab=E2}
N 1220 60 1220 90 {lab=E2}
N 1220 150 1220 180 {lab=GN}
N 1220 180 1220 210 {lab=GN}
N 1220 270 1220 300 {lab=F2}
N 1220 300 1220 330 {lab=F2}
N 980 -30 980 0 {lab=VDD}
N 1220 -30 1220 0 {lab=VDD}
N 980 360 980 390 {lab=VSS}
N 1220 360 1220 390 {lab=VSS}
N 980 -50 980 -30 {lab=VDD}
N 1220 -50 1220 -30 {lab=VDD}
N 980 390 980 410 {lab=VSS}
N 1220 390 1220 410 {lab=VSS}
N 880 120 980 120 {lab=VDD}
N 1220 120 1320 120 {lab=VDD}
N 880 240 980 240 {lab=VSS}
N 1220 240 1320 240 {lab=VSS}
N 1020 360 1100 360 {lab=D1}
N 1100 360 1180 360 {lab=D1}
N 980 180 1100 180 {lab=D1}
N 1100 180 1100 360 {lab=D1}
N 740 230 740 300 {lab=F1}
N 740 300 980 300 {lab=F1}
N 420 230 420 460 {lab=F2}
N 420 460 1340 460 {lab=F2}
N 1340 300 1340 460 {lab=F2}
N 1220 300 1340 300 {lab=F2}
N 1560 -30 1560 0 {lab=VDD}
N 1560 -50 1560 -30 {lab=VDD}
N 1560 30 1560 60 {lab=EF}
N 1560 60 1560 90 {lab=EF}
N 1560 120 1660 120 {lab=VDD}
N 1560 210 1560 240 {lab=GP}
N 1760 240 1860 240 {lab=VSS}
N 1560 150 1560 180 {lab=GP}
N 1560 180 1560 210 {lab=GP}
N 1560 180 1760 180 {lab=GP}
N 1760 180 1760 210 {lab=GP}
N 1560 270 1560 300 {lab=GN}
N 1560 300 1760 300 {lab=GN}
N 1760 270 1760 300 {lab=GN}
N 1220 180 1400 180 {lab=GN}
N 1400 180 1400 300 {lab=GN}
N 1400 300 1560 300 {lab=GN}
N 2420 30 2420 60 {lab=VDD}
N 2420 10 2420 30 {lab=VDD}
N 2420 460 2420 490 {lab=VSS}
N 2420 490 2420 510 {lab=VSS}
N 1760 180 1840 180 {lab=GP}
N 1840 60 1840 180 {lab=GP}
N 1840 60 2150 60 {lab=GP}
N 2150 60 2380 60 {lab=GP}
N 2150 60 2150 170 {lab=GP}
N 1760 300 1840 300 {lab=GN}
N 1840 300 1840 460 {lab=GN}
N 1840 460 2220 460 {lab=GN}
N 2220 460 2380 460 {lab=GN}
N 2220 440 2220 460 {lab=GN}
N 2150 230 2150 360 {lab=CM}
N 2050 360 2150 360 {lab=CM}
N 2150 360 2220 360 {lab=CM}
N 2220 360 2300 360 {lab=CM}
N 2300 330 2300 360 {lab=CM}
N 2220 360 2220 380 {lab=CM}
N 2420 90 2420 240 {lab=OUT}
N 2420 240 2420 430 {lab=OUT}
N 2300 240 2300 270 {lab=OUT}
N 2300 240 2420 240 {lab=OUT}
N 2420 240 2560 240 {lab=OUT}
N 0 950 80 950 {lab=IBIAS}
N 80 950 80 1000 {lab=IBIAS}
N 80 950 120 950 {lab=IBIAS}
N 120 950 120 970 {lab=IBIAS}
N 120 1000 120 1030 {lab=VSS}
N 120 1030 120 1050 {lab=VSS}
N 360 1000 360 1030 {lab=VSS}
N 360 1030 360 1050 {lab=VSS}
N 600 1000 600 1030 {lab=VSS}
N 600 1030 600 1050 {lab=VSS}
N 840 1000 840 1030 {lab=VSS}
N 840 1030 840 1050 {lab=VSS}
N 1080 1000 1080 1030 {lab=VSS}
N 1080 1030 1080 1050 {lab=VSS}
N 1320 1000 1320 1030 {lab=VSS}
N 1320 1030 1320 1050 {lab=VSS}
N 1560 1000 1560 1030 {lab=VSS}
N 1560 1030 1560 1050 {lab=VSS}
N 1800 1000 1800 1030 {lab=VSS}
N 1800 1030 1800 1050 {lab=VSS}
N 360 670 360 700 {lab=VDD}
N 360 650 360 670 {lab=VDD}
N 600 670 600 700 {lab=VDD}
N 600 650 600 670 {lab=VDD}
N 840 670 840 700 {lab=VDD}
N 840 650 840 670 {lab=VDD}
N 1080 670 1080 700 {lab=VDD}
N 1080 650 1080 670 {lab=VDD}
N 1320 670 1320 700 {lab=VDD}
N 1320 650 1320 670 {lab=VDD}
N 1560 670 1560 700 {lab=VDD}
N 1560 650 1560 670 {lab=VDD}
N 1800 670 1800 700 {lab=VDD}
N 1800 650 1800 670 {lab=VDD}
N 1800 820 1800 850 {lab=RP}
N 1080 850 1180 850 {lab=VSS}
N 400 700 400 750 {lab=PB}
N 360 750 400 750 {lab=PB}
N 360 730 360 750 {lab=PB}
N 360 750 360 970 {lab=PB}
N 400 700 560 700 {lab=PB}
N 560 950 560 1000 {lab=NBC}
N 560 950 600 950 {lab=NBC}
N 600 730 600 950 {lab=NBC}
N 600 950 600 970 {lab=NBC}
N 880 700 880 750 {lab=PBL}
N 840 750 880 750 {lab=PBL}
N 840 730 840 750 {lab=PBL}
N 840 750 840 970 {lab=PBL}
N 880 700 1040 700 {lab=PBL}
N 1040 800 1040 850 {lab=VBN2}
N 1040 800 1080 800 {lab=VBN2}
N 1080 730 1080 800 {lab=VBN2}
N 1080 800 1080 820 {lab=VBN2}
N 1040 950 1040 1000 {lab=RN}
N 1040 950 1080 950 {lab=RN}
N 1080 880 1080 950 {lab=RN}
N 1080 950 1080 970 {lab=RN}
N 1280 700 1280 750 {lab=PBC}
N 1280 750 1320 750 {lab=PBC}
N 1320 730 1320 750 {lab=PBC}
N 1320 750 1320 970 {lab=PBC}
N 1520 700 1520 750 {lab=PBF}
N 1520 750 1560 750 {lab=PBF}
N 1560 730 1560 750 {lab=PBF}
N 1560 750 1560 970 {lab=PBF}
N 1760 700 1760 750 {lab=RP}
N 1760 750 1800 750 {lab=RP}
N 1800 730 1800 750 {lab=RP}
N 1800 750 1800 820 {lab=RP}
N 1760 850 1760 900 {lab=VBP2}
N 1760 900 1800 900 {lab=VBP2}
N 1800 880 1800 900 {lab=VBP2}
N 1800 900 1800 970 {lab=VBP2}
N 80 1000 80 1080 {lab=IBIAS}
N 320 1000 320 1080 {lab=IBIAS}
N 800 1000 800 1080 {lab=IBIAS}
N 1280 1000 1280 1080 {lab=IBIAS}
N 1520 1000 1520 1080 {lab=IBIAS}
N 1760 1000 1760 1080 {lab=IBIAS}
N 80 1080 320 1080 {lab=IBIAS}
N 320 1080 800 1080 {lab=IBIAS}
N 800 1080 1280 1080 {lab=IBIAS}
N 1280 1080 1520 1080 {lab=IBIAS}
N 1520 1080 1760 1080 {lab=IBIAS}
C {iopin.sym} 300 200 0 1 {name=p1 lab=INP}
C {iopin.sym} 300 -100 0 1 {name=p2 lab=INN}
C {iopin.sym} 2560 240 0 0 {name=p3 lab=OUT}
C {iopin.sym} 0 950 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} 0 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -210 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MB0 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 1000 0 0 {name=MB1 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 700 0 1 {name=MPB1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=MT L=1 W=360 nf=36 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 200 0 1 {name=M1 L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M2 L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 1 {name=MN1 L=4 W=165 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MN2 L=4 W=165 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 1 {name=MC1 L=0.35 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MC2 L=0.35 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 1 {name=MP1 L=2 W=532 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP2 L=2 W=340 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 120 0 1 {name=MPC1 L=0.5 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 120 0 0 {name=MPC2 L=0.5 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 1000 0 0 {name=MB5 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 700 0 1 {name=MPBL L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 1000 0 0 {name=MBC L=2 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 700 0 0 {name=MPB2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 700 0 0 {name=MPBC L=1 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MB2 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 0 0 0 {name=MPF L=2 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 120 0 0 {name=MPFC L=1 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 700 0 0 {name=MPBF L=1 W=2.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1000 0 0 {name=MB4 L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 60 0 0 {name=MPO L=1 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 460 0 0 {name=MNO L=1 W=160 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 240 0 0 {name=MFN L=0.25 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 240 0 1 {name=MFP L=0.35 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 700 0 0 {name=MPB3 L=1 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 850 0 0 {name=MFNR L=0.25 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1000 0 0 {name=MNOR L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 700 0 0 {name=MPOR L=1 W=55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 850 0 0 {name=MFPR L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1000 0 0 {name=MB3 L=3 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 300 0 0 {name=CC1 W=30 L=30 MF=10 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 200 0 0 {name=CC2A W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 410 2 0 {name=CC2B W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2050 330 2 0 {name=RM W=2 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 0 0 0 {name=l1 sig_type=std_logic lab=PB}
C {lab_pin.sym} 580 -50 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 580 100 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 520 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 200 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 980 60 0 0 {name=l6 lab=E1}
C {lab_wire.sym} 980 180 0 0 {name=l7 lab=D1}
C {lab_wire.sym} 980 300 0 0 {name=l8 lab=F1}
C {lab_wire.sym} 1220 60 0 0 {name=l9 lab=E2}
C {lab_wire.sym} 1220 180 0 0 {name=l10 lab=GN}
C {lab_wire.sym} 1220 300 0 0 {name=l11 lab=F2}
C {lab_pin.sym} 980 -50 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -50 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 410 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 410 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 1020 120 0 1 {name=l18 sig_type=std_logic lab=PBC}
C {lab_pin.sym} 1180 120 0 0 {name=l19 sig_type=std_logic lab=PBC}
C {lab_pin.sym} 1020 240 0 1 {name=l20 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 1180 240 0 0 {name=l21 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 880 120 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 120 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 240 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 240 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 -50 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l27 sig_type=std_logic lab=PBL}
C {lab_wire.sym} 1560 60 0 0 {name=l28 lab=EF}
C {lab_pin.sym} 1520 120 0 0 {name=l29 sig_type=std_logic lab=PBF}
C {lab_pin.sym} 1660 120 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 240 0 1 {name=l31 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 1720 240 0 0 {name=l32 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 1860 240 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1560 180 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 2420 10 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 510 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2150 360 0 0 {name=l37 lab=CM}
C {lab_pin.sym} 2050 300 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1050 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 1050 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1050 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1050 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1050 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1050 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 1050 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1050 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 650 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 650 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 650 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 650 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 650 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 650 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 650 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 850 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 750 0 1 {name=l56 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 950 0 1 {name=l57 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 840 750 0 1 {name=l58 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 1080 800 0 1 {name=l59 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 1080 950 0 1 {name=l60 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1320 750 0 1 {name=l61 sig_type=std_logic lab=PBC}
C {lab_pin.sym} 1560 750 0 1 {name=l62 sig_type=std_logic lab=PBF}
C {lab_pin.sym} 1800 750 0 1 {name=l63 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1800 900 0 1 {name=l64 sig_type=std_logic lab=VBP2}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND I_TAU = IBIAS/22} 0 -220 0 0 0.3 0.3 {}
T {MN0a to MN0k, diode of 11 units of 4/16 sharing 10 uA} 60 780 0 0 0.2 0.2 {}
T {MN2 two units, 1.8 uA
MN1 one unit, IBIAS/11, long for 1% matching} 1560 780 0 0 0.2 0.2 {}
T {MP3 diode, 2 units of 4/1
MP1a, MP1b diode, 2 units of 12/12
MP2 one unit narrowed to 11.7, I_TAU = IBIAS/22.56,
centres the decay constant between ff_cold at 1 mA
and ss_cold at full scale} 1560 -180 0 0 0.2 0.2 {}
T {REPLICA, 11 SERIES UNITS (LEAK HAS 11)} 2100 1220 0 0 0.3 0.3 {}
T {11 leak units of 2.5/2 lvt, matched one to one with the leak} 2100 1270 0 0 0.2 0.2 {}
T {LOOP AMPLIFIER} 2500 -220 0 0 0.3 0.3 {}
T {M1, M2 matched, WL 480 um2, 0.5 mV Avt
MP4 tail 0.9 uA
M3, M4 matched, deep in weak inversion, X and Y sit
low enough to keep the lvt-chain pair saturated at
ff_hot, WL 784 um2
M5 twice M3 density, 0.9 uA
MP5 0.9 uA, W/L 4 for 0.2 V headroom at ss_hot
Cc Miller, sets 100 kHz loop crossover} 2780 600 0 0 0.2 0.2 {}
N 80 600 80 540 {lab=}
N 80 540 120 540 {lab=}
N 120 570 120 540 {lab=}
N 220 600 220 540 {lab=}
N 220 540 260 540 {lab=}
N 260 570 260 540 {lab=}
N 360 600 360 540 {lab=}
N 360 540 400 540 {lab=}
N 400 570 400 540 {lab=}
N 500 600 500 540 {lab=}
N 500 540 540 540 {lab=}
N 540 570 540 540 {lab=}
N 640 600 640 540 {lab=}
N 640 540 680 540 {lab=}
N 680 570 680 540 {lab=}
N 780 600 780 540 {lab=}
N 780 540 820 540 {lab=}
N 820 570 820 540 {lab=}
N 920 600 920 540 {lab=}
N 920 540 960 540 {lab=}
N 960 570 960 540 {lab=}
N 1060 600 1060 540 {lab=}
N 1060 540 1100 540 {lab=}
N 1100 570 1100 540 {lab=}
N 1200 600 1200 540 {lab=}
N 1200 540 1240 540 {lab=}
N 1240 570 1240 540 {lab=}
N 1340 600 1340 540 {lab=}
N 1340 540 1380 540 {lab=}
N 1380 570 1380 540 {lab=}
N 1480 600 1480 540 {lab=}
N 1480 540 1520 540 {lab=}
N 1520 570 1520 540 {lab=}
N 120 600 120 630 {lab=}
N 120 630 120 650 {lab=}
N 80 600 80 720 {lab=}
N 260 600 260 630 {lab=}
N 260 630 260 650 {lab=}
N 220 600 220 720 {lab=}
N 400 600 400 630 {lab=}
N 400 630 400 650 {lab=}
N 360 600 360 720 {lab=}
N 540 600 540 630 {lab=}
N 540 630 540 650 {lab=}
N 500 600 500 720 {lab=}
N 680 600 680 630 {lab=}
N 680 630 680 650 {lab=}
N 640 600 640 720 {lab=}
N 820 600 820 630 {lab=}
N 820 630 820 650 {lab=}
N 780 600 780 720 {lab=}
N 960 600 960 630 {lab=}
N 960 630 960 650 {lab=}
N 920 600 920 720 {lab=}
N 1100 600 1100 630 {lab=}
N 1100 630 1100 650 {lab=}
N 1060 600 1060 720 {lab=}
N 1240 600 1240 630 {lab=}
N 1240 630 1240 650 {lab=}
N 1200 600 1200 720 {lab=}
N 1380 600 1380 630 {lab=}
N 1380 630 1380 650 {lab=}
N 1340 600 1340 720 {lab=}
N 1520 600 1520 630 {lab=}
N 1520 630 1520 650 {lab=}
N 1480 600 1480 720 {lab=}
N 1660 600 1660 630 {lab=}
N 1660 630 1660 650 {lab=}
N 1620 600 1620 720 {lab=}
N 1800 600 1800 630 {lab=}
N 1800 630 1800 650 {lab=}
N 1760 600 1760 720 {lab=}
N -40 720 80 720 {lab=}
N 80 720 220 720 {lab=}
N 220 720 360 720 {lab=}
N 360 720 500 720 {lab=}
N 500 720 640 720 {lab=}
N 640 720 780 720 {lab=}
N 780 720 920 720 {lab=}
N 920 720 1060 720 {lab=}
N 1060 720 1200 720 {lab=}
N 1200 720 1340 720 {lab=}
N 1340 720 1480 720 {lab=}
N 1480 720 1620 720 {lab=}
N 1620 720 1760 720 {lab=}
N 1660 0 1660 -30 {lab=}
N 1660 -30 1660 -50 {lab=}
N 1800 0 1800 -30 {lab=}
N 1800 -30 1800 -50 {lab=}
N 1960 0 1960 -30 {lab=}
N 1960 -30 1960 -50 {lab=}
N 2120 0 2120 -30 {lab=}
N 2120 -30 2120 -50 {lab=}
N 1620 0 1620 50 {lab=}
N 1620 50 1660 50 {lab=}
N 1660 30 1660 50 {lab=}
N 1660 50 1660 300 {lab=}
N 1660 300 1660 570 {lab=}
N 1760 0 1760 50 {lab=}
N 1760 50 1800 50 {lab=}
N 1800 30 1800 50 {lab=}
N 1800 50 1800 300 {lab=}
N 1800 300 1800 570 {lab=}
N 1920 0 1920 50 {lab=}
N 1800 50 1920 50 {lab=}
N 1920 50 1960 50 {lab=}
N 1960 50 2080 50 {lab=}
N 2080 50 2080 0 {lab=}
N 1960 30 1960 50 {lab=}
N 2120 30 2120 80 {lab=}
N 2120 80 2320 80 {lab=}
N 2320 80 2320 130 {lab=}
N 2320 190 2320 205 {lab=}
N 2320 205 2320 220 {lab=}
N 2320 280 2320 295 {lab=}
N 2320 295 2320 310 {lab=}
N 2320 370 2320 385 {lab=}
N 2320 385 2320 400 {lab=}
N 2320 460 2320 475 {lab=}
N 2320 475 2320 490 {lab=}
N 2320 550 2320 565 {lab=}
N 2320 565 2320 580 {lab=}
N 2320 640 2320 655 {lab=}
N 2320 655 2320 670 {lab=}
N 2320 730 2320 745 {lab=}
N 2320 745 2320 760 {lab=}
N 2320 820 2320 835 {lab=}
N 2320 835 2320 850 {lab=}
N 2320 910 2320 925 {lab=}
N 2320 925 2320 940 {lab=}
N 2320 1000 2320 1015 {lab=}
N 2320 1015 2320 1030 {lab=}
N 2320 160 2200 160 {lab=}
N 2360 160 2400 160 {lab=}
N 2320 250 2200 250 {lab=}
N 2360 250 2400 250 {lab=}
N 2320 340 2200 340 {lab=}
N 2360 340 2400 340 {lab=}
N 2320 430 2200 430 {lab=}
N 2360 430 2400 430 {lab=}
N 2320 520 2200 520 {lab=}
N 2360 520 2400 520 {lab=}
N 2320 610 2200 610 {lab=}
N 2360 610 2400 610 {lab=}
N 2320 700 2200 700 {lab=}
N 2360 700 2400 700 {lab=}
N 2320 790 2200 790 {lab=}
N 2360 790 2400 790 {lab=}
N 2320 880 2200 880 {lab=}
N 2360 880 2400 880 {lab=}
N 2320 970 2200 970 {lab=}
N 2360 970 2400 970 {lab=}
N 2320 1060 2200 1060 {lab=}
N 2360 1060 2400 1060 {lab=}
N 2200 160 2200 250 {lab=}
N 2200 250 2200 340 {lab=}
N 2200 340 2200 430 {lab=}
N 2200 430 2200 520 {lab=}
N 2200 520 2200 610 {lab=}
N 2200 610 2200 700 {lab=}
N 2200 700 2200 790 {lab=}
N 2200 790 2200 880 {lab=}
N 2200 880 2200 970 {lab=}
N 2200 970 2200 1060 {lab=}
N 2200 1060 2200 1100 {lab=}
N 2400 160 2400 250 {lab=}
N 2400 250 2400 340 {lab=}
N 2400 340 2400 350 {lab=}
N 2400 350 2400 430 {lab=}
N 2400 430 2400 520 {lab=}
N 2400 520 2400 610 {lab=}
N 2400 610 2400 700 {lab=}
N 2400 700 2400 790 {lab=}
N 2400 790 2400 880 {lab=}
N 2400 880 2400 970 {lab=}
N 2400 970 2400 1060 {lab=}
N 2400 1060 2400 1140 {lab=}
N 2400 1140 2460 1140 {lab=}
N 2320 1090 2320 1140 {lab=}
N 2320 1140 2260 1140 {lab=}
N 2520 200 2520 170 {lab=}
N 2520 170 2520 150 {lab=}
N 2520 500 2520 530 {lab=}
N 2520 530 2520 550 {lab=}
N 2520 230 2520 350 {lab=}
N 2520 350 2520 470 {lab=}
N 2400 350 2520 350 {lab=}
N 2640 350 2520 350 {lab=}
N 2320 80 2820 80 {lab=}
N 2820 80 2820 200 {lab=}
N 2960 0 2960 -30 {lab=}
N 2960 -30 2960 -50 {lab=}
N 2960 30 2960 100 {lab=}
N 2860 170 2860 100 {lab=}
N 2860 100 2960 100 {lab=}
N 2960 100 3040 100 {lab=}
N 3040 100 3040 170 {lab=}
N 2860 200 2860 170 {lab=}
N 3040 200 3040 170 {lab=}
N 3080 200 3140 200 {lab=}
N 2860 230 2860 290 {lab=}
N 2860 290 2860 370 {lab=}
N 2860 290 2740 290 {lab=}
N 2740 290 2640 290 {lab=}
N 2740 290 2740 500 {lab=}
N 2740 500 2560 500 {lab=}
N 2900 400 3000 400 {lab=}
N 3000 400 3000 340 {lab=}
N 3000 340 3040 340 {lab=}
N 3040 230 3040 340 {lab=}
N 3040 340 3040 370 {lab=}
N 2860 400 2860 430 {lab=}
N 2860 430 2860 450 {lab=}
N 3040 400 3040 430 {lab=}
N 3040 430 3040 450 {lab=}
C {iopin.sym} 2460 1140 0 0 {name=p1 lab=VG}
C {iopin.sym} 2260 1140 0 1 {name=p2 lab=VCM}
C {iopin.sym} 3140 200 0 0 {name=p3 lab=VTAU}
C {iopin.sym} -40 720 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} 0 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -110 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MN0a L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=MN0b L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 600 0 0 {name=MN0c L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MN0d L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=MN0e L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN0f L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 600 0 0 {name=MN0g L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=MN0h L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 600 0 0 {name=MN0i L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 600 0 0 {name=MN0j L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN0k L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 600 0 0 {name=MN1 L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 0 0 0 {name=MP1a L=12 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 0 0 0 {name=MP1b L=12 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP2 L=12 W=11.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=MN2 L=16 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MP3 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MP4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 160 0 1 {name=MR1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 250 0 1 {name=MR2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 340 0 1 {name=MR3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 430 0 1 {name=MR4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 520 0 1 {name=MR5 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 610 0 1 {name=MR6 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 700 0 1 {name=MR7 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 790 0 1 {name=MR8 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 880 0 1 {name=MR9 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 970 0 1 {name=MR10 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1060 0 1 {name=MR11 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 200 0 0 {name=M1 L=12 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 200 0 1 {name=M2 L=12 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3020 400 0 0 {name=M3 L=14 W=56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 400 0 1 {name=M4 L=14 W=56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 500 0 1 {name=M5 L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 320 0 0 {name=Cc W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 120 650 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 650 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 650 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 650 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 650 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 650 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 650 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 650 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 650 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 650 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 650 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 650 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 650 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -50 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -50 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 -50 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -50 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 300 0 1 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1800 300 0 1 {name=l19 sig_type=std_logic lab=PTAU}
C {lab_wire.sym} 2320 80 0 0 {name=l20 lab=DREP}
C {lab_pin.sym} 2320 205 0 0 {name=l21 sig_type=std_logic lab=RP1}
C {lab_pin.sym} 2320 295 0 0 {name=l22 sig_type=std_logic lab=RP2}
C {lab_pin.sym} 2320 385 0 0 {name=l23 sig_type=std_logic lab=RP3}
C {lab_pin.sym} 2320 475 0 0 {name=l24 sig_type=std_logic lab=RP4}
C {lab_pin.sym} 2320 565 0 0 {name=l25 sig_type=std_logic lab=RP5}
C {lab_pin.sym} 2320 655 0 0 {name=l26 sig_type=std_logic lab=RP6}
C {lab_pin.sym} 2320 745 0 0 {name=l27 sig_type=std_logic lab=RP7}
C {lab_pin.sym} 2320 835 0 0 {name=l28 sig_type=std_logic lab=RP8}
C {lab_pin.sym} 2320 925 0 0 {name=l29 sig_type=std_logic lab=RP9}
C {lab_pin.sym} 2320 1015 0 0 {name=l30 sig_type=std_logic lab=RP10}
C {lab_pin.sym} 2200 1100 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 150 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 200 0 0 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2520 550 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2520 350 0 0 {name=l35 lab=VG}
C {lab_pin.sym} 2960 -50 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 0 0 0 {name=l37 sig_type=std_logic lab=PB}
C {lab_wire.sym} 2960 100 0 0 {name=l38 lab=TAIL}
C {lab_wire.sym} 2860 290 0 0 {name=l39 lab=X}
C {lab_pin.sym} 3040 340 0 1 {name=l40 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2860 450 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 450 0 1 {name=l42 sig_type=std_logic lab=VSS}

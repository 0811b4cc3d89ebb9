v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND I_TAU SINK} 0 160 0 0 0.3 0.3 {}
T {MN0a to MN0k, diode of 11 units of 4/16 sharing 10 uA} 60 580 0 0 0.2 0.2 {}
T {MN2 two units, 1.8 uA
MN1, MN1b sink, two units of 4.56/16 in series,
I_TAU about IBIAS/20.5 at Vds 0.3 V in every corner,
centres the decay between ff_cold at 1 mA
and ss_hot at full scale} 1560 580 0 0 0.2 0.2 {}
T {MP3 diode, 2 units of 4/1} 1560 -180 0 0 0.2 0.2 {}
T {REPLICA, 11 SERIES UNITS (LEAK HAS 11)} 2100 1220 0 0 0.3 0.3 {}
T {11 units of 2.5/2 lvt, matched one to one with the leak,
from VTAU down to DREP, which the loop holds at VCM} 2100 1270 0 0 0.2 0.2 {}
T {LOOP AMPLIFIER} 2500 -220 0 0 0.3 0.3 {}
T {M1 on VCM, M2 on DREP, matched, WL 480 um2, 0.5 mV Avt
MP4 tail 0.9 uA
M3, M4 matched, deep in weak inversion, X and Y sit
low enough to keep the lvt-chain pair saturated at
ff_hot, WL 784 um2
M5 twice M3 density, 0.9 uA
MP5 0.9 uA, W/L 4 for 0.2 V headroom at ss_hot
Cc Miller, sets 100 kHz loop crossover}
T {LEVEL SHIFT} 2700 1020 0 0 0.3 0.3 {}
T {Rdt, Rdb divide VGR - VCM, so VG sits about 30 mV below VGR.
The replica loses half its 50 mV of Vds, and some body effect,
as gate drive, and this puts the leak at rest at the
replica's conductance. About 0.4 uA from VGR.} 2700 1070 0 0 0.2 0.2 {} 2780 600 0 0 0.2 0.2 {}
N 80 340 80 400 {lab=IBIAS}
N 80 340 120 340 {lab=IBIAS}
N 120 340 120 370 {lab=IBIAS}
N 220 340 220 400 {lab=IBIAS}
N 220 340 260 340 {lab=IBIAS}
N 260 340 260 370 {lab=IBIAS}
N 360 340 360 400 {lab=IBIAS}
N 360 340 400 340 {lab=IBIAS}
N 400 340 400 370 {lab=IBIAS}
N 500 340 500 400 {lab=IBIAS}
N 500 340 540 340 {lab=IBIAS}
N 540 340 540 370 {lab=IBIAS}
N 640 340 640 400 {lab=IBIAS}
N 640 340 680 340 {lab=IBIAS}
N 680 340 680 370 {lab=IBIAS}
N 780 340 780 400 {lab=IBIAS}
N 780 340 820 340 {lab=IBIAS}
N 820 340 820 370 {lab=IBIAS}
N 920 340 920 400 {lab=IBIAS}
N 920 340 960 340 {lab=IBIAS}
N 960 340 960 370 {lab=IBIAS}
N 1060 340 1060 400 {lab=IBIAS}
N 1060 340 1100 340 {lab=IBIAS}
N 1100 340 1100 370 {lab=IBIAS}
N 1200 340 1200 400 {lab=IBIAS}
N 1200 340 1240 340 {lab=IBIAS}
N 1240 340 1240 370 {lab=IBIAS}
N 1340 340 1340 400 {lab=IBIAS}
N 1340 340 1380 340 {lab=IBIAS}
N 1380 340 1380 370 {lab=IBIAS}
N 1480 340 1480 400 {lab=IBIAS}
N 1480 340 1520 340 {lab=IBIAS}
N 1520 340 1520 370 {lab=IBIAS}
N 120 400 120 430 {lab=VSS}
N 120 430 120 450 {lab=VSS}
N 80 400 80 520 {lab=IBIAS}
N 260 400 260 430 {lab=VSS}
N 260 430 260 450 {lab=VSS}
N 220 400 220 520 {lab=IBIAS}
N 400 400 400 430 {lab=VSS}
N 400 430 400 450 {lab=VSS}
N 360 400 360 520 {lab=IBIAS}
N 540 400 540 430 {lab=VSS}
N 540 430 540 450 {lab=VSS}
N 500 400 500 520 {lab=IBIAS}
N 680 400 680 430 {lab=VSS}
N 680 430 680 450 {lab=VSS}
N 640 400 640 520 {lab=IBIAS}
N 820 400 820 430 {lab=VSS}
N 820 430 820 450 {lab=VSS}
N 780 400 780 520 {lab=IBIAS}
N 960 400 960 430 {lab=VSS}
N 960 430 960 450 {lab=VSS}
N 920 400 920 520 {lab=IBIAS}
N 1100 400 1100 430 {lab=VSS}
N 1100 430 1100 450 {lab=VSS}
N 1060 400 1060 520 {lab=IBIAS}
N 1240 400 1240 430 {lab=VSS}
N 1240 430 1240 450 {lab=VSS}
N 1200 400 1200 520 {lab=IBIAS}
N 1380 400 1380 430 {lab=VSS}
N 1380 430 1380 450 {lab=VSS}
N 1340 400 1340 520 {lab=IBIAS}
N 1520 400 1520 430 {lab=VSS}
N 1520 430 1520 450 {lab=VSS}
N 1480 400 1480 520 {lab=IBIAS}
N 1660 400 1660 430 {lab=VSS}
N 1660 430 1660 450 {lab=VSS}
N 1620 400 1620 520 {lab=IBIAS}
N 1760 400 1760 520 {lab=IBIAS}
N -40 520 80 520 {lab=IBIAS}
N 80 520 220 520 {lab=IBIAS}
N 220 520 360 520 {lab=IBIAS}
N 360 520 500 520 {lab=IBIAS}
N 500 520 640 520 {lab=IBIAS}
N 640 520 780 520 {lab=IBIAS}
N 780 520 920 520 {lab=IBIAS}
N 920 520 1060 520 {lab=IBIAS}
N 1060 520 1200 520 {lab=IBIAS}
N 1200 520 1340 520 {lab=IBIAS}
N 1340 520 1480 520 {lab=IBIAS}
N 1480 520 1620 520 {lab=IBIAS}
N 1620 520 1760 520 {lab=IBIAS}
N 1800 430 1800 490 {lab=MS1}
N 1800 400 1840 400 {lab=VSS}
N 1800 520 1840 520 {lab=VSS}
N 1800 550 1800 570 {lab=VSS}
N 1660 -30 1660 0 {lab=VDD}
N 1660 -50 1660 -30 {lab=VDD}
N 1620 0 1620 50 {lab=PB}
N 1620 50 1660 50 {lab=PB}
N 1660 30 1660 50 {lab=PB}
N 1660 50 1660 200 {lab=PB}
N 1660 200 1660 370 {lab=PB}
N 1800 200 1800 370 {lab=DREP}
N 2320 80 2320 130 {lab=VTAU}
N 2320 190 2320 205 {lab=RP1}
N 2320 205 2320 220 {lab=RP1}
N 2320 280 2320 295 {lab=RP2}
N 2320 295 2320 310 {lab=RP2}
N 2320 370 2320 385 {lab=RP3}
N 2320 385 2320 400 {lab=RP3}
N 2320 460 2320 475 {lab=RP4}
N 2320 475 2320 490 {lab=RP4}
N 2320 550 2320 565 {lab=RP5}
N 2320 565 2320 580 {lab=RP5}
N 2320 640 2320 655 {lab=RP6}
N 2320 655 2320 670 {lab=RP6}
N 2320 730 2320 745 {lab=RP7}
N 2320 745 2320 760 {lab=RP7}
N 2320 820 2320 835 {lab=RP8}
N 2320 835 2320 850 {lab=RP8}
N 2320 910 2320 925 {lab=RP9}
N 2320 925 2320 940 {lab=RP9}
N 2320 1000 2320 1015 {lab=RP10}
N 2320 1015 2320 1030 {lab=RP10}
N 2200 160 2320 160 {lab=VSS}
N 2360 160 2400 160 {lab=VGR}
N 2200 250 2320 250 {lab=VSS}
N 2360 250 2400 250 {lab=VGR}
N 2200 340 2320 340 {lab=VSS}
N 2360 340 2400 340 {lab=VGR}
N 2200 430 2320 430 {lab=VSS}
N 2360 430 2400 430 {lab=VGR}
N 2200 520 2320 520 {lab=VSS}
N 2360 520 2400 520 {lab=VGR}
N 2200 610 2320 610 {lab=VSS}
N 2360 610 2400 610 {lab=VGR}
N 2200 700 2320 700 {lab=VSS}
N 2360 700 2400 700 {lab=VGR}
N 2200 790 2320 790 {lab=VSS}
N 2360 790 2400 790 {lab=VGR}
N 2200 880 2320 880 {lab=VSS}
N 2360 880 2400 880 {lab=VGR}
N 2200 970 2320 970 {lab=VSS}
N 2360 970 2400 970 {lab=VGR}
N 2200 1060 2320 1060 {lab=VSS}
N 2360 1060 2400 1060 {lab=VGR}
N 2200 160 2200 250 {lab=VSS}
N 2200 250 2200 340 {lab=VSS}
N 2200 340 2200 430 {lab=VSS}
N 2200 430 2200 520 {lab=VSS}
N 2200 520 2200 610 {lab=VSS}
N 2200 610 2200 700 {lab=VSS}
N 2200 700 2200 790 {lab=VSS}
N 2200 790 2200 880 {lab=VSS}
N 2200 880 2200 970 {lab=VSS}
N 2200 970 2200 1060 {lab=VSS}
N 2200 1060 2200 1100 {lab=VSS}
N 2400 160 2400 250 {lab=VGR}
N 2400 250 2400 340 {lab=VGR}
N 2400 340 2400 350 {lab=VGR}
N 2400 350 2400 430 {lab=VGR}
N 2400 430 2400 520 {lab=VGR}
N 2400 520 2400 610 {lab=VGR}
N 2400 610 2400 700 {lab=VGR}
N 2400 700 2400 790 {lab=VGR}
N 2400 790 2400 880 {lab=VGR}
N 2400 880 2400 970 {lab=VGR}
N 2400 970 2400 1060 {lab=VGR}
N 2320 1090 2320 1140 {lab=DREP}
N 2600 1050 2600 1080 {lab=VGR}
N 2600 1140 2600 1200 {lab=VG}
N 2600 1170 2660 1170 {lab=VG}
N 2600 1260 2600 1290 {lab=VCM}
N 2560 1110 2580 1110 {lab=VSS}
N 2560 1230 2580 1230 {lab=VSS}
N 2520 170 2520 200 {lab=VDD}
N 2520 150 2520 170 {lab=VDD}
N 2520 500 2520 530 {lab=VSS}
N 2520 530 2520 550 {lab=VSS}
N 2520 230 2520 350 {lab=VGR}
N 2520 350 2520 470 {lab=VGR}
N 2400 350 2520 350 {lab=VGR}
N 2520 350 2640 350 {lab=VGR}
N 2820 80 2820 200 {lab=VCM}
N 2960 -30 2960 0 {lab=VDD}
N 2960 -50 2960 -30 {lab=VDD}
N 2960 30 2960 100 {lab=TAIL}
N 2860 100 2860 170 {lab=TAIL}
N 2860 100 2960 100 {lab=TAIL}
N 2960 100 3040 100 {lab=TAIL}
N 3040 100 3040 170 {lab=TAIL}
N 2860 170 2860 200 {lab=TAIL}
N 3040 170 3040 200 {lab=TAIL}
N 3080 200 3140 200 {lab=DREP}
N 2860 230 2860 290 {lab=X}
N 2860 290 2860 370 {lab=X}
N 2740 290 2860 290 {lab=X}
N 2640 290 2740 290 {lab=X}
N 2740 290 2740 500 {lab=X}
N 2560 500 2740 500 {lab=X}
N 2900 400 3000 400 {lab=Y}
N 3000 340 3000 400 {lab=Y}
N 3000 340 3040 340 {lab=Y}
N 3040 230 3040 340 {lab=Y}
N 3040 340 3040 370 {lab=Y}
N 2860 400 2860 430 {lab=VSS}
N 2860 430 2860 450 {lab=VSS}
N 3040 400 3040 430 {lab=VSS}
N 3040 430 3040 450 {lab=VSS}
C {iopin.sym} 2660 1170 0 0 {name=p1 lab=VG}
C {sky130_fd_pr/res_high_po.sym} 2600 1110 0 0 {name=Rdt W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2600 1230 0 0 {name=Rdb W=0.35 L=2100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1050 0 0 {name=l49 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 2600 1290 0 0 {name=l50 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2560 1110 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 1230 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1140 0 0 {name=l43 sig_type=std_logic lab=DREP}
C {iopin.sym} 0 280 0 0 {name=p2 lab=VCM}
C {lab_pin.sym} 3140 200 0 1 {name=l44 sig_type=std_logic lab=DREP}
C {lab_pin.sym} 2820 80 0 1 {name=l45 sig_type=std_logic lab=VCM}
C {iopin.sym} 0 310 0 0 {name=p3 lab=VTAU}
C {iopin.sym} -40 520 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} 0 220 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MN0a L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MN0b L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 400 0 0 {name=MN0c L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MN0d L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 400 0 0 {name=MN0e L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN0f L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=MN0g L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=MN0h L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 400 0 0 {name=MN0i L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=MN0j L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN0k L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 400 0 0 {name=MN1 L=16 W=4.56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 520 0 0 {name=MN1b L=16 W=4.56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 400 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 520 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 570 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1800 460 0 0 {name=l48 lab=MS1}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=MN2 L=16 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {lab_pin.sym} 120 450 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 450 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 450 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 450 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 450 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 450 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 450 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 450 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 450 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 450 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 450 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 450 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -50 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 200 0 1 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1800 200 0 1 {name=l19 sig_type=std_logic lab=DREP}
C {lab_pin.sym} 2320 80 0 0 {name=l20 sig_type=std_logic lab=VTAU}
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
C {lab_wire.sym} 2520 350 0 0 {name=l35 lab=VGR}
C {lab_pin.sym} 2960 -50 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 0 0 0 {name=l37 sig_type=std_logic lab=PB}
C {lab_wire.sym} 2960 100 0 0 {name=l38 lab=TAIL}
C {lab_wire.sym} 2860 290 0 0 {name=l39 lab=X}
C {lab_pin.sym} 3040 340 0 1 {name=l40 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2860 450 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 450 0 1 {name=l42 sig_type=std_logic lab=VSS}

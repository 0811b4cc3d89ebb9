v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FEEDBACK CAPACITOR} 300 -200 0 0 0.3 0.3 {}
T {Cf 18 pF, ten 30x30 units} 300 -150 0 0 0.2 0.2 {}
T {LEAK, 11 SERIES UNITS} -40 60 0 0 0.3 0.3 {}
T {11 x 2.5/2 lvt in series, one to one
with the replica, about 110 kohm

The low threshold puts VG about
0.14 V lower, so LG stays under
1.98 V with INT at the rail} -40 400 0 0 0.2 0.2 {}
T {GATE DRIVE} -40 990 0 0 0.3 0.3 {}
T {R_big serpentine 12600 um, LG time constant near
65 us at ff, thirty times the decay
C_boot two units, couples INT onto LG
C_lg two units of 30x24.5, drive ratio k near 0.51,
the most that keeps LG under 1.98 V with INT
at the rail at ff_cold} 780 1060 0 0 0.2 0.2 {}
N 40 0 340 0 {lab=SUM}
N 340 0 540 0 {lab=SUM}
N 340 0 340 90 {lab=SUM}
N 340 150 340 160 {lab=LK1}
N 340 160 340 170 {lab=LK1}
N 340 230 340 240 {lab=LK2}
N 340 240 340 250 {lab=LK2}
N 340 310 340 320 {lab=LK3}
N 340 320 340 330 {lab=LK3}
N 340 390 340 400 {lab=LK4}
N 340 400 340 410 {lab=LK4}
N 340 470 340 480 {lab=LK5}
N 340 480 340 490 {lab=LK5}
N 340 550 340 560 {lab=LK6}
N 340 560 340 570 {lab=LK6}
N 340 630 340 640 {lab=LK7}
N 340 640 340 650 {lab=LK7}
N 340 710 340 720 {lab=LK8}
N 340 720 340 730 {lab=LK8}
N 340 790 340 800 {lab=LK9}
N 340 800 340 810 {lab=LK9}
N 340 870 340 880 {lab=LK10}
N 340 880 340 890 {lab=LK10}
N 600 0 700 0 {lab=INT}
N 700 0 760 0 {lab=INT}
N 700 0 700 990 {lab=INT}
N 340 990 700 990 {lab=INT}
N 340 950 340 990 {lab=INT}
N 340 120 460 120 {lab=VSS}
N 340 200 460 200 {lab=VSS}
N 340 280 460 280 {lab=VSS}
N 340 360 460 360 {lab=VSS}
N 340 440 460 440 {lab=VSS}
N 340 520 460 520 {lab=VSS}
N 340 600 460 600 {lab=VSS}
N 340 680 460 680 {lab=VSS}
N 340 760 460 760 {lab=VSS}
N 340 840 460 840 {lab=VSS}
N 340 920 460 920 {lab=VSS}
N 460 120 460 200 {lab=VSS}
N 460 200 460 280 {lab=VSS}
N 460 280 460 360 {lab=VSS}
N 460 360 460 440 {lab=VSS}
N 460 440 460 520 {lab=VSS}
N 460 520 460 600 {lab=VSS}
N 460 600 460 680 {lab=VSS}
N 460 680 460 760 {lab=VSS}
N 460 760 460 840 {lab=VSS}
N 460 840 460 920 {lab=VSS}
N 460 920 460 960 {lab=VSS}
N 260 120 300 120 {lab=LG}
N 260 200 300 200 {lab=LG}
N 260 280 300 280 {lab=LG}
N 260 360 300 360 {lab=LG}
N 260 440 300 440 {lab=LG}
N 260 520 300 520 {lab=LG}
N 260 600 300 600 {lab=LG}
N 260 680 300 680 {lab=LG}
N 260 760 300 760 {lab=LG}
N 260 840 300 840 {lab=LG}
N 260 920 300 920 {lab=LG}
N 260 120 260 200 {lab=LG}
N 260 200 260 280 {lab=LG}
N 260 280 260 360 {lab=LG}
N 260 360 260 440 {lab=LG}
N 260 440 260 520 {lab=LG}
N 260 520 260 600 {lab=LG}
N 260 600 260 680 {lab=LG}
N 260 680 260 760 {lab=LG}
N 260 760 260 840 {lab=LG}
N 260 840 260 920 {lab=LG}
N 260 920 260 1060 {lab=LG}
N 140 1060 140 1090 {lab=LG}
N 140 1060 260 1060 {lab=LG}
N 260 1060 380 1060 {lab=LG}
N 380 1060 520 1060 {lab=LG}
N 380 1060 380 1090 {lab=LG}
N 520 1060 520 1090 {lab=LG}
N 140 1150 140 1220 {lab=VG}
N 520 1150 520 1180 {lab=INT}
N 520 1180 700 1180 {lab=INT}
N 700 990 700 1180 {lab=INT}
C {iopin.sym} 40 0 0 1 {name=p1 lab=SUM}
C {iopin.sym} 760 0 0 0 {name=p2 lab=INT}
C {iopin.sym} 140 1220 0 1 {name=p3 lab=VG}
C {iopin.sym} -40 -140 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 570 0 3 0 {name=Cf W=30 L=30 MF=10 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 120 0 0 {name=ML1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=ML2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 280 0 0 {name=ML3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 360 0 0 {name=ML4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 440 0 0 {name=ML5 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 520 0 0 {name=ML6 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 600 0 0 {name=ML7 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 680 0 0 {name=ML8 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 760 0 0 {name=ML9 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 840 0 0 {name=ML10 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 920 0 0 {name=ML11 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 140 1120 2 0 {name=Rbig W=0.35 L=12600 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1120 0 0 {name=Cboot W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 1120 0 0 {name=Clg W=30 L=24.5 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 340 160 0 1 {name=l1 sig_type=std_logic lab=LK1}
C {lab_pin.sym} 340 240 0 1 {name=l2 sig_type=std_logic lab=LK2}
C {lab_pin.sym} 340 320 0 1 {name=l3 sig_type=std_logic lab=LK3}
C {lab_pin.sym} 340 400 0 1 {name=l4 sig_type=std_logic lab=LK4}
C {lab_pin.sym} 340 480 0 1 {name=l5 sig_type=std_logic lab=LK5}
C {lab_pin.sym} 340 560 0 1 {name=l6 sig_type=std_logic lab=LK6}
C {lab_pin.sym} 340 640 0 1 {name=l7 sig_type=std_logic lab=LK7}
C {lab_pin.sym} 340 720 0 1 {name=l8 sig_type=std_logic lab=LK8}
C {lab_pin.sym} 340 800 0 1 {name=l9 sig_type=std_logic lab=LK9}
C {lab_pin.sym} 340 880 0 1 {name=l10 sig_type=std_logic lab=LK10}
C {lab_pin.sym} 460 960 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 260 1060 0 0 {name=l12 lab=LG}
C {lab_pin.sym} 160 1120 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1150 0 0 {name=l14 sig_type=std_logic lab=VSS}

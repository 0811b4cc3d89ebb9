v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=SUM}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=INT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
T {FEEDBACK CAPACITOR} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cf W=30 L=30 MF=10 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=SUM}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=INT}
T {Cf 18 pF, ten 30x30 units} 30 190 0 0 0.2 0.2 {}
T {LEAK, 11 SERIES UNITS} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=ML1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l5 lab=SUM}
C {lab_pin.sym} -20 600 0 0 {name=l6 lab=LG}
C {lab_pin.sym} 20 630 0 0 {name=l7 lab=LK1}
C {lab_pin.sym} 20 600 0 0 {name=l8 lab=VSS}
T {11 x 2.5/2 lvt in series, one to one with the replica, about 110 kohm. The low threshold puts VG about 0.14 V lower, so LG stays under 1.98 V with INT at the rail} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 600 0 0 {name=ML2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l9 lab=LK1}
C {lab_pin.sym} 230 600 0 0 {name=l10 lab=LG}
C {lab_pin.sym} 270 630 0 0 {name=l11 lab=LK2}
C {lab_pin.sym} 270 600 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=ML3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l13 lab=LK2}
C {lab_pin.sym} 480 600 0 0 {name=l14 lab=LG}
C {lab_pin.sym} 520 630 0 0 {name=l15 lab=LK3}
C {lab_pin.sym} 520 600 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 600 0 0 {name=ML4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l17 lab=LK3}
C {lab_pin.sym} 730 600 0 0 {name=l18 lab=LG}
C {lab_pin.sym} 770 630 0 0 {name=l19 lab=LK4}
C {lab_pin.sym} 770 600 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=ML5 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l21 lab=LK4}
C {lab_pin.sym} 980 600 0 0 {name=l22 lab=LG}
C {lab_pin.sym} 1020 630 0 0 {name=l23 lab=LK5}
C {lab_pin.sym} 1020 600 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 600 0 0 {name=ML6 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 570 0 0 {name=l25 lab=LK5}
C {lab_pin.sym} 1230 600 0 0 {name=l26 lab=LG}
C {lab_pin.sym} 1270 630 0 0 {name=l27 lab=LK6}
C {lab_pin.sym} 1270 600 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=ML7 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l29 lab=LK6}
C {lab_pin.sym} 1480 600 0 0 {name=l30 lab=LG}
C {lab_pin.sym} 1520 630 0 0 {name=l31 lab=LK7}
C {lab_pin.sym} 1520 600 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 600 0 0 {name=ML8 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 570 0 0 {name=l33 lab=LK7}
C {lab_pin.sym} 1730 600 0 0 {name=l34 lab=LG}
C {lab_pin.sym} 1770 630 0 0 {name=l35 lab=LK8}
C {lab_pin.sym} 1770 600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=ML9 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=LK8}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=LG}
C {lab_pin.sym} 20 830 0 0 {name=l39 lab=LK9}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 800 0 0 {name=ML10 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 770 0 0 {name=l41 lab=LK9}
C {lab_pin.sym} 230 800 0 0 {name=l42 lab=LG}
C {lab_pin.sym} 270 830 0 0 {name=l43 lab=LK10}
C {lab_pin.sym} 270 800 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=ML11 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l45 lab=LK10}
C {lab_pin.sym} 480 800 0 0 {name=l46 lab=LG}
C {lab_pin.sym} 520 830 0 0 {name=l47 lab=INT}
C {lab_pin.sym} 520 800 0 0 {name=l48 lab=VSS}
T {GATE DRIVE} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rbig W=0.35 L=6300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l53 lab=VG}
C {lab_pin.sym} 0 1230 0 0 {name=l54 lab=LG}
C {lab_pin.sym} -20 1200 0 0 {name=l55 lab=VSS}
T {R_big, serpentine, LG time constant over 20 us at ff with the smaller C_boot and C_lg} 30 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1200 0 0 {name=Cboot W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 250 1170 0 0 {name=l56 lab=LG}
C {lab_pin.sym} 250 1230 0 0 {name=l57 lab=INT}
T {C_boot, one unit, couples INT onto LG} 280 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1200 0 0 {name=Clg W=30 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 1170 0 0 {name=l60 lab=LG}
C {lab_pin.sym} 750 1230 0 0 {name=l61 lab=VSS}
T {0.9 of C_boot, drive ratio k near 0.48, the least that holds the full-scale decay at ss_cold} 780 1190 0 0 0.2 0.2 {}

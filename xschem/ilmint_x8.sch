v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=REF}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode 10 uA, low Vdsat} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MBN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {10 uA into the PMOS diode} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MBP L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {PMOS bias diode 10 uA} 630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MT L=1 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {tail 40 uA, Vds 0.36 V at ss_cold} 930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M1 L=2 W=96 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=INV}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {WL 192 um2 for 0.8 mV Avt, body to VDD for drain headroom} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M2 L=2 W=96 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=REF}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {WL 192 um2 for 0.8 mV Avt, body to VDD for drain headroom} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=3 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=D1}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=D1}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {WL 72 um2, moderate inversion keeps pair saturated at ff_hot} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4 L=3 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 320 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l31 lab=D1}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
T {WL 72 um2, moderate inversion keeps pair saturated at ff_hot} 330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 L=1 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 620 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=N1}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=VSS}
T {130 uA, L 1 for A0 above 70 dB} 630 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M6 L=1 W=240 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 920 330 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 880 300 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=VDD}
T {150 uA source, Vsd 0.2 V at 1.30 V out} 930 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RZ W=2 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l41 lab=N1}
C {lab_pin.sym} 1200 330 0 0 {name=l42 lab=NZ}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=VSS}
T {nulling resistor near 1/gm of M5} 1230 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CC W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l44 lab=NZ}
C {lab_pin.sym} 1500 330 0 0 {name=l45 lab=OUT}
T {about 0.2 pF, loop crossover near 16 MHz} 1530 290 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CpC value=3.0f}
C {lab_pin.sym} 0 570 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 0 630 0 0 {name=l47 lab=VSS}
T {MIM bottom plate to substrate estimate} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=RI1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l48 lab=IN}
C {lab_pin.sym} 300 630 0 0 {name=l49 lab=INV}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=VSS}
T {Rin unit 10 k} 330 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RF1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l51 lab=INV}
C {lab_pin.sym} 600 630 0 0 {name=l52 lab=NF1}
C {lab_pin.sym} 580 600 0 0 {name=l53 lab=VSS}
T {Rf unit 10 k} 630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=RF2 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l54 lab=NF1}
C {lab_pin.sym} 900 630 0 0 {name=l55 lab=NF2}
C {lab_pin.sym} 880 600 0 0 {name=l56 lab=VSS}
T {Rf unit 10 k} 930 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RF3 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l57 lab=NF2}
C {lab_pin.sym} 1200 630 0 0 {name=l58 lab=NF3}
C {lab_pin.sym} 1180 600 0 0 {name=l59 lab=VSS}
T {Rf unit 10 k} 1230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RF4 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l60 lab=NF3}
C {lab_pin.sym} 1500 630 0 0 {name=l61 lab=NF4}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=VSS}
T {Rf unit 10 k} 1530 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RF5 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l63 lab=NF4}
C {lab_pin.sym} 0 930 0 0 {name=l64 lab=NF5}
C {lab_pin.sym} -20 900 0 0 {name=l65 lab=VSS}
T {Rf unit 10 k} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=RF6 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l66 lab=NF5}
C {lab_pin.sym} 300 930 0 0 {name=l67 lab=NF6}
C {lab_pin.sym} 280 900 0 0 {name=l68 lab=VSS}
T {Rf unit 10 k} 330 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RF7 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l69 lab=NF6}
C {lab_pin.sym} 600 930 0 0 {name=l70 lab=NF7}
C {lab_pin.sym} 580 900 0 0 {name=l71 lab=VSS}
T {Rf unit 10 k} 630 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=RF8 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 870 0 0 {name=l72 lab=NF7}
C {lab_pin.sym} 900 930 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 880 900 0 0 {name=l74 lab=VSS}
T {Rf unit 10 k} 930 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CF W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l75 lab=INV}
C {lab_pin.sym} 1200 930 0 0 {name=l76 lab=OUT}
T {about 0.13 pF, bypasses distributed Rf, lag matched to x1} 1230 890 0 0 0.2 0.2 {}
C {capa.sym} 1500 900 0 0 {name=CpF value=1.9f}
C {lab_pin.sym} 1500 870 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 1500 930 0 0 {name=l78 lab=VSS}
T {MIM bottom plate to substrate estimate} 1530 890 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 0 1170 0 0 {name=l79 lab=INV}
C {lab_pin.sym} 0 1230 0 0 {name=l80 lab=VSS}
T {wire load estimate} 30 1190 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 300 1170 0 0 {name=l81 lab=TAIL}
C {lab_pin.sym} 300 1230 0 0 {name=l82 lab=VSS}
T {wire load estimate} 330 1190 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 600 1170 0 0 {name=l83 lab=D1}
C {lab_pin.sym} 600 1230 0 0 {name=l84 lab=VSS}
T {wire load estimate} 630 1190 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=Cw4 value=5f}
C {lab_pin.sym} 900 1170 0 0 {name=l85 lab=N1}
C {lab_pin.sym} 900 1230 0 0 {name=l86 lab=VSS}
T {wire load estimate} 930 1190 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=Cw5 value=5f}
C {lab_pin.sym} 1200 1170 0 0 {name=l87 lab=NZ}
C {lab_pin.sym} 1200 1230 0 0 {name=l88 lab=VSS}
T {wire load estimate} 1230 1190 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=Cw6 value=5f}
C {lab_pin.sym} 1500 1170 0 0 {name=l89 lab=PB}
C {lab_pin.sym} 1500 1230 0 0 {name=l90 lab=VSS}
T {wire load estimate} 1530 1190 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=Cw7 value=20f}
C {lab_pin.sym} 0 1470 0 0 {name=l91 lab=OUT}
C {lab_pin.sym} 0 1530 0 0 {name=l92 lab=VSS}
T {wire load estimate} 30 1490 0 0 0.2 0.2 {}
C {capa.sym} 300 1500 0 0 {name=Cw8 value=20f}
C {lab_pin.sym} 300 1470 0 0 {name=l93 lab=IN}
C {lab_pin.sym} 300 1530 0 0 {name=l94 lab=VSS}
T {wire load estimate} 330 1490 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=Cw9 value=20f}
C {lab_pin.sym} 600 1470 0 0 {name=l95 lab=IBIAS}
C {lab_pin.sym} 600 1530 0 0 {name=l96 lab=VSS}
T {wire load estimate} 630 1490 0 0 0.2 0.2 {}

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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode 10 uA, low Vdsat} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RB1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=NB1}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=VSS}
T {bias filter 50 k, keeps MB noise out of M6} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RB2 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l8 lab=NB1}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=NB2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VSS}
T {bias filter 50 k, keeps MB noise out of M6} 630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RB3 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=NB2}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=NB3}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=VSS}
T {bias filter 50 k, keeps MB noise out of M6} 930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB4 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 lab=NB3}
C {lab_pin.sym} 1200 30 0 0 {name=l15 lab=NB4}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=VSS}
T {bias filter 50 k, keeps MB noise out of M6} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RB5 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=NB4}
C {lab_pin.sym} 1500 30 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=VSS}
T {bias filter 50 k, keeps MB noise out of M6} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCB L=20 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 20 300 0 0 {name=l23 lab=VSS}
T {MOS cap about 3 pF, filter pole near 1 MHz} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MT L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l24 lab=TAIL}
C {lab_pin.sym} 320 330 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 320 300 0 0 {name=l27 lab=VSS}
T {tail 40 uA, Vds 0.22 V at ss_cold} 330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M1 L=1.25 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l28 lab=D1}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=INV}
C {lab_pin.sym} 620 300 0 0 {name=l31 lab=VSS}
T {WL 80 um2 for 1.2 mV Avt, weak inversion} 630 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M2 L=1.25 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l32 lab=N1}
C {lab_pin.sym} 920 330 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=REF}
C {lab_pin.sym} 920 300 0 0 {name=l35 lab=VSS}
T {WL 80 um2 for 1.2 mV Avt, weak inversion} 930 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M3 L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=D1}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 1220 300 0 0 {name=l39 lab=VDD}
T {WL 64 um2, Vsg keeps M5 out of triode} 1230 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M4 L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1520 330 0 0 {name=l41 lab=N1}
C {lab_pin.sym} 1480 300 0 0 {name=l42 lab=D1}
C {lab_pin.sym} 1520 300 0 0 {name=l43 lab=VDD}
T {WL 64 um2, Vsg keeps M5 out of triode} 1530 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M5 L=0.5 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=N1}
C {lab_pin.sym} 20 600 0 0 {name=l47 lab=VDD}
T {225 uA, gm near 2.5 mS, p2 above 3x crossover} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M6 L=1 W=160 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l48 lab=OUT}
C {lab_pin.sym} 320 630 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 320 600 0 0 {name=l51 lab=VSS}
T {225 uA sink, slews 1 pF plus CC} 330 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RZ W=2 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l52 lab=N1}
C {lab_pin.sym} 600 630 0 0 {name=l53 lab=NZ}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=VSS}
T {nulling resistor near 1/gm of M5} 630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CC W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l55 lab=NZ}
C {lab_pin.sym} 900 630 0 0 {name=l56 lab=OUT}
T {about 0.8 pF, loop crossover near 27 MHz} 930 590 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=CpC value=12.0f}
C {lab_pin.sym} 1200 570 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 1200 630 0 0 {name=l58 lab=VSS}
T {MIM bottom plate to substrate estimate} 1230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RI1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l59 lab=IN}
C {lab_pin.sym} 1500 630 0 0 {name=l60 lab=NI1}
C {lab_pin.sym} 1480 600 0 0 {name=l61 lab=VSS}
T {Rin unit 10 k} 1530 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RI2 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l62 lab=NI1}
C {lab_pin.sym} 0 930 0 0 {name=l63 lab=INV}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=VSS}
T {Rin unit 10 k} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=RF1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l65 lab=INV}
C {lab_pin.sym} 300 930 0 0 {name=l66 lab=NF1}
C {lab_pin.sym} 280 900 0 0 {name=l67 lab=VSS}
T {Rf unit 10 k} 330 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RF2 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l68 lab=NF1}
C {lab_pin.sym} 600 930 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 580 900 0 0 {name=l70 lab=VSS}
T {Rf unit 10 k} 630 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CF W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l71 lab=INV}
C {lab_pin.sym} 900 930 0 0 {name=l72 lab=OUT}
T {about 0.4 pF, lag matched to x8 for the ratio} 930 890 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=CpF value=5.9f}
C {lab_pin.sym} 1200 870 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 1200 930 0 0 {name=l74 lab=VSS}
T {MIM bottom plate to substrate estimate} 1230 890 0 0 0.2 0.2 {}
C {capa.sym} 1500 900 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 1500 870 0 0 {name=l75 lab=INV}
C {lab_pin.sym} 1500 930 0 0 {name=l76 lab=VSS}
T {wire load estimate} 1530 890 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 0 1170 0 0 {name=l77 lab=TAIL}
C {lab_pin.sym} 0 1230 0 0 {name=l78 lab=VSS}
T {wire load estimate} 30 1190 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 300 1170 0 0 {name=l79 lab=D1}
C {lab_pin.sym} 300 1230 0 0 {name=l80 lab=VSS}
T {wire load estimate} 330 1190 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=Cw4 value=5f}
C {lab_pin.sym} 600 1170 0 0 {name=l81 lab=N1}
C {lab_pin.sym} 600 1230 0 0 {name=l82 lab=VSS}
T {wire load estimate} 630 1190 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=Cw5 value=5f}
C {lab_pin.sym} 900 1170 0 0 {name=l83 lab=NZ}
C {lab_pin.sym} 900 1230 0 0 {name=l84 lab=VSS}
T {wire load estimate} 930 1190 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=Cw6 value=20f}
C {lab_pin.sym} 1200 1170 0 0 {name=l85 lab=NG}
C {lab_pin.sym} 1200 1230 0 0 {name=l86 lab=VSS}
T {wire load estimate} 1230 1190 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=Cw7 value=20f}
C {lab_pin.sym} 1500 1170 0 0 {name=l87 lab=OUT}
C {lab_pin.sym} 1500 1230 0 0 {name=l88 lab=VSS}
T {wire load estimate} 1530 1190 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=Cw8 value=20f}
C {lab_pin.sym} 0 1470 0 0 {name=l89 lab=IN}
C {lab_pin.sym} 0 1530 0 0 {name=l90 lab=VSS}
T {wire load estimate} 30 1490 0 0 0.2 0.2 {}
C {capa.sym} 300 1500 0 0 {name=Cw9 value=5f}
C {lab_pin.sym} 300 1470 0 0 {name=l91 lab=IBIAS}
C {lab_pin.sym} 300 1530 0 0 {name=l92 lab=VSS}
T {wire load estimate} 330 1490 0 0 0.2 0.2 {}

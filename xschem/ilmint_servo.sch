v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=INT}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VCM}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VPLUS}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
T {BIAS} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {diode, 10 uA} 30 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MNS L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l5 lab=VF}
C {lab_pin.sym} 230 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 270 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 270 200 0 0 {name=l8 lab=VSS}
T {follower sink 20 uA, Vdsat 0.1 V} 280 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNN L=1 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l9 lab=PBN}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 520 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l12 lab=VSS}
T {1 uA into the nA mirror} 530 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=MPN L=1 W=20.8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 730 200 0 0 {name=l14 lab=PBN}
C {lab_pin.sym} 770 230 0 0 {name=l15 lab=PBN}
C {lab_pin.sym} 770 200 0 0 {name=l16 lab=VDD}
T {wide diode, weak inversion} 780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPT L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l18 lab=PBN}
C {lab_pin.sym} 1020 230 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1020 200 0 0 {name=l20 lab=VDD}
T {OTA tail 3 to 6 nA over corners} 1030 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 200 0 0 {name=MPW L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1230 200 0 0 {name=l22 lab=PBN}
C {lab_pin.sym} 1270 230 0 0 {name=l23 lab=G}
C {lab_pin.sym} 1270 200 0 0 {name=l24 lab=VDD}
T {assist reference} 1280 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPR L=20 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l26 lab=PBN}
C {lab_pin.sym} 1520 230 0 0 {name=l27 lab=N}
C {lab_pin.sym} 1520 200 0 0 {name=l28 lab=VDD}
T {assist threshold, four times MPW} 1530 190 0 0 0.2 0.2 {}
T {OTA} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MA1 L=20 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=INT}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=NA}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=VDD}
T {weak inversion, I/gm 40 mV, WL 160} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 600 0 0 {name=MA2 L=20 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 230 600 0 0 {name=l34 lab=VCM}
C {lab_pin.sym} 270 630 0 0 {name=l35 lab=NC}
C {lab_pin.sym} 270 600 0 0 {name=l36 lab=VDD}
T {matched to MA1} 280 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MNA L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l37 lab=NG}
C {lab_pin.sym} 480 600 0 0 {name=l38 lab=NA}
C {lab_pin.sym} 520 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 600 0 0 {name=l40 lab=VSS}
T {mirror WL 80} 530 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=MNG L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l41 lab=NA}
C {lab_pin.sym} 730 600 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 770 630 0 0 {name=l43 lab=NG}
C {lab_pin.sym} 770 600 0 0 {name=l44 lab=VSS}
T {matches MNH} 780 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNB L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror WL 80, copies MNA} 1030 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 0 {name=l45 lab=NH}
C {lab_pin.sym} 980 600 0 0 {name=l46 lab=NA}
C {lab_pin.sym} 1020 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=MNH L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 570 0 0 {name=l49 lab=PD}
C {lab_pin.sym} 1230 600 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 1270 630 0 0 {name=l51 lab=NH}
C {lab_pin.sym} 1270 600 0 0 {name=l52 lab=VSS}
T {cascode} 1280 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNC L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror WL 80, other side} 1530 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l53 lab=NF}
C {lab_pin.sym} 1480 600 0 0 {name=l54 lab=NC}
C {lab_pin.sym} 1520 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 600 0 0 {name=MNF L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 570 0 0 {name=l57 lab=NC}
C {lab_pin.sym} 1730 600 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 1770 630 0 0 {name=l59 lab=NF}
C {lab_pin.sym} 1770 600 0 0 {name=l60 lab=VSS}
T {matches MNE} 1780 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MND L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror WL 80, copies MNC into CS} 30 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=ND}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=NC}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 800 0 0 {name=MNE L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 770 0 0 {name=l65 lab=CS}
C {lab_pin.sym} 230 800 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} 270 830 0 0 {name=l67 lab=ND}
C {lab_pin.sym} 270 800 0 0 {name=l68 lab=VSS}
T {cascode holds MND at the MNC drain voltage, else 6% gain error at ss_cold} 280 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MPA L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mirror WL 80, diode of the CS source} 530 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 520 830 0 0 {name=l71 lab=PD}
C {lab_pin.sym} 520 800 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 800 0 0 {name=MPB L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 770 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 730 800 0 0 {name=l74 lab=PD}
C {lab_pin.sym} 770 830 0 0 {name=l75 lab=CS}
C {lab_pin.sym} 770 800 0 0 {name=l76 lab=VDD}
T {INT low raises CS} 780 790 0 0 0.2 0.2 {}
T {HOLD CAPACITOR, FOLLOWER, DIVIDER} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CS W=30 L=30 MF=28 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l77 lab=CS}
C {lab_pin.sym} 0 1230 0 0 {name=l78 lab=VCM}
T {C_S 50 pF, returned to VCM} 30 1190 0 0 0.2 0.2 {}
C {capa.sym} 250 1200 0 0 {name=CpCS value=756f}
C {lab_pin.sym} 250 1170 0 0 {name=l79 lab=VCM}
C {lab_pin.sym} 250 1230 0 0 {name=l80 lab=VSS}
T {MIM bottom plate to substrate estimate} 280 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=MSF L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l82 lab=CS}
C {lab_pin.sym} 520 1230 0 0 {name=l83 lab=VF}
C {lab_pin.sym} 520 1200 0 0 {name=l84 lab=VSS}
T {follower, 20 uA} 530 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 1200 0 0 {name=RA W=2 L=121 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 1170 0 0 {name=l85 lab=VF}
C {lab_pin.sym} 750 1230 0 0 {name=l86 lab=VPLUS}
C {lab_pin.sym} 730 1200 0 0 {name=l87 lab=VSS}
T {20 kohm} 780 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=RB W=5.73 L=17.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l88 lab=VPLUS}
C {lab_pin.sym} 1000 1230 0 0 {name=l89 lab=VCM}
C {lab_pin.sym} 980 1200 0 0 {name=l90 lab=VSS}
T {1.05 kohm, k = 1/20, 1 kohm at VPLUS} 1030 1190 0 0 0.2 0.2 {}
T {START-UP ASSIST} 0 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MAB L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l91 lab=G}
C {lab_pin.sym} -20 1600 0 0 {name=l92 lab=G}
C {lab_pin.sym} 20 1630 0 0 {name=l93 lab=VCM}
C {lab_pin.sym} 20 1600 0 0 {name=l94 lab=VSS}
T {sets G one Vgs above VCM} 30 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 1600 0 0 {name=MAA L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 1570 0 0 {name=l95 lab=N}
C {lab_pin.sym} 230 1600 0 0 {name=l96 lab=G}
C {lab_pin.sym} 270 1630 0 0 {name=l97 lab=INT}
C {lab_pin.sym} 270 1600 0 0 {name=l98 lab=VSS}
T {beats MPR once INT is 50 mV below VCM} 280 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1600 0 0 {name=MAD L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 480 1600 0 0 {name=l100 lab=N}
C {lab_pin.sym} 520 1630 0 0 {name=l101 lab=N}
C {lab_pin.sym} 520 1600 0 0 {name=l102 lab=VDD}
T {off in operation} 530 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1600 0 0 {name=MAO L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1570 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 730 1600 0 0 {name=l104 lab=N}
C {lab_pin.sym} 770 1630 0 0 {name=l105 lab=CS}
C {lab_pin.sym} 770 1600 0 0 {name=l106 lab=VDD}
T {charges CS upward only} 780 1590 0 0 0.2 0.2 {}
T {wire load estimate} 0 1800 0 0 0.3 0.3 {}
C {capa.sym} 0 2000 0 0 {name=CwINT value=20f}
C {lab_pin.sym} 0 1970 0 0 {name=l107 lab=INT}
C {lab_pin.sym} 0 2030 0 0 {name=l108 lab=VSS}
C {capa.sym} 250 2000 0 0 {name=CwVCM value=20f}
C {lab_pin.sym} 250 1970 0 0 {name=l109 lab=VCM}
C {lab_pin.sym} 250 2030 0 0 {name=l110 lab=VSS}
C {capa.sym} 500 2000 0 0 {name=CwVPLUS value=20f}
C {lab_pin.sym} 500 1970 0 0 {name=l111 lab=VPLUS}
C {lab_pin.sym} 500 2030 0 0 {name=l112 lab=VSS}
C {capa.sym} 750 2000 0 0 {name=CwIBIAS value=20f}
C {lab_pin.sym} 750 1970 0 0 {name=l113 lab=IBIAS}
C {lab_pin.sym} 750 2030 0 0 {name=l114 lab=VSS}
C {capa.sym} 1000 2000 0 0 {name=CwCS value=5f}
C {lab_pin.sym} 1000 1970 0 0 {name=l115 lab=CS}
C {lab_pin.sym} 1000 2030 0 0 {name=l116 lab=VSS}
C {capa.sym} 1250 2000 0 0 {name=CwVF value=5f}
C {lab_pin.sym} 1250 1970 0 0 {name=l117 lab=VF}
C {lab_pin.sym} 1250 2030 0 0 {name=l118 lab=VSS}
C {capa.sym} 1500 2000 0 0 {name=CwTAIL value=5f}
C {lab_pin.sym} 1500 1970 0 0 {name=l119 lab=TAIL}
C {lab_pin.sym} 1500 2030 0 0 {name=l120 lab=VSS}
C {capa.sym} 1750 2000 0 0 {name=CwNA value=5f}
C {lab_pin.sym} 1750 1970 0 0 {name=l121 lab=NA}
C {lab_pin.sym} 1750 2030 0 0 {name=l122 lab=VSS}
C {capa.sym} 0 2200 0 0 {name=CwNC value=5f}
C {lab_pin.sym} 0 2170 0 0 {name=l123 lab=NC}
C {lab_pin.sym} 0 2230 0 0 {name=l124 lab=VSS}
C {capa.sym} 250 2200 0 0 {name=CwND value=5f}
C {lab_pin.sym} 250 2170 0 0 {name=l125 lab=ND}
C {lab_pin.sym} 250 2230 0 0 {name=l126 lab=VSS}
C {capa.sym} 500 2200 0 0 {name=CwNF value=5f}
C {lab_pin.sym} 500 2170 0 0 {name=l127 lab=NF}
C {lab_pin.sym} 500 2230 0 0 {name=l128 lab=VSS}
C {capa.sym} 750 2200 0 0 {name=CwNG value=5f}
C {lab_pin.sym} 750 2170 0 0 {name=l129 lab=NG}
C {lab_pin.sym} 750 2230 0 0 {name=l130 lab=VSS}
C {capa.sym} 1000 2200 0 0 {name=CwNH value=5f}
C {lab_pin.sym} 1000 2170 0 0 {name=l131 lab=NH}
C {lab_pin.sym} 1000 2230 0 0 {name=l132 lab=VSS}
C {capa.sym} 1250 2200 0 0 {name=CwPD value=5f}
C {lab_pin.sym} 1250 2170 0 0 {name=l133 lab=PD}
C {lab_pin.sym} 1250 2230 0 0 {name=l134 lab=VSS}
C {capa.sym} 1500 2200 0 0 {name=CwPBN value=5f}
C {lab_pin.sym} 1500 2170 0 0 {name=l135 lab=PBN}
C {lab_pin.sym} 1500 2230 0 0 {name=l136 lab=VSS}
C {capa.sym} 1750 2200 0 0 {name=CwG value=5f}
C {lab_pin.sym} 1750 2170 0 0 {name=l137 lab=G}
C {lab_pin.sym} 1750 2230 0 0 {name=l138 lab=VSS}
C {capa.sym} 0 2400 0 0 {name=CwN value=5f}
C {lab_pin.sym} 0 2370 0 0 {name=l139 lab=N}
C {lab_pin.sym} 0 2430 0 0 {name=l140 lab=VSS}

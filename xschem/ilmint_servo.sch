v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 0 0 1 {name=p1 lab=INT}
C {iopin.sym} 400 0 0 0 {name=p2 lab=VCM}
C {iopin.sym} 2080 130 0 0 {name=p3 lab=VPLUS}
C {iopin.sym} -740 -560 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} -740 -530 0 1 {name=p5 lab=VDD}
C {iopin.sym} -740 -500 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 -160 0 0 {name=MPT L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 160 -160 240 -160 {}
C {lab_pin.sym} 240 -160 0 1 {name=l1 lab=VDD}
N 160 -190 160 -220 {}
C {lab_pin.sym} 160 -220 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -160 0 0 {name=l3 lab=PBN}
N 160 -130 160 -80 {}
N 20 -30 20 -80 {}
N 20 -80 160 -80 {}
N 160 -80 300 -80 {}
N 300 -80 300 -30 {}
C {lab_wire.sym} 80 -80 0 0 {name=l4 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 L=20 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 0 100 0 {}
C {lab_pin.sym} 100 0 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 1 {name=MA2 L=20 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 300 0 220 0 {}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VDD}
N -240 0 -20 0 {}
N 340 0 400 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNG L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 160 100 160 {}
C {lab_pin.sym} 100 160 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l8 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNA L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 300 100 300 {}
C {lab_pin.sym} 100 300 0 1 {name=l9 lab=VSS}
N 20 30 20 80 {}
N 20 80 20 130 {}
C {lab_wire.sym} -40 80 0 0 {name=l10 lab=NA}
N 20 80 -100 80 {}
N -100 80 -100 300 {}
N 20 190 20 270 {}
C {lab_wire.sym} 20 230 0 0 {name=l11 lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} -400 160 0 1 {name=MNH L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -420 160 -500 160 {}
C {lab_pin.sym} -500 160 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -380 160 0 1 {name=l13 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 1 {name=MNB L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -420 300 -500 300 {}
C {lab_pin.sym} -500 300 0 0 {name=l14 lab=VSS}
N -380 300 -100 300 {}
N -100 300 -20 300 {}
N -420 190 -420 270 {}
C {lab_wire.sym} -420 230 0 0 {name=l15 lab=NH}
C {sky130_fd_pr/nfet_01v8.sym} 320 160 0 1 {name=MNF L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 160 220 160 {}
C {lab_pin.sym} 220 160 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 340 160 0 1 {name=l17 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 1 {name=MNC L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 300 220 300 {}
C {lab_pin.sym} 220 300 0 0 {name=l18 lab=VSS}
N 300 30 300 80 {}
N 300 80 300 130 {}
C {lab_wire.sym} 360 80 0 0 {name=l19 lab=NC}
N 300 80 420 80 {}
N 420 80 420 300 {}
N 300 190 300 270 {}
C {lab_wire.sym} 300 230 0 0 {name=l20 lab=NF}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=MNE L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 160 820 160 {}
C {lab_pin.sym} 820 160 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 700 160 0 0 {name=l22 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MND L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 300 820 300 {}
C {lab_pin.sym} 820 300 0 1 {name=l23 lab=VSS}
N 340 300 420 300 {}
N 420 300 700 300 {}
N 740 190 740 270 {}
C {lab_wire.sym} 740 230 0 0 {name=l24 lab=ND}
N -420 330 -420 360 {}
N -420 360 20 360 {}
N 20 360 300 360 {}
N 300 360 740 360 {}
N 740 360 740 330 {}
C {lab_pin.sym} -420 360 0 0 {name=l25 lab=VSS}
N 20 330 20 360 {}
N 300 330 300 360 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -330 0 1 {name=MPA L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -420 -330 -500 -330 {}
C {lab_pin.sym} -500 -330 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -330 0 0 {name=MPB L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 740 -330 820 -330 {}
C {lab_pin.sym} 820 -330 0 1 {name=l27 lab=VDD}
N -420 -360 -420 -390 {}
N -420 -390 740 -390 {}
N 740 -390 740 -360 {}
C {lab_pin.sym} -420 -390 0 0 {name=l28 lab=VDD}
N -420 130 -420 -270 {}
N -420 -270 -420 -300 {}
C {lab_wire.sym} -420 -200 0 0 {name=l29 lab=PD}
N -420 -270 -300 -270 {}
N -300 -270 -300 -330 {}
N -380 -330 -300 -330 {}
N -300 -330 700 -330 {}
N 740 -300 740 -100 {}
N 740 -100 740 130 {}
C {lab_wire.sym} 740 40 0 0 {name=l30 lab=CS}
N 740 -100 860 -100 {}
N 860 -100 1600 -100 {}
N 1600 -100 1680 -100 {}
N 860 -100 860 -40 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -10 0 0 {name=CS W=30 L=30 MF=28 model=cap_mim_m3_1 spiceprefix=X}
N 860 20 860 50 {}
C {lab_pin.sym} 860 50 0 1 {name=l31 lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=MSF L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1720 -100 1800 -100 {}
C {lab_pin.sym} 1800 -100 0 1 {name=l32 lab=VSS}
N 1720 -130 1720 -160 {}
C {lab_pin.sym} 1720 -160 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=MNS L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 120 1800 120 {}
C {lab_pin.sym} 1800 120 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1680 120 0 0 {name=l35 lab=IBIAS}
N 1720 150 1720 180 {}
C {lab_pin.sym} 1720 180 0 1 {name=l36 lab=VSS}
N 1720 -70 1720 40 {}
N 1720 40 1720 90 {}
C {lab_wire.sym} 1780 40 0 0 {name=l37 lab=VF}
N 1720 40 1900 40 {}
C {sky130_fd_pr/res_high_po.sym} 1900 70 0 0 {name=RA W=2 L=121 model=res_high_po spiceprefix=X mult=1}
N 1880 70 1820 70 {}
C {lab_pin.sym} 1820 70 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 190 0 0 {name=RB W=5.73 L=17.3 model=res_high_po spiceprefix=X mult=1}
N 1880 190 1820 190 {}
C {lab_pin.sym} 1820 190 0 0 {name=l39 lab=VSS}
N 1900 100 1900 130 {}
N 1900 130 1900 160 {}
N 1900 130 2080 130 {}
N 1900 220 1900 250 {}
C {lab_pin.sym} 1900 250 0 1 {name=l40 lab=VCM}
C {sky130_fd_pr/pfet_01v8.sym} 960 -460 0 0 {name=MPW L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 980 -460 1040 -460 {}
C {lab_pin.sym} 1040 -460 0 1 {name=l41 lab=VDD}
N 980 -490 980 -520 {}
C {lab_pin.sym} 980 -520 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 940 -460 0 0 {name=l43 lab=PBN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 1 {name=MAB L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 980 -300 900 -300 {}
C {lab_pin.sym} 900 -300 0 0 {name=l44 lab=VSS}
N 980 -270 980 -240 {}
C {lab_pin.sym} 980 -240 0 1 {name=l45 lab=VCM}
N 980 -430 980 -380 {}
N 980 -380 980 -330 {}
C {lab_wire.sym} 1030 -380 0 0 {name=l46 lab=G}
N 980 -380 1070 -380 {}
N 1070 -380 1070 -300 {}
N 1020 -300 1070 -300 {}
N 1070 -300 1140 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -300 0 0 {name=MAA L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1180 -300 1260 -300 {}
C {lab_pin.sym} 1260 -300 0 1 {name=l47 lab=VSS}
N 1180 -270 1180 -240 {}
C {lab_pin.sym} 1180 -240 0 1 {name=l48 lab=INT}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -460 0 0 {name=MPR L=20 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1180 -460 1260 -460 {}
C {lab_pin.sym} 1260 -460 0 1 {name=l49 lab=VDD}
N 1180 -490 1180 -520 {}
C {lab_pin.sym} 1180 -520 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1140 -460 0 0 {name=l51 lab=PBN}
N 1180 -430 1180 -380 {}
N 1180 -380 1180 -330 {}
N 1180 -380 1430 -380 {}
C {lab_wire.sym} 1300 -380 0 0 {name=l52 lab=N}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -460 0 1 {name=MAD L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1430 -460 1370 -460 {}
C {lab_pin.sym} 1370 -460 0 0 {name=l53 lab=VDD}
N 1430 -490 1430 -520 {}
C {lab_pin.sym} 1430 -520 0 1 {name=l54 lab=VDD}
N 1430 -430 1430 -400 {}
N 1430 -400 1430 -380 {}
N 1430 -400 1510 -400 {}
N 1510 -400 1510 -460 {}
N 1470 -460 1510 -460 {}
N 1510 -460 1560 -460 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -460 0 0 {name=MAO L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1600 -460 1680 -460 {}
C {lab_pin.sym} 1680 -460 0 1 {name=l55 lab=VDD}
N 1600 -490 1600 -520 {}
C {lab_pin.sym} 1600 -520 0 1 {name=l56 lab=VDD}
N 1600 -430 1600 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 600 0 0 {name=MN0 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N -580 600 -520 600 {}
C {lab_pin.sym} -520 600 0 1 {name=l57 lab=VSS}
N -580 630 -580 660 {}
C {lab_pin.sym} -580 660 0 1 {name=l58 lab=VSS}
N -700 540 -620 540 {}
N -620 540 -580 540 {}
N -580 540 -440 540 {}
C {lab_pin.sym} -700 540 0 0 {name=l59 lab=IBIAS}
N -620 540 -620 600 {}
N -580 540 -580 570 {}
N -440 540 -440 600 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 600 0 0 {name=MNN L=1 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -400 600 -320 600 {}
C {lab_pin.sym} -320 600 0 1 {name=l60 lab=VSS}
N -400 630 -400 660 {}
C {lab_pin.sym} -400 660 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -380 440 0 1 {name=MPN L=1 W=20.8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N -400 440 -480 440 {}
C {lab_pin.sym} -480 440 0 0 {name=l62 lab=VDD}
N -400 410 -400 380 {}
C {lab_pin.sym} -400 380 0 1 {name=l63 lab=VDD}
N -400 470 -400 520 {}
N -400 520 -400 570 {}
N -360 440 -320 440 {}
N -320 440 -320 520 {}
N -320 520 -400 520 {}
C {lab_wire.sym} -360 520 0 0 {name=l64 lab=PBN}
T {WIRE LOAD ESTIMATES} -700 780 0 0 0.3 0.3 {}
C {capa.sym} -640 920 0 0 {name=CpCS value=756f}
C {lab_pin.sym} -640 890 0 0 {name=l65 lab=VCM}
C {lab_pin.sym} -640 950 0 0 {name=l66 lab=VSS}
C {capa.sym} -500 920 0 0 {name=CwINT value=20f}
C {lab_pin.sym} -500 890 0 0 {name=l67 lab=INT}
C {lab_pin.sym} -500 950 0 0 {name=l68 lab=VSS}
C {capa.sym} -360 920 0 0 {name=CwVCM value=20f}
C {lab_pin.sym} -360 890 0 0 {name=l69 lab=VCM}
C {lab_pin.sym} -360 950 0 0 {name=l70 lab=VSS}
C {capa.sym} -220 920 0 0 {name=CwVPLUS value=20f}
C {lab_pin.sym} -220 890 0 0 {name=l71 lab=VPLUS}
C {lab_pin.sym} -220 950 0 0 {name=l72 lab=VSS}
C {capa.sym} -80 920 0 0 {name=CwIBIAS value=20f}
C {lab_pin.sym} -80 890 0 0 {name=l73 lab=IBIAS}
C {lab_pin.sym} -80 950 0 0 {name=l74 lab=VSS}
C {capa.sym} 60 920 0 0 {name=CwCS value=5f}
C {lab_pin.sym} 60 890 0 0 {name=l75 lab=CS}
C {lab_pin.sym} 60 950 0 0 {name=l76 lab=VSS}
C {capa.sym} 200 920 0 0 {name=CwVF value=5f}
C {lab_pin.sym} 200 890 0 0 {name=l77 lab=VF}
C {lab_pin.sym} 200 950 0 0 {name=l78 lab=VSS}
C {capa.sym} 340 920 0 0 {name=CwTAIL value=5f}
C {lab_pin.sym} 340 890 0 0 {name=l79 lab=TAIL}
C {lab_pin.sym} 340 950 0 0 {name=l80 lab=VSS}
C {capa.sym} 480 920 0 0 {name=CwNA value=5f}
C {lab_pin.sym} 480 890 0 0 {name=l81 lab=NA}
C {lab_pin.sym} 480 950 0 0 {name=l82 lab=VSS}
C {capa.sym} -640 1060 0 0 {name=CwNC value=5f}
C {lab_pin.sym} -640 1030 0 0 {name=l83 lab=NC}
C {lab_pin.sym} -640 1090 0 0 {name=l84 lab=VSS}
C {capa.sym} -500 1060 0 0 {name=CwND value=5f}
C {lab_pin.sym} -500 1030 0 0 {name=l85 lab=ND}
C {lab_pin.sym} -500 1090 0 0 {name=l86 lab=VSS}
C {capa.sym} -360 1060 0 0 {name=CwNF value=5f}
C {lab_pin.sym} -360 1030 0 0 {name=l87 lab=NF}
C {lab_pin.sym} -360 1090 0 0 {name=l88 lab=VSS}
C {capa.sym} -220 1060 0 0 {name=CwNG value=5f}
C {lab_pin.sym} -220 1030 0 0 {name=l89 lab=NG}
C {lab_pin.sym} -220 1090 0 0 {name=l90 lab=VSS}
C {capa.sym} -80 1060 0 0 {name=CwNH value=5f}
C {lab_pin.sym} -80 1030 0 0 {name=l91 lab=NH}
C {lab_pin.sym} -80 1090 0 0 {name=l92 lab=VSS}
C {capa.sym} 60 1060 0 0 {name=CwPD value=5f}
C {lab_pin.sym} 60 1030 0 0 {name=l93 lab=PD}
C {lab_pin.sym} 60 1090 0 0 {name=l94 lab=VSS}
C {capa.sym} 200 1060 0 0 {name=CwPBN value=5f}
C {lab_pin.sym} 200 1030 0 0 {name=l95 lab=PBN}
C {lab_pin.sym} 200 1090 0 0 {name=l96 lab=VSS}
C {capa.sym} 340 1060 0 0 {name=CwG value=5f}
C {lab_pin.sym} 340 1030 0 0 {name=l97 lab=G}
C {lab_pin.sym} 340 1090 0 0 {name=l98 lab=VSS}
C {capa.sym} 480 1060 0 0 {name=CwN value=5f}
C {lab_pin.sym} 480 1030 0 0 {name=l99 lab=N}
C {lab_pin.sym} 480 1090 0 0 {name=l100 lab=VSS}
T {CpCS is the bottom plate of C_S to substrate} -700 820 0 0 0.2 0.2 {}
T {OTA} -500 -480 0 0 0.3 0.3 {}
T {MA1, MA2: weak inversion, I/gm 40 mV, WL 160 each} -330 -60 0 0 0.2 0.2 {}
T {MPT: OTA tail 3 to 6 nA over corners} 190 -118 0 0 0.2 0.2 {}
T {MPA, MPB: mirror WL 80, MPA is the diode of the CS source, INT low raises CS} -420 -440 0 0 0.2 0.2 {}
T {MNA to MND: mirrors, WL 80 each. MNB copies MNA, MND copies MNC into CS} -250 385 0 0 0.2 0.2 {}
T {MNE to MNH: cascodes. MNE holds MND at the MNC drain voltage, else 6% gain error at ss_cold} -250 415 0 0 0.2 0.2 {}
T {MNG and MNF match MNH and MNE} -250 435 0 0 0.2 0.2 {}
T {HOLD CAPACITOR, FOLLOWER, DIVIDER} 1700 -300 0 0 0.3 0.3 {}
T {C_S 50 pF, returned to VCM} 1000 -10 0 0 0.2 0.2 {}
T {MSF: follower, 20 uA} 1540 -60 0 0 0.2 0.2 {}
T {MNS: follower sink 20 uA, Vdsat 0.1 V} 1540 210 0 0 0.2 0.2 {}
T {RA 20 kohm, RB 1.05 kohm} 1960 245 0 0 0.2 0.2 {}
T {k = 1/20, 1 kohm at VPLUS} 1960 265 0 0 0.2 0.2 {}
T {START-UP ASSIST} 900 -700 0 0 0.3 0.3 {}
T {MPW: assist reference. MPR: assist threshold, four times MPW} 900 -650 0 0 0.2 0.2 {}
T {MAB sets G one Vgs above VCM. MAA beats MPR once INT is 50 mV below VCM} 900 -630 0 0 0.2 0.2 {}
T {MAD is off in operation. MAO charges CS upward only} 900 -610 0 0 0.2 0.2 {}
T {BIAS} -700 470 0 0 0.3 0.3 {}
T {MN0: diode, 10 uA} -700 690 0 0 0.2 0.2 {}
T {MNN: 1 uA into the nA mirror} -700 710 0 0 0.2 0.2 {}
T {MPN: wide diode, weak inversion} -700 730 0 0 0.2 0.2 {}

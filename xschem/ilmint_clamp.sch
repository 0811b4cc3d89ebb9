v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=SUM}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
T {BIAS} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RB W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=NB}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=VSS}
T {about 8 uA into MNB at tt, no bias port needed} 30 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RS W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l4 lab=VL}
C {lab_pin.sym} 2000 230 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l6 lab=VSS}
T {lifts VL near 80 mV, so G rests above VSS and MC never sees more than VDD from gate to drain when SUM pulls G down} 2030 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 520 230 0 0 {name=l8 lab=VL}
C {lab_pin.sym} 480 200 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 520 200 0 0 {name=l10 lab=VSS}
T {diode for RB, long for matching} 530 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 1020 230 0 0 {name=l12 lab=VL}
C {lab_pin.sym} 980 200 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 1020 200 0 0 {name=l14 lab=VSS}
T {matched to MNB, feeds the PMOS diode} 1030 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MGS L=4 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l15 lab=G}
C {lab_pin.sym} 1520 230 0 0 {name=l16 lab=VL}
C {lab_pin.sym} 1480 200 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 1520 200 0 0 {name=l18 lab=VSS}
T {about 1 uA, holds G at VL at rest against the leakage of the doubled MPG at 85 C} 1530 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPB L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l20 lab=PB}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 20 400 0 0 {name=l22 lab=VDD}
T {PMOS diode, one unit of 2/1} 30 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPT L=1 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 520 430 0 0 {name=l24 lab=TAIL}
C {lab_pin.sym} 480 400 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 520 400 0 0 {name=l26 lab=VDD}
T {two units, tail of twice the reference} 530 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPY L=1 W=20 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 430 0 0 {name=l28 lab=E}
C {lab_pin.sym} 980 400 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 1020 400 0 0 {name=l30 lab=VDD}
T {ten units, cancels MN until MB carries half the tail} 1030 390 0 0 0.2 0.2 {}
T {DETECTOR} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MA L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 20 830 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l34 lab=TAIL}
T {one unit, gate at VSS, body on TAIL for headroom} 30 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MB L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 520 830 0 0 {name=l36 lab=D}
C {lab_pin.sym} 480 800 0 0 {name=l37 lab=SUM}
C {lab_pin.sym} 520 800 0 0 {name=l38 lab=TAIL}
T {four units of MA, trip at SUM = 0.08 V (ss_cold) to 0.16 V (ss_hot)} 530 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MD L=0.25 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l39 lab=D}
C {lab_pin.sym} 1020 830 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l41 lab=D}
C {lab_pin.sym} 1020 800 0 0 {name=l42 lab=VSS}
T {short and small, keeps D fast} 1030 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MN L=0.25 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l43 lab=E}
C {lab_pin.sym} 1520 830 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l45 lab=D}
C {lab_pin.sym} 1520 800 0 0 {name=l46 lab=VSS}
T {ten units of MD, so E falls twice as fast past the trip and the trip stays where MPY sets it} 1530 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPE L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l48 lab=E}
C {lab_pin.sym} -20 1000 0 0 {name=l49 lab=E}
C {lab_pin.sym} 20 1000 0 0 {name=l50 lab=VDD}
T {minimum length for speed} 30 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MPG L=0.15 W=16 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 520 1030 0 0 {name=l52 lab=G}
C {lab_pin.sym} 480 1000 0 0 {name=l53 lab=E}
C {lab_pin.sym} 520 1000 0 0 {name=l54 lab=VDD}
T {eight units of MPE, about 320 uA into G past the trip for a faster catch} 530 990 0 0 0.2 0.2 {}
T {CATCHER} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MGD L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l55 lab=G}
C {lab_pin.sym} 20 1430 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l57 lab=G}
C {lab_pin.sym} 20 1400 0 0 {name=l58 lab=VSS}
T {sets G, a 17th of MC, grown with MPG so G for a given E stays as before} 30 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=MC L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 520 1430 0 0 {name=l60 lab=SUM}
C {lab_pin.sym} 480 1400 0 0 {name=l61 lab=G}
C {lab_pin.sym} 520 1400 0 0 {name=l62 lab=VSS}
T {ten fingers of 10/0.15, about 7 mA into SUM held at 0 V at tt} 530 1390 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -160 0 0 0.3 0.3 {}
T {DETECTOR} 500 -160 0 0 0.3 0.3 {}
T {CATCHER} 1400 160 0 0 0.3 0.3 {}
T {RB about 8 uA into MNB at tt, no bias port needed
MNB diode for RB and MNP matched to it, 2/2,
long for matching. MNP feeds MPB, the PMOS
diode of one 2/1 unit
RS lifts VL near 80 mV, so G rests above VSS and
MC never sees more than VDD from gate to drain
when SUM pulls G down} 0 520 0 0 0.2 0.2 {}
T {MPT two units, tail of twice the reference
MB four units of MA, trip at SUM = 0.08 V (ss_cold)
to 0.16 V (ss_hot)
MA one unit, gate at VSS, bodies on TAIL for headroom} 480 -120 0 0 0.2 0.2 {}
T {MD short and small, keeps D fast
MN ten units of MD, so E falls twice as fast past
the trip and the trip stays where MPY sets it} 780 380 0 0 0.2 0.2 {}
T {MPY ten units, cancels MN
until MB carries half the tail} 920 -120 0 0 0.2 0.2 {}
T {MPE minimum length for speed
MPG eight units of MPE, about 320 uA
into G past the trip for a faster catch} 1160 -120 0 0 0.2 0.2 {}
T {MGD sets G, a 17th of MC, scaled with MPG so G for a given E holds
MC ten fingers of 10/0.15, about 7 mA into SUM held at 0 V at tt
MGS about 1 uA, holds G at VL at rest against the leakage
of the doubled MPG at 85 C} 1160 600 0 0 0.2 0.2 {}
N 100 150 100 230 {lab=NB}
N 100 230 100 270 {lab=NB}
N 140 230 140 300 {lab=NB}
N 100 230 140 230 {lab=NB}
N 140 300 220 300 {lab=NB}
N 0 300 100 300 {lab=VSS}
N 100 330 100 360 {lab=VL}
N 100 360 100 390 {lab=VL}
N 100 360 260 360 {lab=VL}
N 260 330 260 360 {lab=VL}
N 260 300 360 300 {lab=VSS}
N 260 180 260 270 {lab=PB}
N 260 130 260 180 {lab=PB}
N 300 100 300 180 {lab=PB}
N 260 180 300 180 {lab=PB}
N 260 70 260 100 {lab=VDD}
N 260 50 260 70 {lab=VDD}
N 660 -30 660 0 {lab=VDD}
N 660 -50 660 -30 {lab=VDD}
N 660 30 660 80 {lab=TAIL}
N 580 80 580 120 {lab=TAIL}
N 580 80 660 80 {lab=TAIL}
N 660 80 780 80 {lab=TAIL}
N 780 80 780 120 {lab=TAIL}
N 580 120 580 150 {lab=TAIL}
N 780 120 780 150 {lab=TAIL}
N 780 180 780 200 {lab=VSS}
N 580 180 580 240 {lab=D}
N 580 240 880 240 {lab=D}
N 880 240 880 270 {lab=D}
N 880 240 920 240 {lab=D}
N 920 240 920 300 {lab=D}
N 920 300 960 300 {lab=D}
N 880 300 880 330 {lab=VSS}
N 880 330 880 350 {lab=VSS}
N 1000 300 1000 330 {lab=VSS}
N 1000 330 1000 350 {lab=VSS}
N 1000 -30 1000 0 {lab=VDD}
N 1000 -50 1000 -30 {lab=VDD}
N 1000 30 1000 120 {lab=E}
N 1000 120 1000 270 {lab=E}
N 1000 120 1220 120 {lab=E}
N 1220 60 1220 120 {lab=E}
N 1220 30 1220 60 {lab=E}
N 1260 0 1260 60 {lab=E}
N 1220 60 1260 60 {lab=E}
N 1260 0 1300 0 {lab=E}
N 1220 -30 1220 0 {lab=VDD}
N 1220 -50 1220 -30 {lab=VDD}
N 1340 -30 1340 0 {lab=VDD}
N 1340 -50 1340 -30 {lab=VDD}
N 1340 30 1340 240 {lab=G}
N 1340 240 1340 270 {lab=G}
N 1380 240 1380 300 {lab=G}
N 1340 240 1380 240 {lab=G}
N 1380 300 1420 300 {lab=G}
N 1420 300 1460 300 {lab=G}
N 1420 300 1420 420 {lab=G}
N 1340 300 1340 330 {lab=VSS}
N 1340 330 1340 350 {lab=VSS}
N 1320 450 1420 450 {lab=VSS}
N 1420 480 1420 500 {lab=VL}
N 1500 250 1500 270 {lab=VDD}
N 1500 300 1600 300 {lab=VSS}
N 1500 330 1500 560 {lab=SUM}
N 480 560 1500 560 {lab=SUM}
N 480 150 480 560 {lab=SUM}
N 480 150 540 150 {lab=SUM}
N 440 560 480 560 {lab=SUM}
C {iopin.sym} 440 560 0 1 {name=p1 lab=SUM}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} 0 -230 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 120 0 0 {name=RB W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 420 0 0 {name=RS W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 1 {name=MNB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=MNP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 450 0 1 {name=MGS L=4 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 100 0 1 {name=MPB L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPT L=1 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MPY L=1 W=20 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 1 {name=MA L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 150 0 0 {name=MB L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 1 {name=MD L=0.25 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=MN L=0.25 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 1 {name=MPE L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=MPG L=0.15 W=16 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 1 {name=MGD L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=MC L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 100 230 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 0 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 100 360 0 0 {name=l5 lab=VL}
C {lab_pin.sym} 100 450 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 420 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 260 180 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 260 50 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 660 -50 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 660 80 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 820 150 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 880 240 0 0 {name=l16 lab=D}
C {lab_pin.sym} 880 350 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 350 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 0 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1000 -50 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1000 120 0 0 {name=l21 lab=E}
C {lab_pin.sym} 1220 -50 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 -50 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1340 240 0 0 {name=l24 lab=G}
C {lab_pin.sym} 1340 350 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 450 0 1 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 450 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 500 0 0 {name=l28 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1500 250 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 300 0 1 {name=l30 sig_type=std_logic lab=VSS}

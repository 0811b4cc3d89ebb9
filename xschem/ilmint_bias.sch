v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS DISTRIBUTION} -420 -480 0 0 0.4 0.4 {}
C {iopin.sym} -420 -60 0 1 {name=p1 lab=IREF}
C {iopin.sym} 300 -40 0 0 {name=p2 lab=IB_INT}
C {iopin.sym} 500 -40 0 0 {name=p3 lab=IB_X1}
C {iopin.sym} 700 -40 0 0 {name=p4 lab=IB_X8}
C {iopin.sym} 900 -40 0 0 {name=p5 lab=IB_SERVO}
C {iopin.sym} 1100 -40 0 0 {name=p6 lab=IB_REP}
C {iopin.sym} -420 -400 0 1 {name=p7 lab=VDD}
C {iopin.sym} -420 -370 0 1 {name=p8 lab=VSS}
T {IREF SINK AND TURN} -420 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MN0 L=8 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N -180 0 -120 0 {}
C {lab_pin.sym} -120 0 0 1 {name=l1 lab=VSS}
N -180 30 -180 60 {}
C {lab_pin.sym} -180 60 0 1 {name=l2 lab=VSS}
N -420 -60 -220 -60 {}
N -220 -60 -180 -60 {}
N -180 -60 -40 -60 {}
N -220 -60 -220 0 {}
N -180 -60 -180 -30 {}
N -40 -60 -40 0 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=MN1 L=8 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 0 0 60 0 {}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=VSS}
N 0 30 0 60 {}
C {lab_pin.sym} 0 60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -200 0 1 {name=MP0 L=8 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 0 -200 -80 -200 {}
C {lab_pin.sym} -80 -200 0 0 {name=l5 lab=VDD}
N 0 -230 0 -260 {}
C {lab_pin.sym} 0 -260 0 1 {name=l6 lab=VDD}
N 0 -170 0 -110 {}
N 0 -110 0 -30 {}
N 0 -110 100 -110 {}
N 100 -110 100 -200 {}
N 40 -200 100 -200 {}
N 100 -200 100 -300 {}
C {lab_wire.sym} 180 -300 0 0 {name=l7 lab=PGATE}
T {ONE COPY FOR EACH BLOCK} 280 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -200 0 0 {name=MP1 L=8 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 300 -200 360 -200 {}
C {lab_pin.sym} 360 -200 0 1 {name=l8 lab=VDD}
N 300 -230 300 -260 {}
C {lab_pin.sym} 300 -260 0 1 {name=l9 lab=VDD}
N 100 -300 260 -300 {}
N 260 -300 260 -200 {}
N 300 -170 300 -40 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -200 0 0 {name=MP2 L=8 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 500 -200 560 -200 {}
C {lab_pin.sym} 560 -200 0 1 {name=l10 lab=VDD}
N 500 -230 500 -260 {}
C {lab_pin.sym} 500 -260 0 1 {name=l11 lab=VDD}
N 260 -300 460 -300 {}
N 460 -300 460 -200 {}
N 500 -170 500 -40 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -200 0 0 {name=MP3 L=8 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 700 -200 760 -200 {}
C {lab_pin.sym} 760 -200 0 1 {name=l12 lab=VDD}
N 700 -230 700 -260 {}
C {lab_pin.sym} 700 -260 0 1 {name=l13 lab=VDD}
N 460 -300 660 -300 {}
N 660 -300 660 -200 {}
N 700 -170 700 -40 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -200 0 0 {name=MP4 L=8 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 900 -200 960 -200 {}
C {lab_pin.sym} 960 -200 0 1 {name=l14 lab=VDD}
N 900 -230 900 -260 {}
C {lab_pin.sym} 900 -260 0 1 {name=l15 lab=VDD}
N 660 -300 860 -300 {}
N 860 -300 860 -200 {}
N 900 -170 900 -40 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=MP5 L=8 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1100 -200 1160 -200 {}
C {lab_pin.sym} 1160 -200 0 1 {name=l16 lab=VDD}
N 1100 -230 1100 -260 {}
C {lab_pin.sym} 1100 -260 0 1 {name=l17 lab=VDD}
N 860 -300 1060 -300 {}
N 1060 -300 1060 -200 {}
N 1100 -170 1100 -40 {}
T {WIRE LOAD ESTIMATES} -420 200 0 0 0.3 0.3 {}
C {capa.sym} -360 320 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} -360 290 0 0 {name=l18 lab=PGATE}
C {lab_pin.sym} -360 350 0 0 {name=l19 lab=VSS}
C {capa.sym} -200 320 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} -200 290 0 0 {name=l20 lab=IREF}
C {lab_pin.sym} -200 350 0 0 {name=l21 lab=VSS}
T {Cw1 is the gate line along the channel} -420 240 0 0 0.2 0.2 {}
T {MN0: IREF diode, L 8 so the copies hold
within 2% from 1.62 to 1.98 V} -420 100 0 0 0.2 0.2 {}
T {MN1: copy of MN0, 10 uA into the PMOS diode} -420 120 0 0 0.2 0.2 {}
T {MP0: PMOS diode, lvt so Vsg} -300 -140 0 0 0.2 0.2 {}
T {stays near 0.75 V at ss_cold} -300 -120 0 0 0.2 0.2 {}
T {MP1 to MP5: copies of MP0, 10 uA for each block, L 8 for
little channel-length modulation across VDD} 280 20 0 0 0.2 0.2 {}
T {The replica copy sets I_TAU and makes tau follow IREF} 280 40 0 0 0.2 0.2 {}

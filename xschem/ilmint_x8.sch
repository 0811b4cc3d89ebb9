v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -740 0 0 1 {name=p1 lab=IN}
C {iopin.sym} 460 0 0 0 {name=p2 lab=REF}
C {iopin.sym} 1160 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -740 -560 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} -740 -530 0 1 {name=p5 lab=VDD}
C {iopin.sym} -740 -500 0 1 {name=p6 lab=VSS}
N -740 0 -430 0 {}
C {sky130_fd_pr/res_high_po.sym} -400 0 3 1 {name=RI1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N -400 -20 -400 -60 {}
C {lab_pin.sym} -400 -60 0 1 {name=l1 lab=VSS}
N -370 0 -160 0 {}
N -160 0 -20 0 {}
C {lab_wire.sym} -260 0 0 0 {name=l2 lab=INV}
N -160 0 -160 -400 {}
N -160 -400 -160 -560 {}
N -160 -400 -90 -400 {}
C {sky130_fd_pr/res_high_po.sym} -60 -400 3 1 {name=RF1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N -60 -420 -60 -460 {}
C {lab_pin.sym} -60 -460 0 1 {name=l3 lab=VSS}
N -30 -400 50 -400 {}
C {lab_wire.sym} 10 -400 0 0 {name=l4 lab=NF1}
C {sky130_fd_pr/res_high_po.sym} 80 -400 3 1 {name=RF2 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 80 -420 80 -460 {}
C {lab_pin.sym} 80 -460 0 1 {name=l5 lab=VSS}
N 110 -400 190 -400 {}
C {lab_wire.sym} 150 -400 0 0 {name=l6 lab=NF2}
C {sky130_fd_pr/res_high_po.sym} 220 -400 3 1 {name=RF3 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 220 -420 220 -460 {}
C {lab_pin.sym} 220 -460 0 1 {name=l7 lab=VSS}
N 250 -400 330 -400 {}
C {lab_wire.sym} 290 -400 0 0 {name=l8 lab=NF3}
C {sky130_fd_pr/res_high_po.sym} 360 -400 3 1 {name=RF4 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 360 -420 360 -460 {}
C {lab_pin.sym} 360 -460 0 1 {name=l9 lab=VSS}
N 390 -400 470 -400 {}
C {lab_wire.sym} 430 -400 0 0 {name=l10 lab=NF4}
C {sky130_fd_pr/res_high_po.sym} 500 -400 3 1 {name=RF5 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 500 -420 500 -460 {}
C {lab_pin.sym} 500 -460 0 1 {name=l11 lab=VSS}
N 530 -400 610 -400 {}
C {lab_wire.sym} 570 -400 0 0 {name=l12 lab=NF5}
C {sky130_fd_pr/res_high_po.sym} 640 -400 3 1 {name=RF6 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 640 -420 640 -460 {}
C {lab_pin.sym} 640 -460 0 1 {name=l13 lab=VSS}
N 670 -400 750 -400 {}
C {lab_wire.sym} 710 -400 0 0 {name=l14 lab=NF6}
C {sky130_fd_pr/res_high_po.sym} 780 -400 3 1 {name=RF7 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 780 -420 780 -460 {}
C {lab_pin.sym} 780 -460 0 1 {name=l15 lab=VSS}
N 810 -400 890 -400 {}
C {lab_wire.sym} 850 -400 0 0 {name=l16 lab=NF7}
C {sky130_fd_pr/res_high_po.sym} 920 -400 3 1 {name=RF8 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 920 -420 920 -460 {}
C {lab_pin.sym} 920 -460 0 1 {name=l17 lab=VSS}
N 950 -400 1080 -400 {}
N -160 -560 400 -560 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -530 0 0 {name=CF W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 400 -500 400 -480 {}
N 400 -480 1080 -480 {}
N 1080 -480 1080 -400 {}
N 1080 -400 1080 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -160 0 0 {name=MT L=1 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
N 160 -160 240 -160 {}
C {lab_pin.sym} 240 -160 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 120 -160 0 0 {name=l19 lab=PB}
N 160 -190 160 -220 {}
C {lab_pin.sym} 160 -220 0 1 {name=l20 lab=VDD}
N 160 -130 160 -80 {}
N 20 -30 20 -80 {}
N 20 -80 160 -80 {}
N 160 -80 300 -80 {}
N 300 -80 300 -30 {}
C {lab_wire.sym} 80 -80 0 0 {name=l21 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=2 W=96 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 0 100 0 {}
C {lab_pin.sym} 100 0 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 1 {name=M2 L=2 W=96 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 300 0 220 0 {}
C {lab_pin.sym} 220 0 0 0 {name=l23 lab=VDD}
N 340 0 460 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 160 0 1 {name=M3 L=3 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 160 -60 160 {}
C {lab_pin.sym} -60 160 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=M4 L=3 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 160 380 160 {}
C {lab_pin.sym} 380 160 0 1 {name=l25 lab=VSS}
N 20 190 20 220 {}
N 20 220 300 220 {}
N 300 220 300 190 {}
C {lab_pin.sym} 20 220 0 0 {name=l26 lab=VSS}
N 20 30 20 100 {}
N 20 100 20 130 {}
N 20 100 120 100 {}
N 120 100 120 160 {}
C {lab_wire.sym} 70 100 0 0 {name=l27 lab=D1}
N 60 160 120 160 {}
N 120 160 260 160 {}
N 300 30 300 80 {}
N 300 80 300 130 {}
N 300 80 480 80 {}
N 480 80 480 260 {}
N 480 260 860 260 {}
C {lab_wire.sym} 390 80 0 0 {name=l28 lab=N1}
N 480 80 530 80 {}
C {sky130_fd_pr/res_high_po.sym} 560 80 3 1 {name=RZ W=2 L=5 model=res_high_po spiceprefix=X mult=1}
N 560 60 560 30 {}
C {lab_pin.sym} 560 30 0 1 {name=l29 lab=VSS}
N 590 80 740 80 {}
C {lab_wire.sym} 660 80 0 0 {name=l30 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 110 0 0 {name=CC W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 740 140 740 160 {}
N 740 160 900 160 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=M6 L=1 W=240 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
N 900 0 980 0 {}
C {lab_pin.sym} 980 0 0 1 {name=l31 lab=VDD}
N 900 -30 900 -60 {}
C {lab_pin.sym} 900 -60 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l33 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=M5 L=1 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 260 980 260 {}
C {lab_pin.sym} 980 260 0 1 {name=l34 lab=VSS}
N 900 290 900 320 {}
C {lab_pin.sym} 900 320 0 1 {name=l35 lab=VSS}
N 900 30 900 80 {}
N 900 80 900 160 {}
N 900 160 900 230 {}
N 900 80 1080 80 {}
N 1080 80 1160 80 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 500 0 0 {name=MB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -580 500 -520 500 {}
C {lab_pin.sym} -520 500 0 1 {name=l36 lab=VSS}
N -580 530 -580 560 {}
C {lab_pin.sym} -580 560 0 1 {name=l37 lab=VSS}
N -700 440 -620 440 {}
N -620 440 -580 440 {}
N -580 440 -440 440 {}
C {lab_pin.sym} -700 440 0 0 {name=l38 lab=IBIAS}
N -620 440 -620 500 {}
N -580 440 -580 470 {}
N -440 440 -440 500 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 500 0 0 {name=MBN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -400 500 -320 500 {}
C {lab_pin.sym} -320 500 0 1 {name=l39 lab=VSS}
N -400 530 -400 560 {}
C {lab_pin.sym} -400 560 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -380 340 0 1 {name=MBP L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N -400 340 -480 340 {}
C {lab_pin.sym} -480 340 0 0 {name=l41 lab=VDD}
N -400 310 -400 280 {}
C {lab_pin.sym} -400 280 0 1 {name=l42 lab=VDD}
N -400 370 -400 420 {}
N -400 420 -400 470 {}
N -360 340 -320 340 {}
N -320 340 -320 420 {}
N -320 420 -400 420 {}
C {lab_wire.sym} -360 420 0 0 {name=l43 lab=PB}
T {WIRE LOAD ESTIMATES} -700 700 0 0 0.3 0.3 {}
C {capa.sym} -640 840 0 0 {name=CpC value=3.0f}
C {lab_pin.sym} -640 810 0 0 {name=l44 lab=OUT}
C {lab_pin.sym} -640 870 0 0 {name=l45 lab=VSS}
C {capa.sym} -510 840 0 0 {name=CpF value=1.9f}
C {lab_pin.sym} -510 810 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} -510 870 0 0 {name=l47 lab=VSS}
C {capa.sym} -380 840 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} -380 810 0 0 {name=l48 lab=INV}
C {lab_pin.sym} -380 870 0 0 {name=l49 lab=VSS}
C {capa.sym} -250 840 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} -250 810 0 0 {name=l50 lab=TAIL}
C {lab_pin.sym} -250 870 0 0 {name=l51 lab=VSS}
C {capa.sym} -120 840 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} -120 810 0 0 {name=l52 lab=D1}
C {lab_pin.sym} -120 870 0 0 {name=l53 lab=VSS}
C {capa.sym} 10 840 0 0 {name=Cw4 value=5f}
C {lab_pin.sym} 10 810 0 0 {name=l54 lab=N1}
C {lab_pin.sym} 10 870 0 0 {name=l55 lab=VSS}
C {capa.sym} 140 840 0 0 {name=Cw5 value=5f}
C {lab_pin.sym} 140 810 0 0 {name=l56 lab=NZ}
C {lab_pin.sym} 140 870 0 0 {name=l57 lab=VSS}
C {capa.sym} 270 840 0 0 {name=Cw6 value=5f}
C {lab_pin.sym} 270 810 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 270 870 0 0 {name=l59 lab=VSS}
C {capa.sym} 400 840 0 0 {name=Cw7 value=20f}
C {lab_pin.sym} 400 810 0 0 {name=l60 lab=OUT}
C {lab_pin.sym} 400 870 0 0 {name=l61 lab=VSS}
C {capa.sym} 530 840 0 0 {name=Cw8 value=20f}
C {lab_pin.sym} 530 810 0 0 {name=l62 lab=IN}
C {lab_pin.sym} 530 870 0 0 {name=l63 lab=VSS}
C {capa.sym} 660 840 0 0 {name=Cw9 value=20f}
C {lab_pin.sym} 660 810 0 0 {name=l64 lab=IBIAS}
C {lab_pin.sym} 660 870 0 0 {name=l65 lab=VSS}
T {CpC and CpF are the MIM bottom plates to substrate} -700 740 0 0 0.2 0.2 {}
T {RI1: Rin, one 10 k unit} -560 -100 0 0 0.2 0.2 {}
T {RF1 to RF8: Rf, 8 x 10 k units} -130 -620 0 0 0.2 0.2 {}
T {CF about 0.13 pF, bypasses the distributed Rf, lag matched to x1} 520 -545 0 0 0.2 0.2 {}
T {M1, M2: input pair, WL 192 um2 each} -330 50 0 0 0.2 0.2 {}
T {for 0.8 mV Avt, body to VDD for drain headroom} -330 70 0 0 0.2 0.2 {}
T {MT: tail 40 uA, Vds 0.36 V at ss_cold} 190 -118 0 0 0.2 0.2 {}
T {M3, M4: mirror, WL 72 um2 each, moderate inversion} -140 250 0 0 0.2 0.2 {}
T {keeps the pair saturated at ff_hot} -140 270 0 0 0.2 0.2 {}
T {M6: 150 uA source, Vsd 0.2 V at 1.30 V out} 700 -110 0 0 0.2 0.2 {}
T {M5: 130 uA, L 1 for A0 above 70 dB} 800 360 0 0 0.2 0.2 {}
T {RZ near 1/gm of M5} 480 300 0 0 0.2 0.2 {}
T {CC about 0.2 pF, loop crossover near 16 MHz} 480 320 0 0 0.2 0.2 {}
T {MB: bias diode 10 uA, low Vdsat} -700 600 0 0 0.2 0.2 {}
T {MBN: 10 uA into the PMOS diode} -700 620 0 0 0.2 0.2 {}
T {MBP: PMOS bias diode 10 uA} -700 640 0 0 0.2 0.2 {}

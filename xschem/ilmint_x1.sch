v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -740 0 0 1 {name=p1 lab=IN}
C {iopin.sym} 460 0 0 0 {name=p2 lab=REF}
C {iopin.sym} 1160 -80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -740 -560 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} -740 -530 0 1 {name=p5 lab=VDD}
C {iopin.sym} -740 -500 0 1 {name=p6 lab=VSS}
N -740 0 -590 0 {}
C {sky130_fd_pr/res_high_po.sym} -560 0 3 1 {name=RI1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N -560 -20 -560 -60 {}
C {lab_pin.sym} -560 -60 0 1 {name=l1 lab=VSS}
N -530 0 -430 0 {}
C {lab_wire.sym} -480 0 0 0 {name=l2 lab=NI1}
C {sky130_fd_pr/res_high_po.sym} -400 0 3 1 {name=RI2 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N -400 -20 -400 -60 {}
C {lab_pin.sym} -400 -60 0 1 {name=l3 lab=VSS}
N -370 0 -160 0 {}
N -160 0 -20 0 {}
C {lab_wire.sym} -260 0 0 0 {name=l4 lab=INV}
N -160 0 -160 -400 {}
N -160 -400 -160 -560 {}
N -160 -400 170 -400 {}
C {sky130_fd_pr/res_high_po.sym} 200 -400 3 1 {name=RF1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 200 -420 200 -460 {}
C {lab_pin.sym} 200 -460 0 1 {name=l5 lab=VSS}
N 230 -400 470 -400 {}
C {lab_wire.sym} 350 -400 0 0 {name=l6 lab=NF1}
C {sky130_fd_pr/res_high_po.sym} 500 -400 3 1 {name=RF2 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 500 -420 500 -460 {}
C {lab_pin.sym} 500 -460 0 1 {name=l7 lab=VSS}
N 530 -400 1080 -400 {}
N -160 -560 400 -560 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -530 0 0 {name=CF W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 400 -500 400 -480 {}
N 400 -480 1080 -480 {}
N 1080 -480 1080 -400 {}
N 1080 -400 1080 -80 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1.25 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 0 100 0 {}
C {lab_pin.sym} 100 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 1 {name=M2 L=1.25 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 300 0 220 0 {}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=VSS}
N 340 0 460 0 {}
N 20 30 20 80 {}
N 20 80 160 80 {}
N 160 80 300 80 {}
N 300 80 300 30 {}
C {lab_wire.sym} 80 80 0 0 {name=l10 lab=TAIL}
N 160 80 160 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 160 0 0 {name=MT L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
N 160 160 240 160 {}
C {lab_pin.sym} 240 160 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 160 0 0 {name=l12 lab=NG}
N 160 190 160 220 {}
C {lab_pin.sym} 160 220 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -160 0 1 {name=M3 L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 -160 -60 -160 {}
C {lab_pin.sym} -60 -160 0 0 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -160 0 0 {name=M4 L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 300 -160 380 -160 {}
C {lab_pin.sym} 380 -160 0 1 {name=l15 lab=VDD}
N 20 -190 20 -220 {}
N 20 -220 300 -220 {}
N 300 -220 300 -190 {}
C {lab_pin.sym} 20 -220 0 0 {name=l16 lab=VDD}
N 20 -130 20 -100 {}
N 20 -100 20 -30 {}
N 20 -100 120 -100 {}
N 120 -100 120 -160 {}
C {lab_wire.sym} 70 -100 0 0 {name=l17 lab=D1}
N 60 -160 120 -160 {}
N 120 -160 260 -160 {}
N 300 -130 300 -80 {}
N 300 -80 300 -30 {}
N 300 -80 480 -80 {}
N 480 -80 480 -160 {}
N 480 -160 860 -160 {}
C {lab_wire.sym} 390 -80 0 0 {name=l18 lab=N1}
N 480 -80 530 -80 {}
C {sky130_fd_pr/res_high_po.sym} 560 -80 3 1 {name=RZ W=2 L=2 model=res_high_po spiceprefix=X mult=1}
N 560 -100 560 -130 {}
C {lab_pin.sym} 560 -130 0 1 {name=l19 lab=VSS}
N 590 -80 740 -80 {}
C {lab_wire.sym} 660 -80 0 0 {name=l20 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -50 0 0 {name=CC W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 740 -20 740 0 {}
N 740 0 900 0 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -160 0 0 {name=M5 L=0.5 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 900 -160 980 -160 {}
C {lab_pin.sym} 980 -160 0 1 {name=l21 lab=VDD}
N 900 -190 900 -220 {}
C {lab_pin.sym} 900 -220 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 60 0 0 {name=M6 L=1 W=160 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 60 980 60 {}
C {lab_pin.sym} 980 60 0 1 {name=l23 lab=VSS}
N 900 90 900 120 {}
C {lab_pin.sym} 900 120 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 860 60 0 0 {name=l25 lab=NG}
N 900 -130 900 -80 {}
N 900 -80 900 0 {}
N 900 0 900 30 {}
N 900 -80 1080 -80 {}
N 1080 -80 1160 -80 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 400 0 0 {name=MB L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N -580 400 -500 400 {}
C {lab_pin.sym} -500 400 0 1 {name=l26 lab=VSS}
N -580 430 -580 460 {}
C {lab_pin.sym} -580 460 0 1 {name=l27 lab=VSS}
N -700 340 -620 340 {}
N -620 340 -580 340 {}
N -580 340 -400 340 {}
C {lab_pin.sym} -700 340 0 0 {name=l28 lab=IBIAS}
N -620 340 -620 400 {}
N -580 340 -580 370 {}
C {sky130_fd_pr/res_high_po.sym} -370 340 3 1 {name=RB1 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N -370 320 -370 280 {}
C {lab_pin.sym} -370 280 0 1 {name=l29 lab=VSS}
N -340 340 -260 340 {}
C {lab_wire.sym} -300 340 0 0 {name=l30 lab=NB1}
C {sky130_fd_pr/res_high_po.sym} -230 340 3 1 {name=RB2 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N -230 320 -230 280 {}
C {lab_pin.sym} -230 280 0 1 {name=l31 lab=VSS}
N -200 340 -120 340 {}
C {lab_wire.sym} -160 340 0 0 {name=l32 lab=NB2}
C {sky130_fd_pr/res_high_po.sym} -90 340 3 1 {name=RB3 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N -90 320 -90 280 {}
C {lab_pin.sym} -90 280 0 1 {name=l33 lab=VSS}
N -60 340 20 340 {}
C {lab_wire.sym} -20 340 0 0 {name=l34 lab=NB3}
C {sky130_fd_pr/res_high_po.sym} 50 340 3 1 {name=RB4 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 50 320 50 280 {}
C {lab_pin.sym} 50 280 0 1 {name=l35 lab=VSS}
N 80 340 160 340 {}
C {lab_wire.sym} 120 340 0 0 {name=l36 lab=NB4}
C {sky130_fd_pr/res_high_po.sym} 190 340 3 1 {name=RB5 W=2 L=60.4 model=res_high_po spiceprefix=X mult=1}
N 190 320 190 280 {}
C {lab_pin.sym} 190 280 0 1 {name=l37 lab=VSS}
N 220 340 320 340 {}
N 320 340 320 400 {}
N 320 400 340 400 {}
C {lab_wire.sym} 270 340 0 0 {name=l38 lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=MCB L=20 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 400 460 400 {}
C {lab_pin.sym} 460 400 0 1 {name=l39 lab=VSS}
N 380 430 380 460 {}
C {lab_pin.sym} 380 460 0 1 {name=l40 lab=VSS}
N 380 370 380 340 {}
C {lab_pin.sym} 380 340 0 1 {name=l41 lab=VSS}
T {WIRE LOAD ESTIMATES} -700 560 0 0 0.3 0.3 {}
C {capa.sym} -640 700 0 0 {name=CpC value=12.0f}
C {lab_pin.sym} -640 670 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} -640 730 0 0 {name=l43 lab=VSS}
C {capa.sym} -510 700 0 0 {name=CpF value=5.9f}
C {lab_pin.sym} -510 670 0 0 {name=l44 lab=OUT}
C {lab_pin.sym} -510 730 0 0 {name=l45 lab=VSS}
C {capa.sym} -380 700 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} -380 670 0 0 {name=l46 lab=INV}
C {lab_pin.sym} -380 730 0 0 {name=l47 lab=VSS}
C {capa.sym} -250 700 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} -250 670 0 0 {name=l48 lab=TAIL}
C {lab_pin.sym} -250 730 0 0 {name=l49 lab=VSS}
C {capa.sym} -120 700 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} -120 670 0 0 {name=l50 lab=D1}
C {lab_pin.sym} -120 730 0 0 {name=l51 lab=VSS}
C {capa.sym} 10 700 0 0 {name=Cw4 value=5f}
C {lab_pin.sym} 10 670 0 0 {name=l52 lab=N1}
C {lab_pin.sym} 10 730 0 0 {name=l53 lab=VSS}
C {capa.sym} 140 700 0 0 {name=Cw5 value=5f}
C {lab_pin.sym} 140 670 0 0 {name=l54 lab=NZ}
C {lab_pin.sym} 140 730 0 0 {name=l55 lab=VSS}
C {capa.sym} 270 700 0 0 {name=Cw6 value=20f}
C {lab_pin.sym} 270 670 0 0 {name=l56 lab=NG}
C {lab_pin.sym} 270 730 0 0 {name=l57 lab=VSS}
C {capa.sym} 400 700 0 0 {name=Cw7 value=20f}
C {lab_pin.sym} 400 670 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 400 730 0 0 {name=l59 lab=VSS}
C {capa.sym} 530 700 0 0 {name=Cw8 value=20f}
C {lab_pin.sym} 530 670 0 0 {name=l60 lab=IN}
C {lab_pin.sym} 530 730 0 0 {name=l61 lab=VSS}
C {capa.sym} 660 700 0 0 {name=Cw9 value=5f}
C {lab_pin.sym} 660 670 0 0 {name=l62 lab=IBIAS}
C {lab_pin.sym} 660 730 0 0 {name=l63 lab=VSS}
T {CpC and CpF are the MIM bottom plates to substrate} -700 600 0 0 0.2 0.2 {}
T {RI1, RI2: Rin, 2 x 10 k units} -640 -100 0 0 0.2 0.2 {}
T {RF1, RF2: Rf, 2 x 10 k units} -130 -450 0 0 0.2 0.2 {}
T {CF about 0.4 pF, lag matched to x8 for the ratio} 520 -545 0 0 0.2 0.2 {}
T {M1, M2: input pair, WL 80 um2 each} -330 50 0 0 0.2 0.2 {}
T {for 1.2 mV Avt, weak inversion} -330 70 0 0 0.2 0.2 {}
T {MT: tail 40 uA, Vds 0.22 V at ss_cold} 180 250 0 0 0.2 0.2 {}
T {M3, M4: mirror, WL 64 um2 each, Vsg keeps M5 out of triode} -140 -260 0 0 0.2 0.2 {}
T {M5: 225 uA, gm near 2.5 mS, p2 above 3x crossover} 780 -290 0 0 0.2 0.2 {}
T {M6: 225 uA sink, slews 1 pF plus CC} 820 170 0 0 0.2 0.2 {}
T {RZ near 1/gm of M5} 480 110 0 0 0.2 0.2 {}
T {CC about 0.8 pF, loop crossover near 27 MHz} 480 130 0 0 0.2 0.2 {}
T {MB: bias diode 10 uA, low Vdsat} -700 500 0 0 0.2 0.2 {}
T {RB1 to RB5: 5 x 10 k filter, keeps MB noise out of M6} -400 500 0 0 0.2 0.2 {}
T {MCB: MOS cap about 3 pF, filter pole near 1 MHz} 300 490 0 0 0.2 0.2 {}

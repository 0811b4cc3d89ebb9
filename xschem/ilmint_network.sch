v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRE-SHAPING NETWORK} 80 -200 0 0 0.4 0.4 {}
T {R1 200 ohm, widest bar for 1 mA peak
R2 250 ohm, R_net 450 ohm sets the 1/10 share} 120 -130 0 0 0.2 0.2 {}
T {C_tap 33 pF, tau_s 4.1 ns at tt
bottom plate on VSS} 260 160 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 80 230 0 0 0.3 0.3 {}
T {Cw1 includes the pad to R1} 80 265 0 0 0.2 0.2 {}
N 80 0 170 0 {lab=IN}
N 230 0 320 0 {lab=TAP}
N 320 0 410 0 {lab=TAP}
N 320 0 320 50 {lab=TAP}
N 470 0 580 0 {lab=SUM}
C {iopin.sym} 80 0 0 1 {name=p1 lab=IN}
C {iopin.sym} 580 0 0 0 {name=p2 lab=SUM}
C {iopin.sym} -120 -140 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 3 1 {name=R1 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 440 0 3 1 {name=R2 W=5.73 L=3.13 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 80 0 0 {name=C1 W=30 L=30 MF=18 model=cap_mim_m3_1 spiceprefix=X}
C {capa.sym} 160 340 0 0 {name=Cw1 value=150f}
C {capa.sym} 320 340 0 0 {name=Cw2 value=20f}
C {capa.sym} 480 340 0 0 {name=Cw3 value=20f}
C {lab_wire.sym} 320 0 0 0 {name=l1 lab=TAP}
C {lab_pin.sym} 200 -20 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -20 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 110 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 310 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 160 370 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 310 0 0 {name=l7 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 320 370 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 310 0 0 {name=l9 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 480 370 0 0 {name=l10 sig_type=std_logic lab=VSS}

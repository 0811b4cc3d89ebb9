v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRE-SHAPING NETWORK} -300 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=SUM}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {R1 200 ohm, widest bar for 1 mA peak} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=5.73 L=3.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {R2 250 ohm, R_net 450 ohm sets the 1/10 share} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 W=30 L=30 MF=18 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {C_tap 33 pF, tau_s 4.1 ns at tt, bottom plate on VSS} 630 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 250 0 0 {name=Cw1 value=150f}
C {lab_pin.sym} 0 220 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 280 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {wire load estimate, pad to R1} 20 240 0 0 0.2 0.2 {}
C {capa.sym} 300 250 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 300 220 0 0 {name=l11 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 300 280 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {wire load estimate} 320 240 0 0 0.2 0.2 {}
C {capa.sym} 600 250 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 600 220 0 0 {name=l13 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 600 280 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {wire load estimate} 620 240 0 0 0.2 0.2 {}

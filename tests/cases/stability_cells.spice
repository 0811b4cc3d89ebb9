* Cells shaped as signoff supplies them: the drawn core flat, the amplifiers as schematics
.subckt ilmint_core SUM INT VPLUS VCM VTAU IB_INT IB_REP VDD VSS
X0 xamp_f1 SUM xamp_tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X1 xamp_tail sum xamp_f1 VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X2 xamp_f2 VPLUS xamp_tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X3 xclamp_d SUM xclamp_tail xclamp_tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X4 SUM INT sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 xrep_tail xrep_drep xrep_y xrep_tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=12
X6 xrep_drep xrep_ibias xrep_ms1 VSS sky130_fd_pr__nfet_01v8 w=4.56 l=16
C0 SUM VSS 12.5f
.ends ilmint_core

.subckt ilmint_x1 IN REF OUT IBIAS VDD VSS
XCF INV OUT sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mf=1 m=1
XM1 D1 INV TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=1.25 w=64 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM2 N1 REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=1.25 w=64 nf=8 mult=1 m=1
Cw1 INV VSS 5f m=1
.ends ilmint_x1

.subckt ilmint_x8 IN REF OUT IBIAS VDD VSS
XM1 D1 INV TAIL VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=96 nf=8 mult=1 m=1
XM2 N1 REF TAIL VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=96 nf=8 mult=1 m=1
.ends ilmint_x8

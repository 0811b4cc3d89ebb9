* Bench rig around the channel: supply, references, PMT and sampling loads

* DEFAULTS
* A deck sets only the values that differ, after this include, because ngspice
* takes the last .param of a name.
.param start=1 ramp=10u vterm=0.3 ipk=0 tpk=50n sig=5.93n

* SUPPLY
* Every source ramps from start times its value over the time ramp (start = 1 holds it).
Vsupply vdd_source 0 PWL(0 {start*vdd} {ramp} {vdd})
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n

* BENCH REFERENCES
Vcm_source vcm_source 0 PWL(0 {start*0.3} {ramp} 0.3) AC 0
Rcm vcm_source vcm 10
Vtau_source vtau_source 0 PWL(0 {start*0.35} {ramp} 0.35) AC 0
Rtau vtau_source vtau 10
Vref1_source vref1_source 0 PWL(0 {start*0.8} {ramp} 0.8) AC 0
Rref1 vref1_source vref1 10
Vref8_source vref8_source 0 PWL(0 {start*0.4111} {ramp} 0.4111) AC 0
Rref8 vref8_source vref8 10
Iref vdd iref PWL(0 {start*10u} {ramp} 10u)
Rref_leak iref 0 100meg

* PMT AND TERMINATION
* Gaussian of sigma sig with a 1% tail that decays in 60 ns and ends 300 ns after the peak.
* The tail's onset is smoothed over 1 ns to keep the time step sane.
Vterm_source term 0 PWL(0 {start*vterm} {ramp} {vterm}) AC 0
Vterm_probe term term_mid 0
Rterm term_mid in 50
Canode in 0 5p
Vpmt_probe in pmt 0
Bpmt pmt 0 I = {ipk}*(exp(-((time-{tpk})^2)/(2*{sig}^2)) + 0.01*exp(-max(time-{tpk},0)/60n)*0.5*(1+tanh((time-{tpk})/1n))*u({tpk}+300n-time))

* SAMPLING LOADS
Xload1 x1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Xload8 x8 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

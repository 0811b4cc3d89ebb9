* ilmint model run: the Verilog-A channel at the linearity sweep's pulse heights and the fine sweep
.include @HEADER@
.include @ROOT@/benches/rig.spice
.include @CARD@
.param start=1 ramp=10u vterm=0.3 ipk=1m tpk=50n sig=5.93n

Nch in x1 x8 vcm vref1 vref8 vtau iref vdd 0 ilmint_fitted

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

@POINTS@
.endc
.end

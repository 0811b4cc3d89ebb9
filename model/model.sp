* ilmint model run: the Verilog-A channel at the linearity sweep's pulse heights and the fine sweep
.include @HEADER@
.include @ROOT@/benches/rig.spice
.include @CARD@
.include @ROOT@/model/pulse.spice

Nch in x1 x8 vcm vref1 vref8 vtau iref vdd 0 ilmint_fitted

.control
.include @ROOT@/benches/control.spice

@POINTS@
.endc
.end

* ilmint start-up: supplies and references from zero, then a 1 mA pulse
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

Xch in x1 x8 vcm vref1 vref8 vtau iref vdd 0 ilmint_channel
.param start=0 ipk=1m tpk=5m

* TIME-STEP GUIDE
* Breakpoints every nanosecond from just before the pulse, because the PMT
* source alone sets none and a microsecond step would jump over it.
Vguide guide 0 PULSE(0 1 {tpk-30n} 1n 1n 1n 4n)
Rguide guide 0 1k

.control
.include $ROOT/benches/control.spice

* WAKE-UP AND PULSE
tran 1u 5.008m 0 1u
wrdata wake.txt v(xch.int) v(vcm) v(x1)
echo "pulse_time 5e-3" > marks.txt
echo "guard 1e-4" >> marks.txt
.endc
.end

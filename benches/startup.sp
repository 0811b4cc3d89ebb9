* ilmint start-up: supplies and references from zero, then a 1 mA pulse
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

Xch in x1 x8 vcm vref1 vref8 vtau iref vdd 0 ilmint_channel
.param start=0 ipk=1m tpk=5m

* TIME-STEP GUIDES
* Breakpoints every nanosecond over the pulse and its tail, because the PMT source
* alone sets none and a microsecond step would jump over it. The decay after it
* needs only breakpoints every 20 ns, which hold about four samples between them.
Vguide guide 0 PULSE(0 1 {tpk-30n} 1n 1n 1n 4n 100)
Rguide guide 0 1k
Vguide_decay guide_decay 0 PULSE(0 1 {tpk+370n} 20n 20n 20n 80n)
Rguide_decay guide_decay 0 1k

.control
.include $ROOT/benches/control.spice

* WAKE-UP AND PULSE
save v(xch.int) v(vcm) v(x1)
tran 1u 5.008m 0 1u
wrdata wake.txt v(xch.int) v(vcm) v(x1)
echo "pulse_time 5e-3" > marks.txt
echo "guard 1e-4" >> marks.txt
.endc
.end

* ilmint baseline: x1 at rest after the servo has settled
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.include $ROOT/benches/rest_levels_channel.spice

.control
.include $ROOT/benches/control.spice

* IDLE
* The servo's capacitor is open at DC, so the transient starts from the settled
* loop, and its first sample is the operating point that op.txt records.
tran 1u 20u 0 1u
wrdata idle.txt v(x1)
.include $ROOT/benches/first_sample.spice

* TERMINATION REFERENCE 5 MV OFF VCM
* Vterm_probe is in series with the termination, so its value moves the reference
* without a reset, which would parse the deck again.
alter vterm_probe dc=0.005
op
echo "int_low $&v(xch.int)" > skew.txt
echo "vcm_low $&v(vcm)" >> skew.txt
echo "vdd_low $&v(vdd)" >> skew.txt
echo "x1_low $&v(x1)" >> skew.txt
alter vterm_probe dc=-0.005
op
echo "int_high $&v(xch.int)" >> skew.txt
echo "vcm_high $&v(vcm)" >> skew.txt
echo "vdd_high $&v(vdd)" >> skew.txt
echo "x1_high $&v(x1)" >> skew.txt
.endc
.end

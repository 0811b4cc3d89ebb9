* ilmint baseline: x1 at rest after the servo has settled
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice

.control
.include $ROOT/benches/control.spice

* OPERATING POINT
* The servo's capacitor is open at DC, so the operating point is the settled loop.
.include $ROOT/benches/operating_point.spice

* IDLE
tran 20n 20u 0 50n
wrdata idle.txt v(x1)

* TERMINATION REFERENCE 5 MV OFF VCM
alterparam vterm=0.295
reset
op
echo "int_low $&v(xch.int)" > skew.txt
echo "vcm_low $&v(vcm)" >> skew.txt
echo "vdd_low $&v(vdd)" >> skew.txt
echo "x1_low $&v(x1)" >> skew.txt
alterparam vterm=0.305
reset
op
echo "int_high $&v(xch.int)" >> skew.txt
echo "vcm_high $&v(vcm)" >> skew.txt
echo "vdd_high $&v(vdd)" >> skew.txt
echo "x1_high $&v(x1)" >> skew.txt
.endc
.end

* ilmint baseline: x1 at rest after the servo has settled
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.param start=1 ramp=10u vterm=0.3 ipk=0 tpk=50n sig=5.93n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* OPERATING POINT
* The servo's capacitor is open at DC, so the operating point is the settled loop.
op
echo "int $&v(xch.int)" > op.txt
echo "vcm $&v(vcm)" >> op.txt
echo "vg $&v(xch.xcore.vg)" >> op.txt
echo "x1 $&v(x1)" >> op.txt
echo "x8 $&v(x8)" >> op.txt
echo "vdd $&v(vdd)" >> op.txt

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

* ilmint output noise at X1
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
op
echo "int $&v(xch.int)" > op.txt
echo "vcm $&v(vcm)" >> op.txt
echo "vg $&v(xch.xcore.vg)" >> op.txt
echo "x1 $&v(x1)" >> op.txt
echo "x8 $&v(x8)" >> op.txt
echo "vdd $&v(vdd)" >> op.txt

* SPECTRUM
* KLU must stay off here, because it breaks .noise.
noise v(x1) vterm_source dec 40 1k 1g
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end

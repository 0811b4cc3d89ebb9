* ilmint decay constant after a 1 mA and a full-scale pulse
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.param start=1 ramp=10u vterm=0.3 ipk=1m tpk=50n sig=5.93n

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

* ONE TENTH OF FULL SCALE
tran 1n 8u 0 4n
wrdata small.txt v(xch.int)

* FULL SCALE
* The leak's gate drive must hold through the whole decay, not only at 1 mA.
alterparam ipk=10m
reset
tran 1n 8u 0 4n
wrdata large.txt v(xch.int)
.endc
.end

* ilmint linearity: x1 peak against eight pulse heights from 0.1 to 10 mA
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

* PULSE HEIGHTS
* Each point starts from its own operating point, so the servo's kick after a large pulse never carries over.
op
echo "vcm $&v(vcm)" > points.txt
echo "vdd $&v(vdd)" >> points.txt
echo "ipk0 0.0001" >> points.txt
echo "ipk1 0.00019307" >> points.txt
echo "ipk2 0.000372759" >> points.txt
echo "ipk3 0.000719686" >> points.txt
echo "ipk4 0.0013895" >> points.txt
echo "ipk5 0.0026827" >> points.txt
echo "ipk6 0.00517947" >> points.txt
echo "ipk7 0.01" >> points.txt

alterparam ipk=0.0001
reset
tran 0.25n 600n 0 0.25n
wrdata point0.txt v(xch.int) v(x1)

alterparam ipk=0.00019307
reset
tran 0.25n 600n 0 0.25n
wrdata point1.txt v(xch.int) v(x1)

alterparam ipk=0.000372759
reset
tran 0.25n 600n 0 0.25n
wrdata point2.txt v(xch.int) v(x1)

alterparam ipk=0.000719686
reset
tran 0.25n 600n 0 0.25n
wrdata point3.txt v(xch.int) v(x1)

alterparam ipk=0.0013895
reset
tran 0.25n 600n 0 0.25n
wrdata point4.txt v(xch.int) v(x1)

alterparam ipk=0.0026827
reset
tran 0.25n 600n 0 0.25n
wrdata point5.txt v(xch.int) v(x1)

alterparam ipk=0.00517947
reset
tran 0.25n 600n 0 0.25n
wrdata point6.txt v(xch.int) v(x1)

alterparam ipk=0.01
reset
tran 0.25n 600n 0 0.25n
wrdata point7.txt v(xch.int) v(x1)
.endc
.end

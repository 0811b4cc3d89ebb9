* ilmint model run: the channel on transistors at the linearity sweep's pulse heights
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ilmint_channel.spice
.include @ROOT@/benches/rig.spice
.include @ROOT@/benches/channel.spice
.param start=1 ramp=10u vterm=0.3 ipk=1m tpk=50n sig=5.93n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

op
echo "int $&v(xch.int)" > op.txt
echo "vcm $&v(vcm)" >> op.txt
echo "x1 $&v(x1)" >> op.txt
echo "x8 $&v(x8)" >> op.txt
echo "vdd $&v(vdd)" >> op.txt

* PULSE HEIGHTS
* Each point starts from its own operating point, so the servo's kick after a large pulse never carries over.
@POINTS@
.endc
.end

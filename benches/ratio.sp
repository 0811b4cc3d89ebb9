* ilmint gain ratio: x8 and x1 peaks at one tenth of full scale
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.include $ROOT/benches/rest_levels_channel.spice
.param ipk=1m

.control
.include $ROOT/benches/control.spice

* PULSE
* Every x1 and x8 peak falls before 200 ns. The first sample is the transient's own
* operating point, which op.txt records.
save v(x1) v(x8) v(xch.int) v(xch.xcore.vg) v(vcm) v(vdd)
tran 0.5n 400n 0 0.5n
wrdata pulse.txt v(x1) v(x8)
.include $ROOT/benches/first_sample.spice
.endc
.end

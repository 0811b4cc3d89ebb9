* ilmint gain ratio: x8 and x1 peaks at one tenth of full scale
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.param ipk=1m

.control
.include $ROOT/benches/control.spice

* OPERATING POINT
.include $ROOT/benches/operating_point.spice

* PULSE
tran 0.25n 600n 0 0.25n
wrdata pulse.txt v(x1) v(x8)
.endc
.end

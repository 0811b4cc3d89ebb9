* ilmint supply power at rest
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.include $ROOT/benches/rest_levels_channel.spice

.control
.include $ROOT/benches/control.spice

* IDLE CURRENT
* Taken from a transient, not from the operating point. The first sample is the
* transient's own operating point, which op.txt records.
save i(vsupply) v(xch.int) v(xch.xcore.vg) v(vcm) v(x1) v(x8) v(vdd)
tran 5n 2u 0 10n
wrdata idle.txt i(vsupply)
.include $ROOT/benches/first_sample.spice
.endc
.end

* ilmint supply power at rest
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice

.control
.include $ROOT/benches/control.spice

* OPERATING POINT
.include $ROOT/benches/operating_point.spice

* IDLE CURRENT
* Taken from a transient, not from the operating point.
tran 5n 2u 0 10n
wrdata idle.txt i(vsupply)
.endc
.end

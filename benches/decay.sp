* ilmint decay constant after a 1 mA and a full-scale pulse
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.include $ROOT/benches/rest_levels_channel.spice
.param ipk=1m

.control
.include $ROOT/benches/control.spice

* OPERATING POINT
.include $ROOT/benches/operating_point.spice

* ONE TENTH OF FULL SCALE
* 6 us covers the fit window of a decay up to 3.5 us. A 50 ns step limit reads both
* constants within 0.05% of a 4 ns one at half the CPU.
tran 1n 6u 0 50n
wrdata small.txt v(xch.int)

* FULL SCALE
* The leak's gate drive must hold through the whole decay, not only at 1 mA.
alterparam ipk=10m
reset
tran 1n 6u 0 50n
wrdata large.txt v(xch.int)
.endc
.end

* ilmint output noise at X1
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.include $ROOT/benches/rest_levels_channel.spice

.control
.include $ROOT/benches/control.spice

* OPERATING POINT
.include $ROOT/benches/operating_point.spice

* SPECTRUM
* KLU must stay off here, because it breaks .noise.
noise v(x1) vterm_source dec 40 1k 1g
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end

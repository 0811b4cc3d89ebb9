* ilmint model run: the channel on transistors at the linearity sweep's pulse heights
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ilmint_channel.spice
.include @ROOT@/benches/rig.spice
.include @ROOT@/benches/channel.spice
.include @ROOT@/benches/rest_levels_channel.spice
.include @ROOT@/model/pulse.spice

.control
.include @ROOT@/benches/control.spice

.include @ROOT@/benches/operating_point.spice

* PULSE HEIGHTS
* Each point starts from its own operating point, so the servo's kick after a large pulse never carries over.
@POINTS@
.endc
.end

* ilmint rest levels: every net of the channel at its operating point
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice

.control
.include $ROOT/benches/control.spice
op
print all > levels.txt
let offset = 1e3 * (v(xch.int) - v(vcm))
echo "int_offset_mv = $&offset"
.endc
.end

* ilmint slow loops at rest: servo offset and C_S current, replica gate and headroom
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

Xch in x1 x8 vcm vref1 vref8 vtau iref vdd 0 ilmint_channel

.control
.include $ROOT/benches/control.spice
op

* SERVO
* The OTA's net output current is what the loop must supply to hold C_S, so it equals
* the other currents on that node, junction leakage and the assist included.
let offset = 1e3 * (v(xch.int) - v(vcm))
let ota = 1e9 * (@m.xch.xservo.xmpb.msky130_fd_pr__pfet_01v8[id] - @m.xch.xservo.xmne.msky130_fd_pr__nfet_01v8[id])
let assist = 1e9 * @m.xch.xservo.xmao.msky130_fd_pr__pfet_01v8[id]
let vplus_shift = 1e3 * (v(xch.vplus) - v(vcm))
echo "int_offset_mv = $&offset"
echo "cs_net_current_na = $&ota"
echo "assist_current_na = $&assist"
echo "vplus_shift_mv = $&vplus_shift"

* REPLICA
* VGR is the loop amplifier's output, and VG the leak's gate bias below it. Inner nets of
* the drawn core carry the extracted netlist's flat names (xrep_vgr for xrep/vgr).
let vg = v(xch.xcore.vg)
let vgr = v(xch.xcore.xrep_vgr)
let headroom = v(vdd) - vgr
let foot = 1e3 * (v(xch.xcore.xrep_drep) - v(vcm))
echo "vg_v = $&vg"
echo "vgr_v = $&vgr"
echo "vgr_headroom_v = $&headroom"
echo "drep_offset_mv = $&foot"
.endc
.end

* ilmint loop stability: five loops from AC drives at their references
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/benches/rig.spice

* CHANNEL WITH THE SERVO OPENED FOR AC
* Wired as ilmint_channel, with a source between the servo's VPLUS and the integrator's
* input. Its return ratio is exact there, because that input is a gate.
Xnet in sum 0 ilmint_network
Xcore sum int vplus_amp vcm vtau ib_int ib_rep vdd 0 ilmint_core
Vinj vplus_amp vplus_servo DC 0 AC 0
Xservo int vcm vplus_servo ib_servo vdd 0 ilmint_servo
Xx1 int vref1 x1 ib_x1 vdd 0 ilmint_x1
Xx8 int vref8 x8 ib_x8 vdd 0 ilmint_x8
Xbias iref ib_int ib_x1 ib_x8 ib_servo ib_rep vdd 0 ilmint_bias
Cw_int int 0 80f
Cw_x1 x1 0 40f
Cw_x8 x8 0 40f
Cw_ib_int ib_int 0 30f
Cw_ib_x1 ib_x1 0 30f
Cw_ib_x8 ib_x8 0 30f
Cw_ib_servo ib_servo 0 30f
Cw_ib_rep ib_rep 0 30f
.include $ROOT/benches/rest_levels_blocks.spice

.control
.include $ROOT/benches/control.spice

* OPERATING POINT
set channel = ""
.include $ROOT/benches/operating_point.spice

* DEVICE TABLE
* Kept for the headroom review. The blocks sit at the top here, so the names stay short enough for show.
show m : vds vdsat > devices.txt

* INTEGRATOR AND SERVO
alter @vinj[acmag] = 1
ac dec 20 0.1 10g
wrdata loop_int.txt v(vplus_amp) v(sum) v(vplus_servo)
alter @vinj[acmag] = 0

* X1
alter @vref1_source[acmag] = 1
ac dec 20 0.1 10g
wrdata loop_x1.txt v(vref1) v(xx1.inv)
alter @vref1_source[acmag] = 0

* X8
alter @vref8_source[acmag] = 1
ac dec 20 0.1 10g
wrdata loop_x8.txt v(vref8) v(xx8.inv)
alter @vref8_source[acmag] = 0

* REPLICA
* The loop holds the string's foot DREP at VCM, so VCM is its reference. Swept from
* 10 Hz, because below about 1 Hz the servo's loop reaches VCM through its 10 ohm.
alter @vcm_source[acmag] = 1
ac dec 20 10 10g
let replica_drain = v(xcore.xrep.drep)
wrdata loop_replica.txt v(vcm) replica_drain
.endc
.end

* ilmint loop stability: each op-amp loop broken at its amplifier's inverting-input gate
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/rig.spice

* CHANNEL
* Wired as ilmint_channel, with a source between the servo's VPLUS and the
* integrator's input. Its return ratio is exact there, because that input is a gate.
Xnet in sum 0 ilmint_network
Xcore sum int vplus_amp vcm vtau ib_int ib_rep vdd 0 ilmint_core
Vinj vplus_amp vplus_servo DC 0 AC 0
Xservo int vcm vplus_servo ib_servo vdd 0 ilmint_servo
Xx1 int vref1 x1 ib_x1 vdd 0 ilmint_x1
Xx8 int vref8 x8 ib_x8 vdd 0 ilmint_x8
Xbias iref ib_int ib_x1 ib_x8 ib_servo ib_rep vdd 0 ilmint_bias
* The channel's wire load estimates, whose sizes ilmint_channel gives reasons for.
Cw_int int 0 80f
Cw_x1 x1 0 40f
Cw_x8 x8 0 40f
Cw_ib_int ib_int 0 30f
Cw_ib_x1 ib_x1 0 30f
Cw_ib_x8 ib_x8 0 30f
Cw_ib_servo ib_servo 0 30f
Cw_ib_rep ib_rep 0 30f
.include @ROOT@/benches/rest_levels_blocks.spice

* LOOP BREAKS
* The netlist is a copy in which each amplifier's inverting-input gate sits on a net
* of its own. At each break a series source and a shunt current source into the
* driving side give Tian's double injection, so the gate's own load stays in the loop.
Vbreak_int @INTBACK@ @INTGATE@ DC 0 AC 0
Ibreak_int 0 @INTBACK@ DC 0 AC 0
Vbreak_x1 @X1BACK@ @X1GATE@ DC 0 AC 0
Ibreak_x1 0 @X1BACK@ DC 0 AC 0
Vbreak_x8 @X8BACK@ @X8GATE@ DC 0 AC 0
Ibreak_x8 0 @X8BACK@ DC 0 AC 0
Vbreak_rep @REPBACK@ @REPGATE@ DC 0 AC 0
Ibreak_rep 0 @REPBACK@ DC 0 AC 0

.control
.include @ROOT@/benches/control.spice

* OPERATING POINT
set channel = ""
.include @ROOT@/benches/operating_point.spice

* DEVICE TABLE
* Kept for the headroom review. The blocks sit at the top here, so the names stay short enough for show.
show m : vds vdsat > devices.txt

* SERVO
alter vinj acmag=1
ac dec 20 0.1 10g
wrdata loop_servo.txt v(vplus_amp) v(vplus_servo)
alter vinj acmag=0

* INTEGRATOR
* Swept from 1 MHz. Below about 1 kHz the servo, which holds INT's mean at VCM, takes
* the loop gain at this gate under unity, and its own margin is the servo's figure.
alter vbreak_int acmag=1
ac dec 20 1meg 10g
let gate = v(@INTGATE@)
let back = v(@INTBACK@)
wrdata loop_int_voltage.txt gate back
alter vbreak_int acmag=0
alter ibreak_int acmag=1
ac dec 20 1meg 10g
let into_gate = i(vbreak_int)
wrdata loop_int_current.txt into_gate
alter ibreak_int acmag=0

* X1
alter vbreak_x1 acmag=1
ac dec 20 0.1 10g
let gate = v(@X1GATE@)
let back = v(@X1BACK@)
wrdata loop_x1_voltage.txt gate back
alter vbreak_x1 acmag=0
alter ibreak_x1 acmag=1
ac dec 20 0.1 10g
let into_gate = i(vbreak_x1)
wrdata loop_x1_current.txt into_gate
alter ibreak_x1 acmag=0

* X8
alter vbreak_x8 acmag=1
ac dec 20 0.1 10g
let gate = v(@X8GATE@)
let back = v(@X8BACK@)
wrdata loop_x8_voltage.txt gate back
alter vbreak_x8 acmag=0
alter ibreak_x8 acmag=1
ac dec 20 0.1 10g
let into_gate = i(vbreak_x8)
wrdata loop_x8_current.txt into_gate
alter ibreak_x8 acmag=0

* REPLICA
alter vbreak_rep acmag=1
ac dec 20 0.1 10g
let gate = v(@REPGATE@)
let back = v(@REPBACK@)
wrdata loop_replica_voltage.txt gate back
alter vbreak_rep acmag=0
alter ibreak_rep acmag=1
ac dec 20 0.1 10g
let into_gate = i(vbreak_rep)
wrdata loop_replica_current.txt into_gate
alter ibreak_rep acmag=0
.endc
.end

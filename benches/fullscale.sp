* ilmint full-scale pulse: swing, charge share, rise, x8 recovery, input pair steering and catcher charge
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.include $ROOT/benches/rest_levels_channel.spice
.param ipk=10m

* NETWORK COPY FOR R_NET
* Same cells at the same corner, biased at DC, so the share uses this run's own resistors.
Xnetwork_copy copy_in copy_sum 0 ilmint_network
Vcopy_in copy_in 0 1.3
Vcopy_sum copy_sum 0 0.3

* PAIR SHADOWS
* The drawn pair's units carry extraction names, so the current of each side is read
* from a copy of its device driven with the pair's own terminal voltages. Inner nets
* of the core carry the extracted netlist's flat names (xamp_tail for xamp/tail).
Bshadow_gate_one shadow_gate_one 0 V = v(xch.sum)
Bshadow_gate_two shadow_gate_two 0 V = v(xch.vplus)
Bshadow_tail shadow_tail 0 V = v(xch.xcore.xamp_tail)
Bshadow_drain_one shadow_drain_one 0 V = v(xch.xcore.xamp_f1)
Bshadow_drain_two shadow_drain_two 0 V = v(xch.xcore.xamp_f2)
Vshadow_one shadow_drain_one shadow_device_one 0
Vshadow_two shadow_drain_two shadow_device_two 0
Xshadow_one shadow_device_one shadow_gate_one shadow_tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=240 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xshadow_two shadow_device_two shadow_gate_two shadow_tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=240 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* CATCHER SHADOW
* The catcher's output device MC (VDD to SUM, gate on the catcher's G) is read the
* same way. Its drain is a copy of VDD too, so the shadow never loads the supply.
* Vcatcher carries the source current, positive into SUM.
Bcatcher_gate catcher_gate 0 V = v(xch.xcore.xclamp_g)
Bcatcher_drain catcher_drain 0 V = v(vdd)
Bcatcher_source catcher_source 0 V = v(xch.sum)
Vcatcher catcher_device catcher_source 0
Xcatcher catcher_drain catcher_gate catcher_device 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.options reltol=1e-5
.control
.include $ROOT/benches/control.spice

* OPERATING POINT
.include $ROOT/benches/operating_point.spice
let copy_current = abs(i(vcopy_in))
let copy_tap = v(xnetwork_copy.tap)
echo "copy_current $&copy_current" > network.txt
echo "copy_tap $&copy_tap" >> network.txt

* CHARGE, RISE, PAIR STEERING AND CATCHER
* Drain currents of the input pair's shadows (M1 on SUM, M2 on VPLUS); their sum is the tail.
echo "sum $&v(xch.sum)" >> op.txt
save v(in) v(xch.sum) v(xch.xnet.tap) v(xch.int) v(x1) v(x8) i(vpmt_probe) i(vterm_probe)
save i(vshadow_one) i(vshadow_two) i(vcatcher) v(xch.xcore.xfb_lg)
tran 0.1n 1u 0 0.1n
wrdata fine.txt v(in) v(xch.sum) v(xch.xnet.tap) v(xch.int) v(x1) v(x8) i(vpmt_probe) i(vterm_probe)
let pair_one = -i(vshadow_one)
let pair_two = -i(vshadow_two)
let pair_tail = pair_one + pair_two
wrdata pair.txt pair_one pair_two pair_tail
let catcher_current = i(vcatcher)
wrdata catcher.txt catcher_current

* RECOVERY
* Only the charge needs the tight tolerance and step, so the later runs take the
* overload bench's tolerance. x8 settles about 3.8 us into the run at tt, and the
* record keeps 2 us beyond that.
option reltol=1e-4
tran 5n 6u 0 5n
let leak_gate = v(xch.xcore.xfb_lg)
wrdata long.txt v(xch.int) v(x8) leak_gate

* X8 GAIN, UNCLIPPED
alterparam ipk=0.5m
reset
option reltol=1e-4
tran 5n 2.5u 0 5n
wrdata small.txt v(xch.int) v(x8)
.endc
.end

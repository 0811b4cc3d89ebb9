* ilmint full-scale pulse: swing, charge share, rise, x8 recovery and input pair steering
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.param start=1 ramp=10u vterm=0.3 ipk=10m tpk=50n sig=5.93n

* NETWORK COPY FOR R_NET
* Same cells at the same corner, biased at DC, so the share uses this run's own resistors.
Xnetwork_copy copy_in copy_sum 0 ilmint_network
Vcopy_in copy_in 0 1.3
Vcopy_sum copy_sum 0 0.3

.options reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* OPERATING POINT
op
echo "int $&v(xch.int)" > op.txt
echo "vcm $&v(vcm)" >> op.txt
echo "vg $&v(xch.xcore.vg)" >> op.txt
echo "x1 $&v(x1)" >> op.txt
echo "x8 $&v(x8)" >> op.txt
echo "vdd $&v(vdd)" >> op.txt
let copy_current = abs(i(vcopy_in))
let copy_tap = v(xnetwork_copy.tap)
echo "copy_current $&copy_current" > network.txt
echo "copy_tap $&copy_tap" >> network.txt

* CHARGE, RISE AND PAIR STEERING
* Drain currents of the integrator's input pair (M1 on SUM, M2 on VPLUS) and its tail.
echo "sum $&v(xch.sum)" >> op.txt
save v(in) v(xch.sum) v(xch.xnet.tap) v(xch.int) v(x1) v(x8) i(vpmt_probe) i(vterm_probe)
save @m.xch.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xch.xcore.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xch.xcore.xamp.xmt.msky130_fd_pr__pfet_01v8_lvt[id] v(xch.xcore.xfb.lg)
tran 0.1n 1u 0 0.1n
wrdata fine.txt v(in) v(xch.sum) v(xch.xnet.tap) v(xch.int) v(x1) v(x8) i(vpmt_probe) i(vterm_probe)
let pair_one = @m.xch.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_two = @m.xch.xcore.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_tail = @m.xch.xcore.xamp.xmt.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata pair.txt pair_one pair_two pair_tail

* RECOVERY
tran 1n 8u 0 2n
wrdata long.txt v(xch.int) v(x8) v(xch.xcore.xfb.lg)

* X8 GAIN, UNCLIPPED
alterparam ipk=0.5m
reset
tran 1n 3u 0 2n
wrdata small.txt v(xch.int) v(x8)
.endc
.end

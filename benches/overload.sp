* ilmint overload: five times full scale, a full-scale pulse 10 us later, and the same pulse alone
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.include $ROOT/benches/rest_levels_channel.spice
.param ipk=50m
.param ipk_second=0 tpk_second=10.05u

* SECOND PULSE
* Same shape as the rig's PMT, into the same node.
Bsecond pmt 0 I = {ipk_second}*(exp(-((time-{tpk_second})^2)/(2*{sig}^2)) + 0.01*exp(-max(time-{tpk_second},0)/60n)*0.5*(1+tanh((time-{tpk_second})/1n))*u({tpk_second}+300n-time))

.options reltol=1e-4
.control
.include $ROOT/benches/control.spice

* OPERATING POINT
.include $ROOT/benches/operating_point.spice
echo "tpk 50e-9" > marks.txt
echo "tpk_second 10.05e-6" >> marks.txt

* OXIDE NODES
* Every terminal of the leak string, the integrator's input pair and the catcher.
* Inner nets of the drawn core carry the extracted netlist's flat names (xfb_lg for xfb/lg).
save v(x1) v(vdd) v(xch.sum) v(xch.int) v(xch.vplus) v(xch.xcore.xfb_lg)
+ v(xch.xcore.xfb_lk1) v(xch.xcore.xfb_lk2) v(xch.xcore.xfb_lk3) v(xch.xcore.xfb_lk4) v(xch.xcore.xfb_lk5) v(xch.xcore.xfb_lk6) v(xch.xcore.xfb_lk7) v(xch.xcore.xfb_lk8) v(xch.xcore.xfb_lk9) v(xch.xcore.xfb_lk10)
+ v(xch.xcore.xamp_tail) v(xch.xcore.xamp_f1) v(xch.xcore.xamp_f2)
+ v(xch.xcore.xclamp_g) v(xch.xcore.xclamp_d) v(xch.xcore.xclamp_e) v(xch.xcore.xclamp_tail) v(xch.xcore.xclamp_nb) v(xch.xcore.xclamp_pb) v(xch.xcore.xclamp_vl)

* OVERLOAD ALONE
* 40 us, so INT and X1 come back within the record.
tran 2n 40u 0 4n
wrdata alone.txt v(x1) v(vdd) v(xch.sum) v(xch.int) v(xch.vplus) v(xch.xcore.xfb_lg)
+ v(xch.xcore.xfb_lk1) v(xch.xcore.xfb_lk2) v(xch.xcore.xfb_lk3) v(xch.xcore.xfb_lk4) v(xch.xcore.xfb_lk5) v(xch.xcore.xfb_lk6) v(xch.xcore.xfb_lk7) v(xch.xcore.xfb_lk8) v(xch.xcore.xfb_lk9) v(xch.xcore.xfb_lk10)
+ v(xch.xcore.xamp_tail) v(xch.xcore.xamp_f1) v(xch.xcore.xamp_f2)
+ v(xch.xcore.xclamp_g) v(xch.xcore.xclamp_d) v(xch.xcore.xclamp_e) v(xch.xcore.xclamp_tail) v(xch.xcore.xclamp_nb) v(xch.xcore.xclamp_pb) v(xch.xcore.xclamp_vl)

* OVERLOAD, THEN FULL SCALE
alterparam ipk_second=10m
reset
tran 2n 12u 0 4n
wrdata pair.txt v(x1) v(vdd) v(xch.sum) v(xch.int) v(xch.vplus) v(xch.xcore.xfb_lg)
+ v(xch.xcore.xfb_lk1) v(xch.xcore.xfb_lk2) v(xch.xcore.xfb_lk3) v(xch.xcore.xfb_lk4) v(xch.xcore.xfb_lk5) v(xch.xcore.xfb_lk6) v(xch.xcore.xfb_lk7) v(xch.xcore.xfb_lk8) v(xch.xcore.xfb_lk9) v(xch.xcore.xfb_lk10)
+ v(xch.xcore.xamp_tail) v(xch.xcore.xamp_f1) v(xch.xcore.xamp_f2)
+ v(xch.xcore.xclamp_g) v(xch.xcore.xclamp_d) v(xch.xcore.xclamp_e) v(xch.xcore.xclamp_tail) v(xch.xcore.xclamp_nb) v(xch.xcore.xclamp_pb) v(xch.xcore.xclamp_vl)

* FULL SCALE ALONE
alterparam ipk=10m
alterparam ipk_second=0
reset
tran 2n 2u 0 4n
wrdata single.txt v(x1) v(vdd) v(xch.sum) v(xch.int) v(xch.vplus) v(xch.xcore.xfb_lg)
+ v(xch.xcore.xfb_lk1) v(xch.xcore.xfb_lk2) v(xch.xcore.xfb_lk3) v(xch.xcore.xfb_lk4) v(xch.xcore.xfb_lk5) v(xch.xcore.xfb_lk6) v(xch.xcore.xfb_lk7) v(xch.xcore.xfb_lk8) v(xch.xcore.xfb_lk9) v(xch.xcore.xfb_lk10)
+ v(xch.xcore.xamp_tail) v(xch.xcore.xamp_f1) v(xch.xcore.xamp_f2)
+ v(xch.xcore.xclamp_g) v(xch.xcore.xclamp_d) v(xch.xcore.xclamp_e) v(xch.xcore.xclamp_tail) v(xch.xcore.xclamp_nb) v(xch.xcore.xclamp_pb) v(xch.xcore.xclamp_vl)
.endc
.end

* ilmint integrator open loop with its channel load, at three INT levels
.include $ROOT/benches/rig.spice

* The drawn core cannot be opened, so its children come from their schematics.
.include $ROOT/build/xschem/ilmint_integrator.spice
.include $ROOT/build/xschem/ilmint_feedback.spice
.include $ROOT/build/xschem/ilmint_replica.spice
.param level=0.3

* OPEN LOOP
* INN follows INT less a shift through 1 Gohm and is held for AC by 1 F, so the
* DC loop sets INT to level while the AC loop is open.
Vplus vplus vcm DC 0 AC 1
Xamp vplus inn int ib_int vdd 0 ilmint_integrator
Vshift int shifted DC {level-0.3}
Rhold shifted inn 1g
Chold inn 0 1

* CHANNEL LOAD
Xfeedback sum int vg 0 ilmint_feedback
Xreplica vg vcm vtau ib_rep vdd 0 ilmint_replica
Xnet in sum 0 ilmint_network
Xx1 int vref1 x1 ib_x1 vdd 0 ilmint_x1
Xx8 int vref8 x8 ib_x8 vdd 0 ilmint_x8
Xbias iref ib_int ib_x1 ib_x8 ib_servo ib_rep vdd 0 ilmint_bias

.control
.include $ROOT/benches/control.spice

* LEVELS
alterparam level=0.3
reset
op
let int_rest = v(int)
echo "int_rest_v = $&int_rest"
ac dec 20 0.1 2g
let a0_rest = db(v(int)[0] / v(vplus)[0])
meas ac ft_rest when vdb(int)=0
echo "a0_rest_db = $&a0_rest"
echo "ft_rest_hz = $&ft_rest"

alterparam level=0.8
reset
op
let int_mid = v(int)
echo "int_mid_v = $&int_mid"
ac dec 20 0.1 2g
let a0_mid = db(v(int)[0] / v(vplus)[0])
meas ac ft_mid when vdb(int)=0
echo "a0_mid_db = $&a0_mid"
echo "ft_mid_hz = $&ft_mid"

alterparam level=1.4
reset
op
let int_top = v(int)
echo "int_top_v = $&int_top"
ac dec 20 0.1 2g
let a0_top = db(v(int)[0] / v(vplus)[0])
meas ac ft_top when vdb(int)=0
echo "a0_top_db = $&a0_top"
echo "ft_top_hz = $&ft_top"

.endc
.end

* ilmint model runs on the x1 and x8 amplifiers
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/rig.spice

* Both are driven from one source at INT's rest, loaded as in the channel.
Vint int 0 DC 0.3 AC 1
Xx1 int vref1 x1 ib_x1 vdd 0 ilmint_x1
Xx8 int vref8 x8 ib_x8 vdd 0 ilmint_x8
Xbias iref ib_int ib_x1 ib_x8 ib_servo ib_rep vdd 0 ilmint_bias
Rbias_int ib_int 0 10k
Rbias_servo ib_servo 0 10k
Rbias_rep ib_rep 0 10k
Cw_x1 x1 0 40f
Cw_x8 x8 0 40f

.control
.include @ROOT@/benches/control.spice

op
echo "int $&v(int)" > amplifiers_op.txt
echo "x1 $&v(x1)" >> amplifiers_op.txt
echo "x8 $&v(x8)" >> amplifiers_op.txt
echo "vdd $&v(vdd)" >> amplifiers_op.txt

ac dec 10 1k 1g
let x1_gain = v(x1) / v(int)
let x8_gain = v(x8) / v(int)
wrdata amplifiers_ac.txt x1_gain x8_gain

dc vint 0 1.8 0.01
wrdata amplifiers_dc.txt v(x1) v(x8)
.endc
.end

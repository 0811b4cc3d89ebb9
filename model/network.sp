* ilmint model run on the pre-shaping network
.include @HEADER@
.include @NETLIST@

* Biased as in the channel at full scale, with IN driven and SUM held.
Xnet in sum 0 ilmint_network
Vin in 0 DC 0.2 AC 1
Vsum sum 0 DC 0.3

.control
.include @ROOT@/benches/control.spice

op
let current = -i(vin)
echo "in $&v(in)" > network_op.txt
echo "tap $&v(xnet.tap)" >> network_op.txt
echo "sum $&v(sum)" >> network_op.txt
echo "current $&current" >> network_op.txt

ac dec 10 100k 10g
let tap_gain = v(xnet.tap) / v(in)
wrdata network_ac.txt tap_gain
.endc
.end

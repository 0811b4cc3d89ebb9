* Operating-point record for ilmint.post from the first sample of a transient, which
* is that transient's own operating point. Included inside a deck's .control block
* after the tran, which must keep INT, VG, VCM, X1, X8 and VDD among its vectors.
let record_int = v({$channel}int)[0]
let record_vg = v({$channel}xcore.vg)[0]
let record_vcm = v(vcm)[0]
let record_x1 = v(x1)[0]
let record_x8 = v(x8)[0]
let record_vdd = v(vdd)[0]
echo "int $&record_int" > op.txt
echo "vcm $&record_vcm" >> op.txt
echo "vg $&record_vg" >> op.txt
echo "x1 $&record_x1" >> op.txt
echo "x8 $&record_x8" >> op.txt
echo "vdd $&record_vdd" >> op.txt

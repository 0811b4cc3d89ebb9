* Operating point and its record for ilmint.post, included inside a deck's .control block
op
let record_int = v({$channel}int)
let record_vg = v({$channel}xcore.vg)
echo "int $&record_int" > op.txt
echo "vcm $&v(vcm)" >> op.txt
echo "vg $&record_vg" >> op.txt
echo "x1 $&v(x1)" >> op.txt
echo "x8 $&v(x8)" >> op.txt
echo "vdd $&v(vdd)" >> op.txt

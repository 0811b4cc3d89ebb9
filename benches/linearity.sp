* ilmint linearity: x1 peak against eleven pulse heights from 0.1 to 10 mA
.include $ROOT/spice/ilmint_core.spice
.include $ROOT/spice/ilmint_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/channel.spice
.include $ROOT/benches/rest_levels_channel.spice

.control
.include $ROOT/benches/control.spice

* PULSE HEIGHTS
* Each point starts from its own operating point, so the servo's kick after a large pulse never carries over.
* Eight log-spaced heights cover the low end. Three more between 5 and 10 mA give the
* top of the range its weight in the best-fit line, which a log sweep alone reads at
* about a third of a compression there.
op
echo "vcm $&v(vcm)" > points.txt
echo "vdd $&v(vdd)" >> points.txt

* x1 peaks 137 to 166 ns into the run at tt and ss_hot, so 300 ns holds the peak with margin.
save v(xch.int) v(x1)

* The point number is counted through a vector, because ngspice variables hold text.
set point = 0
foreach height 0.0001 0.00019307 0.000372759 0.000719686 0.0013895 0.0026827 0.00517947 0.00625 0.0075 0.00875 0.01
  echo "ipk$point $height" >> points.txt
  alterparam ipk=$height
  reset
  tran 0.25n 300n 0 0.25n
  wrdata point{$point}.txt v(xch.int) v(x1)
  let next = $point + 1
  set point = "$&next"
end
.endc
.end

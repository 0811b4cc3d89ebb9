* ilmint_core alone: integrator output step for 1 pC drawn from SUM
Xcore sum int vplus vcm vtau ib_int ib_rep vdd 0 ilmint_core

* SUPPLY AND BENCH REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.3
Vplus vplus 0 0.3
Vtau vtau 0 0.35
Iint vdd ib_int 10u
Irep vdd ib_rep 10u

* CHARGE
* With no source resistance on SUM the leak carries no rest current, so INT rests at
* VPLUS plus the op-amp's offset and the step is Q/Cf less the decay over 150 ns.
Iin sum 0 PWL(0 0 100n 0 101n 10u 200n 10u 201n 0)
.nodeset v(sum)=0.3 v(int)=0.3

.control
.include $ROOT/benches/control.spice
tran 1n 400n
meas tran rest find v(int) at=95n
meas tran after find v(int) at=250n
let step_mv = (after - rest) * 1000
* An INT that is not at rest means the operating point is wrong: print no figure.
if abs(rest - 0.3) < 0.025
  echo "int_step_mv = $&step_mv"
else
  echo "INT rests at $&rest V, not within 25 mV of VPLUS"
end
.endc
.end

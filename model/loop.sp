* ilmint model runs on the integrator, feedback element, servo and catcher in their channel
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/rig.spice

* CHANNEL WITH INJECTION POINTS
* Vloop opens the integrator's loop for AC at VPLUS, Iinj drives the feedback
* element from SUM (less what the network takes, through Vnet), and Vservo and Iservo drive the servo's input and C_S.
Xnet in sum_net 0 ilmint_network
Vnet sum sum_net 0
Xcore sum int vplus vcm vtau ib_int ib_rep vdd 0 ilmint_core
Vloop splus vplus DC 0 AC 0
Iinj 0 sum DC 0 AC 0
Icharge sum 0 DC 0 PULSE(0 0 20n 1n 1n 20n 1)
Ipull sum 0 DC 0
Xservo sint vcm splus ib_servo vdd 0 ilmint_servo
Vservo int sint DC 0 AC 0
Iservo 0 xservo.cs DC 0 AC 0
Xx1 int vref1 x1 ib_x1 vdd 0 ilmint_x1
Xx8 int vref8 x8 ib_x8 vdd 0 ilmint_x8
Xbias iref ib_int ib_x1 ib_x8 ib_servo ib_rep vdd 0 ilmint_bias
Cw_int int 0 80f
Cw_x1 x1 0 40f
Cw_x8 x8 0 40f
.nodeset v(vplus)=0.3
.include @ROOT@/benches/rest_levels_blocks.spice

* PAIR SHADOWS
* The drawn pair's devices carry extraction names, so its tail current and gm are
* read from a copy of one side driven with that side's terminal voltages.
Bshadow_gate shadow_gate 0 V = v(sum)
Bshadow_tail shadow_tail 0 V = v(xcore.xamp_tail)
Bshadow_other_gate shadow_other_gate 0 V = v(vplus)
Bshadow_drain shadow_drain 0 V = v(xcore.xamp_f1)
Bshadow_other_drain shadow_other_drain 0 V = v(xcore.xamp_f2)
Xshadow shadow_drain shadow_gate shadow_tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=240 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xshadow_other shadow_other_drain shadow_other_gate shadow_tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=240 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
.include @ROOT@/benches/control.spice

* OPERATING POINT
op
let pair_gm = @m.xshadow.msky130_fd_pr__pfet_01v8_lvt[gm]
let pair_tail = abs(@m.xshadow.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xshadow_other.msky130_fd_pr__pfet_01v8_lvt[id])
echo "int $&v(int)" > loop_op.txt
echo "sum $&v(sum)" >> loop_op.txt
echo "vplus $&v(vplus)" >> loop_op.txt
echo "vcm $&v(vcm)" >> loop_op.txt
echo "vdd $&v(vdd)" >> loop_op.txt
echo "pair_gm $&pair_gm" >> loop_op.txt
echo "pair_tail $&pair_tail" >> loop_op.txt

* INTEGRATOR LOOP GAIN
alter vloop acmag=1
ac dec 10 1 1g
let gain = v(int) / (v(vplus) - v(sum))
wrdata loop.txt gain
alter vloop acmag=0

* FEEDBACK ADMITTANCE
alter iinj acmag=1
ac dec 10 10k 10meg
let admittance = (1 - i(vnet)) / (v(sum) - v(int))
wrdata feedback.txt admittance
alter iinj acmag=0

* SERVO
alter vservo acmag=1
ac dec 10 1 10k
let servo_gain = v(xservo.cs) / v(sint)
let servo_divider = v(splus) / v(xservo.cs)
wrdata servo_gain.txt servo_gain servo_divider
alter vservo acmag=0
alter iservo acmag=1
ac dec 10 1 10k
let servo_impedance = v(xservo.cs)
let servo_input = v(sint)
wrdata servo_impedance.txt servo_impedance servo_input
alter iservo acmag=0

* LEAK AT LARGE SIGNAL
* A tenth of the full-scale charge, taken from SUM in 20 ns, lifts INT by about
* the x1 full scale, and the decay that follows gives the leak's current against
* its voltage with the bootstrap acting as in a pulse. The fit reads 150 to 400 ns.
alter @icharge[pulse] [ 0 0.8m 20n 1n 1n 20n 1 ]
tran 0.5n 500n 0 0.5n
wrdata leak.txt v(int) v(sum) i(vnet)
alter @icharge[pulse] [ 0 0 20n 1n 1n 20n 1 ]

* CATCHER
* SUM is pulled down past INT's top, where the catcher takes the current.
dc ipull 0 12m 0.5m
wrdata catcher.txt v(sum) v(int) v(in)
.endc
.end

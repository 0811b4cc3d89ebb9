* ilmint_channel: the whole energy channel

.subckt ilmint_channel IN X1 X8 VCM VREF1 VREF8 VTAU IREF VDD VSS
Xnet IN SUM VSS ilmint_network
Xcore SUM INT VPLUS VCM VTAU IB_INT IB_REP VDD VSS ilmint_core
Xservo INT VCM VPLUS IB_SERVO VDD VSS ilmint_servo
Xx1 INT VREF1 X1 IB_X1 VDD VSS ilmint_x1
Xx8 INT VREF8 X8 IB_X8 VDD VSS ilmint_x8
Xbias IREF IB_INT IB_X1 IB_X8 IB_SERVO IB_REP VDD VSS ilmint_bias

* WIRE LOAD ESTIMATES
* Top-level routes, not drawn. INT runs from the core to the servo, x1 and x8, so it
* has twice the 40 fF of an output's route to its pad. Each bias line is one short
* route from the bias block.
Cw_int INT VSS 80f
Cw_x1 X1 VSS 40f
Cw_x8 X8 VSS 40f
Cw_ib_int IB_INT VSS 30f
Cw_ib_x1 IB_X1 VSS 30f
Cw_ib_x8 IB_X8 VSS 30f
Cw_ib_servo IB_SERVO VSS 30f
Cw_ib_rep IB_REP VSS 30f
.ends ilmint_channel

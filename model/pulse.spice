* PMT pulse of a sweep, its peak set by alter
* The rig's PMT stays off (ipk = 0). This copy of its shape takes its peak current in
* amperes from the voltage of Vheight, so that each point of a sweep is set by alter
* and needs no reset, which would parse the kit's models again.
Vheight height 0 0
Bheight pmt 0 I = v(height)*(exp(-((time-{tpk})^2)/(2*{sig}^2)) + 0.01*exp(-max(time-{tpk},0)/60n)*0.5*(1+tanh((time-{tpk})/1n))*u({tpk}+300n-time))

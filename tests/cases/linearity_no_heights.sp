* linearity deck without its height loop
.control
op
set point = 0
tran 0.25n 300n 0 0.25n
wrdata point0.txt v(xch.int) v(x1)
.endc
.end

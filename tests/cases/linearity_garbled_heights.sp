* linearity deck with a height that is not a number
.control
op
set point = 0
foreach height 0.0001 0.00019307 1m3 0.01
  alterparam ipk=$height
end
.endc
.end

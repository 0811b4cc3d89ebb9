* linearity deck with two height loops
.control
foreach height 0.0001 0.001 0.01
  alterparam ipk=$height
end
foreach height 0.002 0.005 0.01
  alterparam ipk=$height
end
.endc
.end

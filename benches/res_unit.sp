* resistance of one rpoly unit at 0.1 V, with its minus end and body at 0 V
vplus plus 0 0.1
xunit plus 0 0 unit

.control
op
let res_unit = 0.1 / abs(i(vplus))
print res_unit
.endc
.end

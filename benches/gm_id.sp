* gm/Id of diode-connected nhv and phv devices at 50 nA, from a 2 % step of the current
.param ibias=50n
vdd vdd 0 3.3
in vdd dn {ibias}
xn dn 0 diode_nhv
ip dp 0 {ibias}
xp dp vdd diode_phv

.control
op
alterparam ibias=51n
reset
op
let gmid_nhv = 0.02 / abs(op2.v(dn) - op1.v(dn))
let gmid_phv = 0.02 / abs(op2.v(dp) - op1.v(dp))
print gmid_nhv gmid_phv
.endc
.end

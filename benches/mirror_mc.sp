mirror_1to20 ratio at 10, 50 and 70 nA out, OUT held at V(IN) and VCASC at V(IN) + 0.2 V

Vdd vdd 0 {vdd}
Vss vss 0 0
Iin vdd feed 1u
Vin feed in 0
Vsense drive out 0
xdut in out vcasc vss mirror_1to20

* OUT follows V(IN), so input and output units see the same terminal voltages, and VCASC tracks V(IN) as the
* reference module's replica will (design review, C6).
Eout drive 0 in 0 1
Ecasc vcasc lift in 0 1
Vlift lift 0 0.2

* The ratio is printed as 20 Iout/Iin, so 1 is a perfect 1:20 and a reversed current reads negative.
.control
alter iin dc=0.2u
op
let ratio_10n = 20 * i(vsense) / i(vin)
print ratio_10n
alter iin dc=1u
op
let ratio_50n = 20 * i(vsense) / i(vin)
print ratio_50n
alter iin dc=1.4u
op
let ratio_70n = 20 * i(vsense) / i(vin)
print ratio_70n
.endc
.end

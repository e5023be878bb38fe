* Capacitance of dut from top to bottom, from its current at 1 MHz with bottom grounded
vtop top 0 dc 0 ac 1
xdut top 0 dut

.control
ac lin 1 1meg 1meg
let c_dut = -imag(i(vtop)) / (2 * pi * 1e6)
print c_dut
.endc
.end

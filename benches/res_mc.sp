res_ratio R2/R1 and R3/R1, R1 at mid-scale Vsen and R2, R3 at about VBG

Vss vss 0 0
V1 r1 0 0.8
V2 r2 0 1.2
V3 r3 0 1.2
xdut r1 vss r2 vss r3 vss vss res_ratio

* Each ratio is printed as resistance over resistance, nominally 2.4 and 3.0.
.control
op
let r2_r1 = (1.2 / i(v2)) / (0.8 / i(v1))
let r3_r1 = (1.2 / i(v3)) / (0.8 / i(v1))
print r2_r1
print r3_r1
.endc
.end

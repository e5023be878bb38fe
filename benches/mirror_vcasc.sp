mirror_1to20 ratio against VCASC and Vout at 1 uA in

Vdd vdd 0 {vdd}
Vss vss 0 0
Iin vdd feed 1u
Vin feed in 0
Vcasc vcasc 0 1.5
Vsense drive out 0
xdut in out vcasc vss mirror_1to20

* OUT follows Vset while the gain of Eflat is 0, and V(IN) once it is altered to 1.
Vset set 0 0.8
Eflat drive set in set 0

.control
set wr_vecnames
set wr_singlescale
dc vset 0.8 1.9 0.02 vcasc 0.4 3.6 0.05
wrdata vcasc_sweep.txt v(vcasc) v(out) i(vsense) i(vin) v(in)
alter eflat gain=1
dc vcasc 0.4 3.6 0.05
wrdata vcasc_flat.txt v(vcasc) v(out) i(vsense) i(vin) v(in)
rusage
.endc
.end

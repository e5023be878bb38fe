mirror_1to20 driven like Vc over one conversion of the channel
* step cap, 2u with signoff sim --at tmax=2u
.param tmax=1u

* KLU, because the default sparse solver spends most of a cold SG13G2 run refactoring the matrix
.option klu

Vdd vdd 0 {vdd}
Vss vss 0 0
Iin vdd in 1u
Vcasc vcasc 0 1.5
Vsense drive out 0
xdut in out vcasc vss mirror_1to20

* VC OF ONE CONVERSION
* RESET rises at 0.25 ms and SW, a 1 kHz square wave, rises at 0.5 ms. Vc is charged from 0.8 to 1.6 V while SW is
* high, then falls at the Ims rate of 1.11 mV/us to the trip at 1.72072 ms and rests there.
* Each RESET and SW edge is written as two points 1 us apart, because the channel's pulse sources put breakpoints there.
Vout drive 0 pwl(
+ 0 0.8  0.25m 0.8  0.251m 0.8
+ 0.5m 0.8  0.501m 0.8016
+ 1m 1.6  1.001m 1.59889
+ 1.5m 1.045  1.501m 1.04389
+ 1.72072m 0.8
+ 2m 0.8  2.001m 0.8  2.5m 0.8  2.501m 0.8
+ 3m 0.8  3.001m 0.8  3.5m 0.8  3.501m 0.8
+ 4m 0.8)

.tran 1u 4m 0 {tmax}

.control
run
meas tran iout_rest find i(vsense) at=0.25m
rusage
let points = length(time)
let span_ms = time[points - 1] * 1e3
echo "points = $&points"
echo "span_ms = $&span_ms"
.endc
.end

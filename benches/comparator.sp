channel comparator, short form: delay from Vc crossing Vr to the GEOUT fall, on a discharge by Ims alone

Vdd vdd 0 {vdd}
Vss vss 0 0
xdut vdd vss vsen reset sw geout pwm_channel
Cload geout vss 1p

* SEQUENCE
* Only the discharge that ends a pulse is simulated. RESET low at the operating point clears the flip-flops, and SW
* high holds the reset latches clear, so Vc stays where the operating point sets it, about 0.1 V above Vr. After the
* release at 10 us, SW falls at 15 us, and its rise at 20 us sets Q1, so Icp lifts Vc by about 36 mV at Vsen 0.8 V.
* The SW fall at 60 us sets Q2, and Ims alone then brings Vc down through Vr at the nominal slope, about 100 us
* later.
Vsw sw 0 pwl(0 {vdd} 15u {vdd} 15.1u 0 20u 0 20.1u {vdd} 60u {vdd} 60.1u 0)
Vreset reset 0 pwl(0 0 10u 0 10.1u {vdd})
Vsen vsen 0 0.8
.ic v(xdut.vc)=0.9

* At the 2 us cap, trapezoidal steps of tens of nanoseconds let a latch of the logic settle in its other state
* within one step. Gear with a tight truncation tolerance keeps the steps short where the logic switches, and on
* SG13G2 Newton at the default reltol accepts an iterate from which the PNPs' step collapses as the comparator trips.
* A shunt of 1e-15 S on every node keeps finite the Newton pass that ngspice runs where gmin stepping stalls. On
* SKY130 a mismatch sample could otherwise throw a node between two poly resistor segments past 1e150 V, where the
* resistor's expression overflows and ngspice reports an error.
.option klu noopiter itl2=10 gshunt=1e-15 method=gear trtol=1 reltol=1e-4
.control
let half = @vdd[dc] / 2

* The run pauses 30 us after the SW fall that ends the charge, again at the first point past the pulse's fall, and
* stops 20 us later, so a crossing of Vr that comes after the fall is still seen.
stop when time gt 90u
tran 10n 0.6m 0 2u
delete all
stop when v(geout) lt $&half
resume
delete all
let late = time[length(time) - 1] + 20e-6
stop when time gt $&late
resume
delete all

* POLARITY IN RESET
let stray = (v(reset) lt half) * (v(geout) gt half)
if vecmax(stray) > 0
  echo "GEOUT is high while RESET is low, so the comparator bench prints no figure"
  quit 1
end

* CROSSINGS
* Measures go to /dev/null, because every printed name = number line is a figure. A failed measure leaves the
* value of -1 set before it.
let sw_fall = -1
let crossing = -1
let pulse_fall = -1
meas tran sw_fall when v(sw)=$&half fall=2 > /dev/null
if sw_fall < 0
  echo "SW does not fall after the release, so the comparator bench prints no figure"
  quit 1
end
let overdrive = v(xdut.vc) - v(xdut.vr)
meas tran crossing when overdrive=0 fall=1 from=$&sw_fall > /dev/null
meas tran pulse_fall when v(geout)=$&half fall=1 from=$&sw_fall > /dev/null
if crossing < 0
  echo "Vc does not fall through Vr after the SW fall, so the comparator bench prints no figure"
  quit 1
end
if pulse_fall < 0
  echo "GEOUT does not fall after the SW fall, so the comparator bench prints no figure"
  quit 1
end

* DELAY
* The delay is printed as a magnitude, as every deviation figure is, so a GEOUT that falls before Vc reaches Vr
* counts against the limit as well.
let delay_us = abs(pulse_fall - crossing) * 1e6
echo "delay_us = $&delay_us"

* RAMP
* Both ends are rounded to the 6 digits that at= receives before they are used, so the slope divides by the
* interval actually sampled.
let ramp_end = crossing
let ramp_end = $&ramp_end
let ramp_start = ramp_end - 20e-6
let ramp_start = $&ramp_start
meas tran vc_start find v(xdut.vc) at=$&ramp_start > /dev/null
meas tran vc_end find v(xdut.vc) at=$&ramp_end > /dev/null
let ramp_mv_per_us = 1e-3 * (vc_end - vc_start) / (ramp_end - ramp_start)
echo "ramp_mv_per_us = $&ramp_mv_per_us"
.endc
.end

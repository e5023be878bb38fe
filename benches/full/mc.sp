channel mc: two-point slope at 0.5 and 1.1 V, one mismatch sample a run

Vdd vdd 0 {vdd}
Vss vss 0 0
xdut vdd vss vsen reset sw geout pwm_channel
Cload geout vss 1p

* SEQUENCE
* SW at 1 kHz as in the transfer bench, but RESET at 500 Hz to halve the cost of a conversion (design review, P2).
* RESET is low for 0.25 ms, longer than the 0.2 ms within which the reset sequence must end (C3). Each release comes
* 0.25 ms before an SW rise, and a pulse of up to 1 ms fits before RESET falls. Conversion i runs from 0.25 + 2i to
* 2 + 2i ms, and a pulse must end 10 us before RESET falls.
Vsw sw start pulse(0 {vdd} 0.5m 100n 100n 0.4999m 1m)
Vreset reset 0 pulse(0 {vdd} 0.25m 100n 100n 1.7499m 2m)

* SW is also high for the first 20 us, so the operating point has the reset latches clear and no reset current on
* Cp, and the reset sequence runs from the SW fall at 20 us, 0.23 ms before the first release. With SW low there,
* ngspice found no operating point for 9 of 30 SG13G2 samples once the reference carried its Cp units on K and
* PBIAS.
Vstart start 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)

* VSEN STEPS
* The end points of the transfer, 1.1 V and then 0.5 V, changed 0.45 ms before the second SW rise. The run stops
* 0.2 ms after the short pulse can have ended.
Vsen vsen 0 pwl(0 1.1 2.05m 1.1 2.055m 0.5)

* The operating point holds Vc above Vr, close enough that Ims brings it to the falling trip before the first
* release.
.ic v(xdut.vc)=0.9

* A shunt of 1e-15 S on every node keeps finite the Newton pass that ngspice runs where gmin stepping stalls. On
* SKY130 a mismatch sample could otherwise throw a node between two poly resistor segments past 1e150 V, where the
* resistor's expression overflows and ngspice reports an error.
.option klu noopiter itl2=10 gshunt=1e-15 method=gear trtol=1 reltol=1e-4
.control
tran 10n 3.3m 0 2u
let stop = time[length(time) - 1]
let half = v(vdd)[0] / 2

* POLARITY IN RESET
let stray = (v(reset) lt half) * (v(geout) gt half)
if vecmax(stray) > 0
  echo "GEOUT is high while RESET is low, so the mc bench prints no figure"
  quit 1
end

* CONVERSIONS
* Measures go to /dev/null, because every printed name = number line is a figure. A failed measure leaves the
* value of -1 set before it.
let widths = vector(2)
let vsen_points = vector(2)
foreach k 0 1
  let release = 0.25e-3 + 2e-3 * $k
  let finish = release + 1.74e-3
  if finish > stop
    let finish = stop
  end
  let sw_rise = -1
  let sw_fall = -1
  let pulse_rise = -1
  let pulse_fall = -1
  meas tran sw_rise when v(sw)=$&half rise=1 from=$&release to=$&finish > /dev/null
  meas tran sw_fall when v(sw)=$&half fall=1 from=$&release to=$&finish > /dev/null
  if sw_rise < 0 or sw_fall < sw_rise
    echo "conversion $k has no SW high phase after the release, so the mc bench prints no figure"
    quit 1
  end
  meas tran pulse_rise when v(geout)=$&half rise=1 from=$&release to=$&finish > /dev/null
  if pulse_rise < 0
    echo "conversion $k has no pulse, so the mc bench prints no figure"
    quit 1
  end
  if abs(pulse_rise - sw_fall) > 5e-6
    echo "conversion $k: GEOUT does not rise within 5 us of the SW fall, so the mc bench prints no figure"
    quit 1
  end
  meas tran pulse_fall when v(geout)=$&half fall=1 from=$&pulse_rise to=$&finish > /dev/null
  if pulse_fall < pulse_rise
    echo "conversion $k: GEOUT does not fall within its window, so the mc bench prints no figure"
    quit 1
  end
  meas tran vsen_point avg v(vsen) from=$&sw_rise to=$&sw_fall > /dev/null
  let vsen_points[$k] = vsen_point
  let widths[$k] = (pulse_fall - pulse_rise) * 1e6
end

* SLOPE
let slope_us_per_mv = (widths[1] - widths[0]) / (vsen_points[1] - vsen_points[0]) / 1e3
let low_us = widths[1]
let high_us = widths[0]
echo "slope_us_per_mv = $&slope_us_per_mv"
echo "width_low_us = $&low_us"
echo "width_high_us = $&high_us"
.endc
.end

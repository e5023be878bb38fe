channel transfer: pulse width against Vsen at 7 points from 0.5 to 1.1 V, one conversion a RESET period

Vdd vdd 0 {vdd}
Vss vss 0 0
xdut vdd vss vsen reset sw geout pwm_channel
Cload geout vss 1p

* SEQUENCE
* SW rises at 0.25 ms and every 1 ms after. RESET is low for the first 2 ms and then toggles every 2 ms, so each
* release comes 0.25 ms before an SW rise and each conversion i runs from 4i to 4i + 4 ms.
Vsw sw 0 pulse(0 {vdd} 0.25m 100n 100n 0.4999m 1m)
Vreset reset 0 pulse(0 {vdd} 2m 100n 100n 1.9999m 4m)

* VSEN STEPS
* Each point is applied 1 ms into its conversion, while RESET is low, and ramps in 5 us.
Vsen vsen 0 pwl(0 0.5 5m 0.5 5.005m 0.6 9m 0.6 9.005m 0.7 13m 0.7 13.005m 0.8 17m 0.8 17.005m 0.9
+ 21m 0.9 21.005m 1.0 25m 1.0 25.005m 1.1)

* The operating point holds Vc above Vr. With Vc left free, the comparator, the logic and the steering close a loop
* of very high gain at DC, and Newton fails; from above Vr the reset sequence always ends at the falling trip.
.ic v(xdut.vc)=1.2

* At the 2 us cap, trapezoidal steps of tens of nanoseconds let a latch of the logic settle in its other state
* within one step. Gear with a tight truncation tolerance keeps the steps short where the logic switches, and on
* SG13G2 Newton at the default reltol accepts an iterate from which the PNPs' step collapses as the comparator trips.
* A shunt of 1e-15 S on every node keeps finite the Newton pass that ngspice runs where gmin stepping stalls. On
* SKY130 a mismatch sample could otherwise throw a node between two poly resistor segments past 1e150 V, where the
* resistor's expression overflows and ngspice reports an error.
.option klu noopiter itl2=10 gshunt=1e-15 method=gear trtol=1 reltol=1e-4
.control
tran 10n 28m 0 2u
let half = v(vdd)[0] / 2

* POLARITY IN RESET
let stray = (v(reset) lt half) * (v(geout) gt half)
if vecmax(stray) > 0
  echo "GEOUT is high while RESET is low, so the transfer prints no figure"
  quit 1
end

* CONVERSIONS
* Measures go to /dev/null, because every printed name = number line is a figure. A failed measure leaves the
* value of -1 set before it. Window bounds pass through $&, which keeps 6 digits, so each bound lies well clear of
* the edge that it brackets, and the edges themselves are compared as full vectors.
let vsen_points = vector(7)
let widths = vector(7)
let delays = vector(7)
let idd_points = vector(7)
foreach k 0 1 2 3 4 5 6
  let start = 4e-3 * $k
  let release = start + 2e-3
  let finish = start + 4e-3
  let sw_rise = -1
  let sw_fall = -1
  let pulse_rise = -1
  let pulse_fall = -1
  meas tran sw_rise when v(sw)=$&half rise=1 from=$&release to=$&finish > /dev/null
  meas tran sw_fall when v(sw)=$&half fall=1 from=$&release to=$&finish > /dev/null
  if sw_rise < 0 or sw_fall < sw_rise
    echo "conversion $k has no SW high phase after the release, so the transfer prints no figure"
    quit 1
  end

  let early = (time ge release) * (time le sw_fall - 5e-6) * (v(geout) gt half)
  if vecmax(early) > 0
    echo "conversion $k: GEOUT is high before the SW fall, so the transfer prints no figure"
    quit 1
  end

  meas tran pulse_rise when v(geout)=$&half rise=1 from=$&release to=$&finish > /dev/null
  if pulse_rise < 0
    echo "conversion $k has no pulse, so the transfer prints no figure"
    quit 1
  end
  * The flip-flop's input threshold need not sit at VDD/2, so on the 100 ns SW edge GEOUT may rise a few
  * nanoseconds before SW crosses VDD/2. The start delay is therefore taken either side of the SW fall.
  if abs(pulse_rise - sw_fall) > 5e-6
    echo "conversion $k: GEOUT does not rise within 5 us of the SW fall, so the transfer prints no figure"
    quit 1
  end
  meas tran pulse_fall when v(geout)=$&half fall=1 from=$&pulse_rise to=$&finish > /dev/null
  if pulse_fall < pulse_rise
    echo "conversion $k: GEOUT does not fall before RESET falls, so the transfer prints no figure"
    quit 1
  end

  meas tran vsen_point avg v(vsen) from=$&sw_rise to=$&sw_fall > /dev/null
  meas tran supply avg i(vdd) from=$&start to=$&finish > /dev/null
  let vsen_points[$k] = vsen_point
  let widths[$k] = (pulse_fall - pulse_rise) * 1e6
  let delays[$k] = abs(pulse_rise - sw_fall) * 1e6
  let idd_points[$k] = -1e6 * supply
end

* LEAST-SQUARES LINE
let mean_vsen = mean(vsen_points)
let mean_width = mean(widths)
let spread = vsen_points - mean_vsen
let slope_us_per_v = mean(spread * (widths - mean_width)) / mean(spread * spread)
let slope_us_per_mv = slope_us_per_v / 1e3
let residuals = widths - mean_width - slope_us_per_v * spread
echo "slope_us_per_mv = $&slope_us_per_mv"
if abs(slope_us_per_mv) > 1e-6
  let inl_pct_fs = 100 * vecmax(abs(residuals)) / (abs(slope_us_per_mv) * 600)
  echo "inl_pct_fs = $&inl_pct_fs"
else
  echo "the width does not change with Vsen, so inl_pct_fs is not measured"
end

* SUPPLY AND START
let idd_ua = vecmax(idd_points)
let start_delay_us = vecmax(delays)
echo "idd_ua = $&idd_ua"
echo "start_delay_us = $&start_delay_us"

* WIDTHS
foreach k 0 1 2 3 4 5 6
  let width_us = widths[$k]
  echo "width_{$k}_us = $&width_us"
end
.endc
.end

channel supply: two-point slope at 2.7, 3.3 and 3.6 V, at the corner's process and temperature

.param supply={vdd}
Vdd vdd 0 {supply}
Vss vss 0 0
xdut vdd vss vsen reset sw geout pwm_channel
Cload geout vss 1p

* SEQUENCE
* SW at 1 kHz as in the transfer bench, but RESET at 500 Hz to halve the cost of a conversion (design review, P2).
* RESET is low for 0.25 ms, longer than the 0.2 ms within which the reset sequence must end (C3). Each release comes
* 0.25 ms before an SW rise, and a pulse of up to 1 ms fits before RESET falls. Conversion i runs from 0.25 + 2i to
* 2 + 2i ms, and a pulse must end 10 us before RESET falls.
Vsw sw start pulse(0 {supply} 0.5m 100n 100n 0.4999m 1m)
Vreset reset 0 pulse(0 {supply} 0.25m 100n 100n 1.7499m 2m)

* SW is also high for the first 20 us, so the operating point has the reset latches clear and no reset current on
* Cp, and the reset sequence runs from the SW fall at 20 us, 0.23 ms before the first release. With SW low there,
* ngspice found no operating point of SG13G2 at ss_cold and ff_cold once the reference carried its Cp units on K
* and PBIAS.
Vstart start 0 pwl(0 {supply} 20u {supply} 20.1u 0)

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
let supplies = vector(3)
let supplies[0] = 3.3
let supplies[1] = 2.7
let supplies[2] = 3.6

* ORDER OF RUNS
* The corner's own supply, one of the three, runs first as parsed, and the other two follow by alterparam.
let corner = @vdd[dc]
let first = -1
foreach s 0 1 2
  if abs(supplies[$s] - corner) < 0.01
    let first = $s
  end
end
if first < 0
  echo "the corner's supply of $&corner V is none of 2.7, 3.3 and 3.6 V, so the supply bench prints no figure"
  quit 1
end
if first = 0
  set order = ( 0 1 2 )
end
if first = 1
  set order = ( 1 0 2 )
end
if first = 2
  set order = ( 2 0 1 )
end

foreach s $order
  let level = supplies[$s]
  if $s <> first
    alterparam supply = $&level
    reset
  end
  tran 10n 3.3m 0 2u
  let stop = time[length(time) - 1]
  let half = v(vdd)[0] / 2

  * POLARITY IN RESET
  let stray = (v(reset) lt half) * (v(geout) gt half)
  if vecmax(stray) > 0
    echo "GEOUT is high while RESET is low at $&level V, so the supply bench prints no figure"
    quit 1
  end

  * CONVERSIONS
  * Measures go to /dev/null, because every printed name = number line is a figure. A failed measure leaves the
  * value of -1 set before it.
  let widths = vector(2)
  let vsen_points = vector(2)
  let vbg_levels = vector(2)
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
      echo "conversion $k at $&level V has no SW high phase after the release, so the supply bench prints no figure"
      quit 1
    end
    meas tran pulse_rise when v(geout)=$&half rise=1 from=$&release to=$&finish > /dev/null
    if pulse_rise < 0
      echo "conversion $k at $&level V has no pulse, so the supply bench prints no figure"
      quit 1
    end
    if abs(pulse_rise - sw_fall) > 5e-6
      echo "conversion $k at $&level V: GEOUT does not rise within 5 us of the SW fall, so the supply bench prints no figure"
      quit 1
    end
    meas tran pulse_fall when v(geout)=$&half fall=1 from=$&pulse_rise to=$&finish > /dev/null
    if pulse_fall < pulse_rise
      echo "conversion $k at $&level V: GEOUT does not fall within its window, so the supply bench prints no figure"
      quit 1
    end
    meas tran vsen_point avg v(vsen) from=$&sw_rise to=$&sw_fall > /dev/null
    meas tran vbg_level avg v(xdut.vbg) from=$&sw_rise to=$&sw_fall > /dev/null
    let vsen_points[$k] = vsen_point
    let vbg_levels[$k] = vbg_level
    let widths[$k] = (pulse_fall - pulse_rise) * 1e6
  end

  * Each run is a plot of its own, so its figures are carried to the end as variables, with 6 digits.
  let slope = (widths[1] - widths[0]) / (vsen_points[1] - vsen_points[0]) / 1e3
  let low_us = widths[1]
  let high_us = widths[0]
  set slope_{$s} = "$&slope"
  set low_{$s} = "$&low_us"
  set high_{$s} = "$&high_us"
  let vbg_v = vbg_levels[0]
  set vbg_{$s} = "$&vbg_v"
end

* SLOPE CHANGE
let nominal = $slope_0
if abs(nominal) < 1e-6
  echo "the width does not change with Vsen at 3.3 V, so slope_change_pct is not measured"
  quit 1
end
let changes = vector(2)
let changes[0] = abs($slope_1 / nominal - 1)
let changes[1] = abs($slope_2 / nominal - 1)
let slope_change_pct = 100 * vecmax(changes)
echo "slope_change_pct = $&slope_change_pct"

* SLOPES, END POINTS AND VBG
* Figures 0, 1 and 2 are at 3.3, 2.7 and 3.6 V, and VBG is its mean over the SW high time at 1.1 V.
echo "slope_0_us_per_mv = $slope_0"
echo "width_low_0_us = $low_0"
echo "width_high_0_us = $high_0"
echo "slope_1_us_per_mv = $slope_1"
echo "width_low_1_us = $low_1"
echo "width_high_1_us = $high_1"
echo "slope_2_us_per_mv = $slope_2"
echo "width_low_2_us = $low_2"
echo "width_high_2_us = $high_2"
echo "vbg_0_v = $vbg_0"
echo "vbg_1_v = $vbg_1"
echo "vbg_2_v = $vbg_2"
.endc
.end

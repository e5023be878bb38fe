channel temperature, full form: Tpw at 0.8 V at -40, 27 and 125 C, at the corner's process and supply

* SUPPLY
* Below 3.3 V, each run's operating point is solved at 3.3 V, and the supply falls to the corner's own in the first
* 10 us. At 2.7 V with SG13G2's ss process, ngspice finds no operating point of the channel at 20, 27 or 40 C, while
* it converges at 3.3 V and along a temperature sweep from -40 C (design review, S4). The fall ends well before Ims
* brings Vc to the falling trip, at about 90 us at SKY130 ss_cold. The supply is not moved up to 3.6 V, since a
* rise to 3.6 V in 10 us left Vc 17 mV under Vr at the first release at SG13G2 ff_cold.
Vdd vdd 0 pwl(0 {max(vdd, 3.3)} 10u {vdd})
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
* ngspice found no operating point of SG13G2 at ff_cold once the reference carried its Cp units on K and PBIAS.
Vstart start 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)

* VSEN STEPS
* 0.8 V first, then the end points of the transfer for full scale at 27 C, each changed 0.45 ms before its SW rise.
* Runs 0, 1 and 2 are at 27, -40 and 125 C, and at -40 and 125 C only the first conversion is run. Each run stops
* about 0.2 ms after its last pulse can have ended.
Vsen vsen 0 pwl(0 0.8 2.05m 0.8 2.055m 1.1 4.05m 1.1 4.055m 0.5)

* The operating point holds Vc above Vr, close enough that Ims brings it to the falling trip before the first
* release.
.ic v(xdut.vc)=0.9

* A shunt of 1e-15 S on every node keeps finite the Newton pass that ngspice runs where gmin stepping stalls. On
* SKY130 a mismatch sample could otherwise throw a node between two poly resistor segments past 1e150 V, where the
* resistor's expression overflows and ngspice reports an error.
.option klu noopiter itl2=10 gshunt=1e-15 method=gear trtol=1 reltol=1e-4
.control
let temperatures = vector(3)
let temperatures[0] = 27
let temperatures[1] = -40
let temperatures[2] = 125

foreach run 0 1 2
  let temperature = temperatures[$run]
  option temp = $&temperature
  let count = 1
  let stop = 1.6e-3
  if $run = 0
    let count = 3
    let stop = 5.3e-3
  end
  tran 10n $&stop 0 2u
  let half = v(vdd)[length(time) - 1] / 2

  * POLARITY IN RESET
  let stray = (v(reset) lt half) * (v(geout) gt half)
  if vecmax(stray) > 0
    echo "GEOUT is high while RESET is low at $&temperature C, so the temperature bench prints no figure"
    quit 1
  end

  * CONVERSIONS
  * Measures go to /dev/null, because every printed name = number line is a figure. A failed measure leaves the
  * value of -1 set before it.
  let widths = vector(3)
  let vsen_points = vector(3)
  let vbg_levels = vector(3)
  foreach k 0 1 2
    if $k < count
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
        echo "conversion $k at $&temperature C has no SW high phase after the release, so the temperature bench prints no figure"
        quit 1
      end
      meas tran pulse_rise when v(geout)=$&half rise=1 from=$&release to=$&finish > /dev/null
      if pulse_rise < 0
        echo "conversion $k at $&temperature C has no pulse, so the temperature bench prints no figure"
        quit 1
      end
      if abs(pulse_rise - sw_fall) > 5e-6
        echo "conversion $k at $&temperature C: GEOUT does not rise within 5 us of the SW fall, so the temperature bench prints no figure"
        quit 1
      end
      meas tran pulse_fall when v(geout)=$&half fall=1 from=$&pulse_rise to=$&finish > /dev/null
      if pulse_fall < pulse_rise
        echo "conversion $k at $&temperature C: GEOUT does not fall within its window, so the temperature bench prints no figure"
        quit 1
      end
      meas tran vsen_point avg v(vsen) from=$&sw_rise to=$&sw_fall > /dev/null
      meas tran vbg_level avg v(xdut.vbg) from=$&sw_rise to=$&sw_fall > /dev/null
      let vsen_points[$k] = vsen_point
      let vbg_levels[$k] = vbg_level
      let widths[$k] = (pulse_fall - pulse_rise) * 1e6
    end
  end

  * Each run is a plot of its own, so its figures are carried to the end as variables, with 6 digits.
  let width_us = widths[0]
  let vbg_v = vbg_levels[0]
  set width_{$run} = "$&width_us"
  set vbg_{$run} = "$&vbg_v"
  if $run = 0
    let slope = (widths[1] - widths[2]) / (vsen_points[1] - vsen_points[2]) / 1e3
    set slope_27 = "$&slope"
  end
end

* SHIFT
let slope = $slope_27
if abs(slope) < 1e-6
  echo "the width does not change with Vsen at 27 C, so shift_pct_fs is not measured"
  quit 1
end
let shifts = vector(2)
let shifts[0] = abs($width_1 - $width_0)
let shifts[1] = abs($width_2 - $width_0)
let shift_pct_fs = 100 * vecmax(shifts) / (abs(slope) * 600)
echo "shift_pct_fs = $&shift_pct_fs"

* WIDTHS AND VBG
* Runs 0, 1 and 2 are at 27, -40 and 125 C, and VBG is its mean over the SW high time at 0.8 V.
echo "slope_27c_us_per_mv = $slope_27"
echo "width_0_us = $width_0"
echo "width_1_us = $width_1"
echo "width_2_us = $width_2"
echo "vbg_0_v = $vbg_0"
echo "vbg_1_v = $vbg_1"
echo "vbg_2_v = $vbg_2"
.endc
.end

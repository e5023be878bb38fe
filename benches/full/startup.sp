channel startup: first conversion after a 100 us supply ramp against the third, from Vc at 0 V and at VDD

.param vsen_level=0.5 hold=0
Vdd vdd 0 pwl(0 0 100u {vdd})
Vss vss 0 0
xdut vdd vss vsen reset sw geout pwm_channel
Cload geout vss 1p

* SEQUENCE
* SW at 1 kHz from the start. RESET is held low for 2 ms after the ramp starts and then runs at 500 Hz, low for
* 0.25 ms, as in the supply bench, so conversion i runs from 2 + 2i to 3.75 + 2i ms, and a pulse must end 10 us
* before RESET falls. Each run stops about 0.15 ms after its third pulse can have ended.
Vsw sw 0 pulse(0 {vdd} 0.25m 100n 100n 0.4999m 1m)
Vreset reset 0 pulse(0 {vdd} 2m 100n 100n 1.7499m 2m)
Vsen vsen 0 {vsen_level}

* HOLD OF VC
* In the second run a bench switch ties VC to the ramping VDD, so Vc starts at VDD when the switch opens at the end
* of the ramp (second review, case 1). In the first run it stays open, and Vc starts at 0 V with the supply.
Vhold hold 0 pwl(0 {hold} 100u {hold} 100.1u 0)
Shold vdd xdut.vc hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

* A shunt of 1e-15 S on every node keeps finite the Newton pass that ngspice runs where gmin stepping stalls. On
* SKY130 a mismatch sample could otherwise throw a node between two poly resistor segments past 1e150 V, where the
* resistor's expression overflows and ngspice reports an error.
.option klu noopiter itl2=10 gshunt=1e-15 method=gear trtol=1 reltol=1e-4
.control
let levels = vector(2)
let levels[0] = 0.5
let levels[1] = 1.1

foreach run 0 1
  let level = levels[$run]
  alterparam vsen_level = $&level
  alterparam hold = $run
  reset
  let stop = 7.0e-3 + 0.6e-3 * $run
  tran 10n $&stop 0 2u
  let top = length(time) - 1
  let half = v(vdd)[top] / 2

  * POLARITY IN RESET
  * The logic is undefined while the supply ramps, so GEOUT is watched from the end of the ramp.
  let stray = (time ge 100e-6) * (v(reset) lt half) * (v(geout) gt half)
  if vecmax(stray) > 0
    echo "run $run: GEOUT is high while RESET is low, so the startup bench prints no figure"
    quit 1
  end

  * REST OF VC
  * Vc rests at the falling trip at each release. At the first it must lie within 2 mV of where it rests before the
  * third conversion, about 0.3 % FS, or the reset sequence has not ended in the 2 ms.
  let first_rest = -1
  let third_rest = -1
  meas tran first_rest find v(xdut.vc) at=2e-3 > /dev/null
  meas tran third_rest find v(xdut.vc) at=6e-3 > /dev/null
  if abs(first_rest - third_rest) > 2e-3
    echo "run $run: Vc has not reached the falling trip before RESET rises, so the startup bench prints no figure"
    quit 1
  end

  * CONVERSIONS
  * Measures go to /dev/null, because every printed name = number line is a figure. A failed measure leaves the
  * value of -1 set before it.
  let widths = vector(3)
  foreach k 0 1 2
    let release = 2e-3 + 2e-3 * $k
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
      echo "run $run, conversion $k has no SW high phase after the release, so the startup bench prints no figure"
      quit 1
    end
    meas tran pulse_rise when v(geout)=$&half rise=1 from=$&release to=$&finish > /dev/null
    if pulse_rise < 0
      echo "run $run, conversion $k has no pulse, so the startup bench prints no figure"
      quit 1
    end
    if abs(pulse_rise - sw_fall) > 5e-6
      echo "run $run, conversion $k: GEOUT does not rise within 5 us of the SW fall, so the startup bench prints no figure"
      quit 1
    end
    meas tran pulse_fall when v(geout)=$&half fall=1 from=$&pulse_rise to=$&finish > /dev/null
    if pulse_fall < pulse_rise
      echo "run $run, conversion $k: GEOUT does not fall within its window, so the startup bench prints no figure"
      quit 1
    end
    let widths[$k] = (pulse_fall - pulse_rise) * 1e6
  end

  * Each run is a plot of its own, so its widths are carried to the end as variables, with 6 digits.
  let first_us = widths[0]
  let third_us = widths[2]
  set first_{$run} = "$&first_us"
  set third_{$run} = "$&third_us"
end

* FIRST ERROR
* Full scale is the slope times 600 mV, and the third conversions of the two runs lie 600 mV apart.
let full_scale = abs($third_1 - $third_0)
if full_scale < 1
  echo "the third widths of the two runs differ by less than 1 us, so first_error_pct_fs is not measured"
  quit 1
end
let errors = vector(2)
let errors[0] = abs($first_0 - $third_0)
let errors[1] = abs($first_1 - $third_1)
let first_error_pct_fs = 100 * vecmax(errors) / full_scale
echo "first_error_pct_fs = $&first_error_pct_fs"

* WIDTHS
* Run 0 starts from Vc at 0 V at 0.5 V, run 1 from Vc at VDD at 1.1 V.
echo "width_first_0_us = $first_0"
echo "width_third_0_us = $third_0"
echo "width_first_1_us = $first_1"
echo "width_third_1_us = $third_1"
.endc
.end

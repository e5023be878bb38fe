channel startup, short form: first conversion after a 100 us supply ramp against the third, from Vc at 0 V and at VDD

.param vsen_level=0.5 hold=0
Vdd vdd 0 pwl(0 0 100u {vdd})
Vlevel level 0 {vdd}
Vss vss 0 0
xdut vdd vss vsen reset sw geout pwm_channel
Cload geout vss 1p

* SEQUENCE
* SW follows the supply up and falls 50 us after the ramp ends, the first SW fall that the datasheet lets the reset
* sequence start from. RESET is released after the 0.2 ms of SW low that the datasheet asks for at the least, and
* then falls with every second SW fall and is low for 0.2 ms, so conversion i starts at 0.35 + 2i ms and a pulse
* must end 10 us before RESET falls at 2.15 + 2i ms. SW runs at 1 kHz.
Vsw sw 0 pwl(0 0 100u {vdd} 150u {vdd} 150.1u 0 650u 0 650.1u {vdd} 1.15m {vdd} 1.1501m 0 1.65m 0 1.6501m {vdd}
+ 2.15m {vdd} 2.1501m 0 2.65m 0 2.6501m {vdd} 3.15m {vdd} 3.1501m 0 3.65m 0 3.6501m {vdd} 4.15m {vdd} 4.1501m 0
+ 4.65m 0 4.6501m {vdd} 5.15m {vdd} 5.1501m 0 5.65m 0 5.6501m {vdd} 6.15m {vdd} 6.1501m 0)
Vreset reset 0 pwl(0 0 350u 0 350.1u {vdd} 2.15m {vdd} 2.1501m 0 2.35m 0 2.3501m {vdd} 4.15m {vdd} 4.1501m 0
+ 4.35m 0 4.3501m {vdd})
Vsen vsen 0 {vsen_level}

* HOLD OF VC
* In the second run a bench switch ties VC to the ramping VDD, so Vc starts at VDD when the switch opens at the end
* of the ramp. In the first run it stays open, and Vc starts at 0 V with the supply.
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
let firsts = vector(2)
let thirds = vector(2)
let level_half = @vlevel[dc] / 2

foreach run 0 1
  let level = levels[$run]
  alterparam vsen_level = $&level
  alterparam hold = $run
  reset

  * The run pauses 30 us after the SW fall that ends the third charge, again at the first point past the pulse's
  * fall, and stops 10 us later.
  stop when time gt 5.18m
  tran 10n 6.4m 0 2u
  delete all
  stop when v(geout) lt $&level_half
  resume
  delete all
  let late = time[length(time) - 1] + 10e-6
  stop when time gt $&late
  resume
  delete all
  let stop = time[length(time) - 1]
  let half = v(vdd)[length(time) - 1] / 2

  * POLARITY IN RESET
  * The logic is undefined while the supply ramps, so GEOUT is watched from the end of the ramp.
  let stray = (time ge 100e-6) * (v(reset) lt half) * (v(geout) gt half)
  if vecmax(stray) > 0
    echo "run $run: GEOUT is high while RESET is low, so the startup bench prints no figure"
    quit 1
  end

  * REST OF VC
  * Vc rests at the falling trip at each release. At the first it must lie within 2 mV of where it rests before the
  * third conversion, about 0.3 % FS, or the reset sequence has not ended in time.
  let first_rest = -1
  let third_rest = -1
  meas tran first_rest find v(xdut.vc) at=0.35e-3 > /dev/null
  meas tran third_rest find v(xdut.vc) at=4.35e-3 > /dev/null
  if abs(first_rest - third_rest) > 2e-3
    echo "run $run: Vc has not reached the falling trip before RESET rises, so the startup bench prints no figure"
    quit 1
  end


  * CONVERSIONS
  * Measures go to /dev/null, because every printed name = number line is a figure. A failed measure leaves the
  * value of -1 set before it.
  let widths = vector(3)
  foreach k 0 1 2
    let release = 0.35e-3 + 2e-3 * $k
    let finish = release + 1.79e-3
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
  let firsts[$run] = widths[0]
  let thirds[$run] = widths[2]
end

* FIRST ERROR
* Full scale is the slope times 600 mV, and the third conversions of the two runs lie 600 mV apart.
let full_scale = abs(thirds[1] - thirds[0])
if full_scale < 1
  echo "the third widths of the two runs differ by less than 1 us, so first_error_pct_fs is not measured"
  quit 1
end
let errors = abs(firsts - thirds)
let first_error_pct_fs = 100 * vecmax(errors) / full_scale
echo "first_error_pct_fs = $&first_error_pct_fs"

* WIDTHS
* Run 0 starts from Vc at 0 V at 0.5 V, run 1 from Vc at VDD at 1.1 V.
let first_0 = firsts[0]
let third_0 = thirds[0]
let first_1 = firsts[1]
let third_1 = thirds[1]
echo "width_first_0_us = $&first_0"
echo "width_third_0_us = $&third_0"
echo "width_first_1_us = $&first_1"
echo "width_third_1_us = $&third_1"
.endc
.end

channel supply, short form: two-point slope from the currents and capacitance on VC at 2.7, 3.3 and 3.6 V

.param supply={vdd}
Vdd vdd 0 {supply}
Vss vss 0 0
xdut vdd vss vsen reset sw geout pwm_channel
Cload geout vss 1p

* VC HELD
* The Monte Carlo bench's short form at each supply. A conversion charges the capacitance on VC in the charge state,
* C_on, with Icp for Tch and discharges that in the discharge state, C_off, with Ims, so its width is
* Tch Icp C_off / (Ims C_on), each current taken at the middle of the swing that it drives. The bench holds VC there,
* about 0.86 V at Vsen 0.5 V and 1.2 V at 1.1 V, and ramps it at 1 mV/us from 1.2 V in each state for the two
* capacitances.
Vforce xdut.vc 0 pwl(0 0.86 80u 0.86 85u 1.2 170u 1.2 210u 1.24 250u 1.24 290u 1.2 295u 1.2 300u 0.86)

* SEQUENCE
* RESET low at the operating point clears the flip-flops, and SW high holds the reset latches clear, so no reset
* current is steered to VC. SW falls after the release at 10 us, and its rise at 20 us sets Q1, so Icp flows into
* VC. The SW fall at 215 us sets Q2, so Ims flows out of VC while the comparator reads it above Vr. Vsen moves from
* 0.5 to 1.1 V at 80 us.
Vsw sw 0 pwl(0 {supply} 15u {supply} 15.1u 0 20u 0 20.1u {supply} 215u {supply} 215.1u 0)
Vreset reset 0 pwl(0 0 10u 0 10.1u {supply})
Vsen vsen 0 pwl(0 0.5 80u 0.5 85u 1.1)

* A shunt of 1e-15 S on every node keeps finite the Newton pass that ngspice runs where gmin stepping stalls. On
* SKY130 a mismatch sample could otherwise throw a node between two poly resistor segments past 1e150 V, where the
* resistor's expression overflows and ngspice reports an error.
.option klu noopiter itl2=10 gshunt=1e-15 method=gear trtol=1 reltol=1e-4
.control
let supplies = vector(3)
let supplies[0] = 3.3
let supplies[1] = 2.7
let supplies[2] = 3.6
let slopes = vector(3)
let lows = vector(3)
let highs = vector(3)
let vbgs = vector(3)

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
  let supply = supplies[$s]
  if $s <> first
    alterparam supply = $&supply
    reset
  end
  tran 100n 340u 0 2u
  let half = supply / 2

  * STATES
  * GEOUT must be low until the SW fall and high after it, as in a conversion.
  let early = (time le 210e-6) * (v(geout) gt half)
  let late = (time ge 225e-6) * (v(geout) lt half)
  if vecmax(early) > 0 or vecmax(late) > 0
    echo "GEOUT does not rise at the SW fall at $&supply V, so the supply bench prints no figure"
    quit 1
  end

  * CURRENTS
  * The current that the channel drives into VC flows on into the held source. Each current is averaged over the
  * last part of its hold, once the steering and the V-I loop have settled.
  let into_vc = i(vforce)
  meas tran icp_low avg into_vc from=50u to=80u > /dev/null
  meas tran icp_high avg into_vc from=130u to=168u > /dev/null
  meas tran charging avg into_vc from=185u to=210u > /dev/null
  meas tran ims_high avg into_vc from=230u to=250u > /dev/null
  meas tran discharging avg into_vc from=265u to=290u > /dev/null
  meas tran ims_low avg into_vc from=320u to=340u > /dev/null
  meas tran vbg_level avg v(xdut.vbg) from=130u to=168u > /dev/null
  let ims_high = -ims_high
  let ims_low = -ims_low
  let c_on = (icp_high - charging) / 1e3
  let c_off = (discharging + ims_high) / 1e3
  if icp_low <= 0 or icp_high <= icp_low or ims_low <= 0 or ims_high <= 0
    echo "the currents into VC at $&supply V are not a charge rising with Vsen and a discharge, so the supply bench prints no figure"
    quit 1
  end
  if c_on <= 0 or c_off <= 0
    echo "the ramp of VC draws no charge in one of the states at $&supply V, so the supply bench prints no figure"
    quit 1
  end
  let lows[$s] = 0.5e-3 * icp_low * c_off / (ims_low * c_on) * 1e6
  let highs[$s] = 0.5e-3 * icp_high * c_off / (ims_high * c_on) * 1e6
  let slopes[$s] = (highs[$s] - lows[$s]) / 600
  let vbgs[$s] = vbg_level
end

* SLOPE CHANGE
let nominal = slopes[0]
if abs(nominal) < 1e-6
  echo "the width does not change with Vsen at 3.3 V, so slope_change_pct is not measured"
  quit 1
end
let changes = abs(slopes / nominal - 1)
let slope_change_pct = 100 * vecmax(changes)
echo "slope_change_pct = $&slope_change_pct"

* SLOPES, END POINTS AND VBG
* Figures 0, 1 and 2 are at 3.3, 2.7 and 3.6 V, and VBG is its mean over the hold at 1.1 V.
foreach s 0 1 2
  let slope = slopes[$s]
  let low_us = lows[$s]
  let high_us = highs[$s]
  let vbg_v = vbgs[$s]
  echo "slope_{$s}_us_per_mv = $&slope"
  echo "width_low_{$s}_us = $&low_us"
  echo "width_high_{$s}_us = $&high_us"
  echo "vbg_{$s}_v = $&vbg_v"
end
.endc
.end

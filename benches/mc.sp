channel mc, short form: two-point slope from the currents and capacitance on VC, one mismatch sample a run

Vdd vdd 0 {vdd}
Vss vss 0 0
xdut vdd vss vsen reset sw geout pwm_channel
Cload geout vss 1p

* VC HELD
* A conversion charges the capacitance on VC in the charge state, C_on, with Icp for Tch and discharges that in the
* discharge state, C_off, with Ims, so its width is Tch Icp C_off / (Ims C_on), each current taken at the middle of
* the swing that it drives. The bench holds VC there, about 0.86 V at Vsen 0.5 V and 1.2 V at 1.1 V, so the current
* that the steering sends to Cp flows into the source instead. A ramp of 1 mV/us from 1.2 V in each state gives the
* two capacitances from the current that goes into them.
Vforce xdut.vc 0 pwl(0 0.86 80u 0.86 85u 1.2 170u 1.2 210u 1.24 250u 1.24 290u 1.2 295u 1.2 300u 0.86)

* SEQUENCE
* RESET low at the operating point clears the flip-flops, and SW high holds the reset latches clear, so no reset
* current is steered to VC. SW falls after the release at 10 us, and its rise at 20 us sets Q1, so Icp flows into
* VC. The SW fall at 215 us sets Q2, so Ims flows out of VC while the comparator reads it above Vr. Vsen moves from
* 0.5 to 1.1 V at 80 us.
Vsw sw 0 pwl(0 {vdd} 15u {vdd} 15.1u 0 20u 0 20.1u {vdd} 215u {vdd} 215.1u 0)
Vreset reset 0 pwl(0 0 10u 0 10.1u {vdd})
Vsen vsen 0 pwl(0 0.5 80u 0.5 85u 1.1)

* A shunt of 1e-15 S on every node keeps finite the Newton pass that ngspice runs where gmin stepping stalls. On
* SKY130 a mismatch sample could otherwise throw a node between two poly resistor segments past 1e150 V, where the
* resistor's expression overflows and ngspice reports an error.
.option klu noopiter itl2=10 gshunt=1e-15 method=gear trtol=1 reltol=1e-4
.control
tran 100n 340u 0 2u
let half = v(vdd)[0] / 2

* STATES
* GEOUT must be low until the SW fall and high after it, as in a conversion.
let early = (time le 210e-6) * (v(geout) gt half)
let late = (time ge 225e-6) * (v(geout) lt half)
if vecmax(early) > 0 or vecmax(late) > 0
  echo "GEOUT does not rise at the SW fall, so the mc bench prints no figure"
  quit 1
end

* CURRENTS
* The current that the channel drives into VC flows on into the held source. Each current is averaged over the last
* part of its hold, once the steering and the V-I loop have settled.
let into_vc = i(vforce)
meas tran icp_low avg into_vc from=50u to=80u > /dev/null
meas tran icp_high avg into_vc from=130u to=168u > /dev/null
meas tran charging avg into_vc from=185u to=210u > /dev/null
meas tran ims_high avg into_vc from=230u to=250u > /dev/null
meas tran discharging avg into_vc from=265u to=290u > /dev/null
meas tran ims_low avg into_vc from=320u to=340u > /dev/null
let ims_high = -ims_high
let ims_low = -ims_low
let c_on = (icp_high - charging) / 1e3
let c_off = (discharging + ims_high) / 1e3
if icp_low <= 0 or icp_high <= icp_low or ims_low <= 0 or ims_high <= 0
  echo "the currents into VC are not a charge rising with Vsen and a discharge, so the mc bench prints no figure"
  quit 1
end
if c_on <= 0 or c_off <= 0
  echo "the ramp of VC draws no charge in one of the states, so the mc bench prints no figure"
  quit 1
end

* SLOPE
let low_us = 0.5e-3 * icp_low * c_off / (ims_low * c_on) * 1e6
let high_us = 0.5e-3 * icp_high * c_off / (ims_high * c_on) * 1e6
let slope_us_per_mv = (high_us - low_us) / 600
let icp_low_na = icp_low * 1e9
let icp_high_na = icp_high * 1e9
let ims_low_na = ims_low * 1e9
let ims_high_na = ims_high * 1e9
let c_on_pf = c_on * 1e12
let c_off_pf = c_off * 1e12
echo "slope_us_per_mv = $&slope_us_per_mv"
echo "width_low_us = $&low_us"
echo "width_high_us = $&high_us"
echo "icp_low_na = $&icp_low_na"
echo "icp_high_na = $&icp_high_na"
echo "ims_low_na = $&ims_low_na"
echo "ims_high_na = $&ims_high_na"
echo "c_on_pf = $&c_on_pf"
echo "c_off_pf = $&c_off_pf"
.endc
.end

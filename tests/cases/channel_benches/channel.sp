.subckt pwm_channel VDD VSS VSEN RESET SW GEOUT

* LOGIC LEVELS
* Each level is linear over the middle tenth of the swing, so an edge that ramps evenly switches at its midpoint.
* Below 1 V of supply the levels read the swing of 1 V, so a ramp from 0 V divides by no zero.
Bswing swing VSS v=max(v(VDD), 1)
Brun run VSS v=min(max((v(RESET) - v(swing) / 2) / (0.1 * v(swing)) + 0.5, 0), 1)
Bhigh swhigh VSS v=min(max((v(SW) - v(swing) / 2) / (0.1 * v(swing)) + 0.5, 0), 1)
Bu u VSS v=v(VSEN) - 0.8

* STARTED LATCH
* As Q1, it is set by an SW rise after RESET rises, not by SW already high when RESET rises: ARMED is set by SW low
* while RESET is high.
Carmed armed VSS 1n
Barmed VSS armed i=1e-3 * v(run) * (1 - v(swhigh)) * (1 - v(armed)) - 0.1 * (1 - v(run)) * v(armed)
Cstarted started VSS 1n
Bstarted VSS started i=1e-3 * v(run) * v(swhigh) * (v(armed) > 0.5) * (1 - v(started)) - 0.1 * (1 - v(run)) * v(started)

* TIME SINCE THE SW FALL
* V(age) counts 1 V a millisecond of SW low after the start and holds through later SW high phases. It reads the
* latch through a threshold, because the latch's microvolts at rest would add up to a discharge during the charge.
Cage age VSS 1n
Bage VSS age i=1e-6 * (v(started) > 0.5) * (1 - v(swhigh)) * v(run) - 0.1 * (1 - v(run)) * v(age)

* PULSE START
* The enable ramps evenly from half the start delay to one and a half times it, so GEOUT rises at the start delay
* itself, sampled on either side.
Bdelay delay VSS v=1e3 * ({delay0} + {delay1} * v(u))
Benable enable VSS v=min(max((v(age) - v(delay)) / v(delay) + 0.5, 0), 1)

* CHARGE NODE
* The charge lifts Vc by ramp times the width in one SW high time of 0.5 ms, and the discharge at ramp from the SW
* fall takes the width, so GEOUT is high for the width less the start delay. RESET low pulls Vc to Vr, and the
* discharge stops at bottom from Vr. The slope term follows the supply by slope_vdd1 and slope_vdd2 (per V and per
* V^2 from 3.3 V), and the width follows the temperature by temp1 and temp2 (s per C and per C^2 from 27 C).
* Until 3.75 ms the width is longer by first_low below 0.8 V and by first_high above it, and until 2.5 ms RESET
* pulls Vc to rest0 above Vr, for the first conversion of the startup bench. VBG moves by vbg_vdd per V and by
* vbg_temp per C, as fractions.
Bdv dv VSS v=v(VDD) - 3.3
Bwidth width VSS v={width0} + v(u) * ({width1} * (1 + {slope_vdd1} * v(dv) + {slope_vdd2} * v(dv) * v(dv))
+ + v(u) * ({width2} + v(u) * {width3})) + {temp1} * (temper - 27) + {temp2} * (temper - 27) * (temper - 27)
+ + (time < 3.75m) * ({first_low} * (v(u) < 0) + {first_high} * (v(u) > 0))
Bvr vr VSS v=0.8
Bvbg vbg VSS v=1.2 * (1 + {vbg_vdd} * v(dv) + {vbg_temp} * (temper - 27))
Brest rest VSS v=v(vr) + {rest0} * (time < 2.5m)
Cp vc VSS 1n
Bcharge VSS vc i=1n * {ramp} * (v(width) / 0.5m * v(run) * v(swhigh) * (v(age) < 1e-4)
+ - min(v(age) / 1e-6, 1) * min(max((v(vc) - v(vr) - {bottom}) / 0.01, 0), 1)) - 1e-3 * (1 - v(run)) * (v(vc) - v(rest))

* COMPARATOR
* Linear over 10 us of the ramp around its trip, which lies lag after Vc crosses Vr.
Bcompare compare VSS v=max(min((v(vc) - v(vr) + {ramp} * {lag}) / ({ramp} * 10u) + 0.5, 1), {stuck})

* OUTPUT
Bpulse pulse VSS v=v(compare) * ({swapped} * v(started) + (1 - {swapped}) * v(enable))
+ * (abs(v(VSEN) - {missing}) > 0.05)
Bout GEOUT VSS v=v(VDD) * ({inverted} + (1 - 2 * {inverted}) * v(pulse))

* SUPPLY
Bsupply VDD VSS i={idd0} + {idd1} * v(u)
.ends

channel comparator alone: delay at 1 mV overdrive after a 10 mV step through Vr, in both senses

* The reference module gives Vr and the PB line, with its current outputs held at their levels in the channel. INN
* (Vc in the channel) starts 10 mV above Vr, steps to 1 mV below it at 100 us and back to 1 mV above it at 200 us.
* The falling trip is the one that ends a pulse. OUT is loaded by the sequencer's gates, about 20 fF.
Vdd vdd 0 {vdd}
Vss vss 0 0
xref vdd vss vbg vr ims ios ipre idis pb nb reference
Eims hold_ims 0 vr 0 1
Vims hold_ims ims 0
Vios ios 0 0.8
Vipre ipre 0 1.3
Vidis idis 0 0.9

Vstep over 0 pwl(0 10m 100u 10m 100.01u -1m 200u -1m 200.01u 1m)
Einn inn 0 vol='v(vr) + v(over)'
xdut vdd vss vr inn out outb pb comparator
Cout out vss 20f

.nodeset v(vbg)=1.2 v(xref.a)=0.7 v(xref.b)=0.7
.option klu noopiter itl2=10 method=gear reltol=1e-4
.control
tran 1n 300u 0 20n
let half = v(vdd)[0] / 2

* Measures go to /dev/null, because every printed name = number line is a figure. A failed measure leaves the
* value of -1 set before it.
let start_high = -1
let fall_at = -1
let rise_at = -1
meas tran start_high find v(out) at=99u > /dev/null
if start_high < half
  echo "OUT is not high with INN 10 mV above Vr, so the step bench prints no figure"
  quit 1
end
meas tran fall_at when v(out)=$&half fall=1 from=100u to=200u > /dev/null
meas tran rise_at when v(out)=$&half rise=1 from=200u to=300u > /dev/null
if fall_at < 0 or rise_at < 0
  echo "OUT does not follow a 1 mV overdrive within 100 us, so the step bench prints no figure"
  quit 1
end
let delay_fall_us = (fall_at - 100.005e-6) * 1e6
let delay_rise_us = (rise_at - 200.005e-6) * 1e6
echo "delay_fall_us = $&delay_fall_us"
echo "delay_rise_us = $&delay_rise_us"
.endc
.end

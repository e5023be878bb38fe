tgate on-resistance at mid-rail and at 0.8 V, and off leakage at 125 C

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Venb enb 0 0

* ON AT MID-RAIL AND AT 0.8 V
* A and B sit 0.5 mV either side of the level, so each switch carries tens of nA, as in the channel.
Vmid_a mid_a 0 {vdd / 2 + 0.5e-3}
Vmid_b mid_b 0 {vdd / 2 - 0.5e-3}
xmid mid_a mid_b en enb vdd vss tgate
Vlow_a low_a 0 0.8005
Vlow_b low_b 0 0.7995
xlow low_a low_b en enb vdd vss tgate

* OFF, A AT 0.8 V AND B AT 1.6 V
Voff_a off_a 0 0.8
Voff_b off_b 0 1.6
xoff off_a off_b vss vdd vdd vss tgate

.control
op
let ron_mid_kohm = 1e-6 / i(vmid_b)
let ron_low_kohm = 1e-6 / i(vlow_b)
echo "ron_mid_kohm = $&ron_mid_kohm"
echo "ron_low_kohm = $&ron_low_kohm"

* Leakage is read at 125 C whatever the corner's temperature. A positive figure is drawn out of the node on A.
option temp=125
op
let leak_a_pa = -i(voff_a) * 1e12
echo "leak_a_pa = $&leak_a_pa"
.endc
.end

Design notes
============

Mirror unit
-----------

The 1:20 mirrors of the channel are sized from the kits' threshold mismatch, not from their nominal currents. A
unit is a stack of S devices of W/L in series. For a mirror of N input units to one output unit the ratio spreads by

.. math::

   \sigma = \sqrt{\sum_{k=1}^{S} w_k^2} \; \frac{A_{VT}}{\sqrt{WL}} \; \sqrt{1 + 1/N}

with A_VT the threshold mismatch of one device and w_k the relative change of the unit's current for a threshold
shift of device k. In a saturated stack the drain-end device, with the least inversion charge, weighs about three
times the source-end one, so the unit matches like fewer devices than it holds. The weights sum to the
stack's gm/Id, and for a single device the formula is the usual gm/Id times A_VT over the root of the area.

``fieldsense/sizing.py`` takes the weights from an EKV model and picks, for each kit, the unit of the fewest devices
in series whose ratio sigma meets 0.45 % at 10 nA a unit, and of those the unit of least gate area. A 1:20 mirror of
the channel carries 10 to 70 nA a unit (the charge mirror from Vsen 0.5 to 1.1 V, the Ims sink at 50 nA), and gm/Id
and with it the spread are highest at the least current. The design review of this sizing (finding L1) showed
that the channel needs the matching elsewhere: the Ims sink runs at 50 nA only, and the 10 nA error reaches the
slope with a weight of 10/60. The library cell keeps the 10 nA sizing that its Monte Carlo rows hold, and the
channel's hand analysis sizes its own two mirrors against the slope budget. The target leaves about 10 % of the 0.5 % budget of each
mirror for the scatter of a 30-sample estimate. Depth comes before area because every channel bench simulates each
device of both mirrors, so the stack depth sets the simulation cost of a conversion. Widths run from 1 to 5 um and
lengths up to the longest that the models take. The depth is a size of the unit subcircuit, written
``stack={mirror_stack}`` in the kit-neutral netlist and written out as devices in series in each kit netlist, so
both kits keep one topology and one placement.

The SKY130 length limit is 20 um. The combined models under ``libs.tech/combined``, which signoff simulates, bin
nfet_g5v0d10v5 and pfet_g5v0d10v5 only up to 20.2 um, and a 50 or 100 um device stops ngspice with "could not find a
valid modelname". The discrete model files under ``libs.tech/ngspice`` do bin lengths up to 100 um, but we size to
the models that sign-off uses. SG13G2's hv PSP models are used up to 10 um.

EKV fit
~~~~~~~

The slope factor and the specific current per square of each kind are fitted to two gm/Id points of ngspice at
50 nA, tt, 27 C. The first is a diode-connected 5/20 device, the second a stack of twelve long nhv devices. On
SG13G2 the 5/20 point lies past the models' 10 um, but two 5/10 devices in series sit within 3 mV of the same gate
voltage. The phv slope factor of SG13G2 is 1 + gmb/gm at the first point.

.. list-table::
   :header-rows: 1

   * - fit point
     - SKY130
     - SG13G2
   * - 5/20 nhv, diode
     - 17.2 /V
     - 17.6 /V
   * - 5/20 phv, diode
     - 14.4 /V
     - 12.7 /V
   * - twelve nhv in series
     - 4.67 /V (1/11 um each)
     - 5.29 /V (1/10 um each)
   * - slope factor nhv, phv
     - 1.41, 1.35
     - 1.43, 1.49
   * - specific current per square nhv, phv
     - 192 nA, 80 nA
     - 231 nA, 74 nA

Units
~~~~~

The hand figures below come from ``fieldsense/sizing.py``. The ngspice weights come from ``benches/stack_weights.sp``
as ``tests/test_sizing.py::test_stack_weights_against_ngspice`` runs it (1 mV gate offsets at 50 nA, tt, 27 C).
Device counts and areas come from ``signoff run signoff/channel_<kit>.toml --only drc,lvs,pex`` at commit 91bc1cc.

.. list-table::
   :header-rows: 1

   * - figure
     - SKY130
     - SG13G2
   * - A_VT of nhv
     - 8.2 mV um
     - 7.0 mV um
   * - unit
     - 9 x 5/19 um, cascode 5/2 um
     - 15 x 5/10 um, cascode 5/2 um
   * - weight of the source-end device, hand and ngspice
     - 0.58 and 0.62 /V
     - 0.40 and 0.41 /V
   * - weight of the drain-end device, hand and ngspice
     - 1.93 and 1.79 /V
     - 1.32 and 1.42 /V
   * - gm/Id of the stack, hand and ngspice
     - 8.73 and 8.74 /V
     - 9.79 and 9.36 /V
   * - ratio sigma at 10 nA, hand
     - 0.45 %
     - 0.43 %
   * - ratio sigma at 50 nA, hand
     - 0.27 %
     - 0.28 %
   * - devices in mirror_1to20
     - 230
     - 368
   * - mirror_1to20 area
     - 32,339 um2
     - 30,379 um2
   * - pair_cc area
     - 408 um2
     - 588 um2
   * - ring_p area
     - 134 um2
     - 127 um2

Until commit e82faf0 the unit was sized at 50 nA to 0.4 %, which gave 6 x 3/20 um (SKY130) and 10 x 4/10 um
(SG13G2), with 161 and 253 devices and areas of 15,089 and 18,245 um2. Its Monte Carlo missed the 0.5 % budget at
10 nA on SKY130 (next section), so the sizing moved to the least current. The new units take about twice the area
and 43 % (SKY130) and 45 % (SG13G2) more devices. Before that, the first units were 14 x 1/10 um and 14 x 1/9 um with
345 devices in each mirror.

Monte Carlo of the library
--------------------------

The mismatch rows of our own configuration hold each 1:20 mirror ratio to 0.5 % and each resistor ratio to 0.2 % at
1 sigma, the budget entries of the architecture. Each row takes seeds 1 to 30 of the kit's mismatch models at tt
(tt_mm on SKY130, mos_tt_mismatch and res_typ_mismatch on SG13G2) on the extracted test cell, and is judged as
sigma over mean. ``make check-matching`` then compares each measured sigma with its hand figure from
``fieldsense/sizing.py`` and fails where they differ by more than a factor of 2 either way.

Mirror ratio
~~~~~~~~~~~~

``benches/mirror_mc.sp`` drives IN with 0.2, 1.0 and 1.4 uA, so 10, 50 and 70 nA a unit, and holds OUT at V(IN) so
that input and output units see the same terminal voltages. VCASC tracks V(IN) + 0.2 V, as finding C6 asks of the
reference module. It prints 20 Iout/Iin. The figures come from ``signoff sim signoff/channel_<kit>.toml mirror_mc
--samples 30 --corner tt``. The first attempt is the unit sized at 50 nA, at commit e82faf0 with the bench of commit
91bc1cc. The second is the unit sized at 10 nA, at commit 91bc1cc.

.. list-table::
   :header-rows: 1

   * - kit and unit
     - 10 nA, measured and hand
     - 50 nA, measured and hand
     - 70 nA, measured and hand
   * - SKY130, 6 x 3/20 um (first)
     - 0.713 % and 0.660 %
     - 0.428 % and 0.394 %
     - 0.373 % and 0.345 %
   * - SKY130, 9 x 5/19 um (second, built)
     - 0.464 % and 0.446 %
     - 0.306 % and 0.272 %
     - 0.273 % and 0.240 %
   * - SG13G2, 10 x 4/10 um (first)
     - 0.495 % and 0.613 %
     - 0.329 % and 0.399 %
     - 0.298 % and 0.356 %
   * - SG13G2, 15 x 5/10 um (second, built)
     - 0.448 % and 0.431 %
     - 0.271 % and 0.275 %
     - 0.242 % and 0.244 %

The first SKY130 unit missed the 10 nA row. The first SG13G2 unit met it only through the scatter of seeds 1 to 30,
since its hand figure is 0.61 %. The review of the per-kit units had run 200 seeds on the first units at 50 nA and
got 0.389 % and 0.373 % against 0.394 % and 0.399 % by hand, while its seeds 1 to 30 alone gave 0.498 % and 0.329 %.
A 30-sample estimate is therefore worth about 13 % (finding R7), which the 0.45 % target leaves room for. The second
units meet every row in both kits, with the least margin at 10 nA on SKY130 (0.464 % against 0.5 %).

Resistor ratio
~~~~~~~~~~~~~~

``benches/res_mc.sp`` holds 0.8 V across R1, about mid-scale Vsen, and 1.2 V across R2 and R3, about VBG, with each
string's lower end and the substrate at 0 V, and prints R2/R1 and R3/R1 from the currents. Both kits' statistical
models hold resistor mismatch. On SKY130 it is the body term of res_xhigh_po, 4.64 % um over the root of w l
(models_global.spice), and on SG13G2 the r3_cmc local variation of rppd, 1.5 % um on the sheet and 0.01 um^1.5 on
each of w and l (resistors_mod_mismatch.lib). The hand figure takes the unit's sigma over the root of each string's
count, so R2/R1 spreads by the unit's sigma times the root of 1/12 + 1/5. The unit sigma is 0.23 % on SKY130 and
0.21 % on SG13G2, where the width term is nearly as large as the sheet term.

Library by kit
~~~~~~~~~~~~~~

The measured sigmas come from ``signoff sim signoff/channel_<kit>.toml mirror_mc res_mc --samples 30 --corner tt``
on the extracted cells, the mirror at commit 91bc1cc and the resistors at commit 52abe0e. ``signoff run`` gives
the same figures in CI, since the seeds are fixed. The hand sigmas come from ``python -m fieldsense.matching``, and
the areas from ``signoff run signoff/channel_<kit>.toml --only drc,lvs,pex`` at commit 94df0a6.

.. list-table:: SKY130
   :header-rows: 1

   * - test cell
     - unit
     - figure
     - measured sigma
     - hand sigma
     - area
   * - mirror_1to20
     - 9 x 5/19 um nhv, cascode 5/2 um
     - ratio at 10 nA
     - 0.464 %
     - 0.446 %
     - 32,339 um2
   * -
     -
     - ratio at 50 nA
     - 0.306 %
     - 0.272 %
     -
   * -
     -
     - ratio at 70 nA
     - 0.273 %
     - 0.240 %
     -
   * - res_ratio
     - res_xhigh_po 2.85/139.63 um, 100 kOhm
     - R2/R1
     - 0.122 %
     - 0.124 %
     - 17,348 um2
   * -
     -
     - R3/R1
     - 0.113 %
     - 0.120 %
     -
   * - cap_array
     - cap_mim_m3_1 9.85 x 9.85 um, 225 units
     -
     -
     -
     - 42,329 um2
   * - tgate
     - nhv and phv 1/0.5 um
     -
     -
     -
     - 72 um2
   * - pair_cc
     - phv 4/1 um
     -
     -
     -
     - 408 um2
   * - ring_p
     - nhv 2/1 um
     -
     -
     -
     - 134 um2

.. list-table:: SG13G2
   :header-rows: 1

   * - test cell
     - unit
     - figure
     - measured sigma
     - hand sigma
     - area
   * - mirror_1to20
     - 15 x 5/10 um nhv, cascode 5/2 um
     - ratio at 10 nA
     - 0.448 %
     - 0.431 %
     - 30,379 um2
   * -
     -
     - ratio at 50 nA
     - 0.271 %
     - 0.275 %
     -
   * -
     -
     - ratio at 70 nA
     - 0.242 %
     - 0.244 %
     -
   * - res_ratio
     - rppd 0.5/196.645 um, 100 kOhm
     - R2/R1
     - 0.106 %
     - 0.111 %
     - 5,454 um2
   * -
     -
     - R3/R1
     - 0.090 %
     - 0.107 %
     -
   * - cap_array
     - cmim 11.5 x 11.5 um, 225 units
     -
     -
     -
     - 52,658 um2
   * - tgate
     - nhv and phv 1/0.5 um
     -
     -
     -
     - 90 um2
   * - pair_cc
     - phv 4/1 um
     -
     -
     -
     - 588 um2
   * - ring_p
     - nhv 2/1 um
     -
     -
     -
     - 127 um2

Cascode bias
------------

VCASC sets the drain of each unit's stack, so it must be high enough to keep the stack saturated and low enough to
keep the cascode device saturated at the lowest output voltage. The window below is the range of VCASC in which the
ratio of ``mirror_1to20`` stays within 0.1 % of its flat value over Vout 0.8 to 1.9 V, with 1 uA into IN (50 nA a
unit). The flat value is the ratio with OUT held at V(IN), where input and output units see the same terminal
voltages. VCASC never exceeds the corner's supply, so a window that holds up to the supply ends there.

The figures come from ``signoff sim signoff/channel_<kit>.toml mirror_vcasc --corner <corner>`` on the extracted
mirror of the units as built, at commit 91bc1cc. The bench sweeps VCASC from 0.4 to 3.6 V in 50 mV steps and Vout
in 20 mV steps, and ``python -m fieldsense.studies vcasc`` finds the window, so each edge is known to 50 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - SKY130 window
     - SKY130 V(IN)
     - SG13G2 window
     - SG13G2 V(IN)
   * - tt
     - 0.90 to 3.30 V (supply)
     - 1.000 V
     - 0.80 to 3.30 V (supply)
     - 0.743 V
   * - ss_cold
     - 1.00 to 2.70 V (supply)
     - 1.077 V
     - 0.90 to 2.70 V (supply)
     - 0.836 V
   * - ss_hot
     - 0.85 to 2.70 V (supply)
     - 0.932 V
     - 0.75 to 2.70 V (supply)
     - 0.719 V
   * - ff_cold
     - 0.95 to 3.60 V (supply)
     - 1.035 V
     - 0.80 to 2.45 V
     - 0.734 V
   * - ff_hot
     - 0.80 to 3.60 V (supply)
     - 0.888 V
     - 0.65 to 3.60 V (supply)
     - 0.619 V

By the ratio alone, the reference module must deliver VCASC between 1.00 and 2.70 V on SKY130 and between 0.90 and
2.45 V on SG13G2 at every locked corner. The ratio holds well past the point where the input cascode leaves
saturation, because the long stack alone holds it. Below the window the stack is not saturated, and above it the
cascodes are no longer saturated, so the stack drains follow Vout. The reference module therefore derives VCASC
from a replica that tracks V(IN), the gate voltage of the stack (finding C6), and the Monte Carlo bench holds VCASC
at V(IN) + 0.2 V. At ss_cold the lower edge lies 77 mV below V(IN) on SKY130 and 64 mV above it on SG13G2.

The first units (6 x 3/20 um and 10 x 4/10 um, at commit 418a21f) gave narrower windows, 1.10 to 2.70 V on SKY130 and
0.90 to 2.00 V on SG13G2. For them the design review found that keeping both cascodes saturated at every corner
narrows the window to 1.06 to 1.70 V and 0.86 to 0.96 V. That saturation window has not been worked out again for the
units as built.

Cost of a conversion
--------------------

Every channel bench simulates both mirrors, so their device count sets the cost of a conversion. We time a 4 ms
transient of the extracted ``mirror_1to20`` with ``benches/mirror_cost.sp``. It holds 1 uA into IN and VCASC at
1.5 V and drives OUT through one conversion of Vc (rest at 0.8 V, charge to 1.6 V while SW is high, discharge at the
Ims rate), with the 1 kHz SW edges as breakpoints. The step cap is 1 us or 2 us with ngspice's error control, as the
channel benches will use. ``python -m fieldsense.studies cost`` divides ngspice's analysis time by the simulated
milliseconds.

With ngspice's default sparse solver a cold SG13G2 run costs about 13 times a warm one, because most of its time
goes into refactoring the matrix. KLU removes that, so the cost bench solves with ``.option klu``, and the channel
benches must do the same.

The figures are seconds of analysis per simulated millisecond, from
``signoff sim signoff/channel_<kit>.toml mirror_cost --corner <corner> --at tmax=<cap>``, one ngspice thread, three
runs at a time on this 8-core machine. Repeated runs of one deck differ by up to 20 %, and more when the machine is
busy. For the units as built (230 devices on SKY130, 368 on SG13G2) the runs are at commit 91bc1cc, with KLU and the
2 us cap, while three other workers shared the machine.

.. list-table::
   :header-rows: 1

   * - corner
     - SKY130 KLU, 2 us
     - SG13G2 KLU, 2 us
   * - tt
     - 0.49
     - 1.87
   * - ss_cold
     - 0.58
     - 1.87
   * - ss_hot
     - 0.46
     - 2.05
   * - ff_cold
     - 0.53
     - 2.07
   * - ff_hot
     - 0.50
     - 1.98

The first units (161 and 253 devices) were timed with the default solver at commit 984670e and with KLU at commit
c866686 (the same deck with ``.option klu``). In those runs the SKY130 tt run at 2 us read 0.54 against 0.34 to 0.37
at every other corner.

.. list-table::
   :header-rows: 1

   * - corner
     - SKY130 default, 2 us
     - SKY130 KLU, 1 us
     - SKY130 KLU, 2 us
     - SG13G2 default, 2 us
     - SG13G2 KLU, 1 us
     - SG13G2 KLU, 2 us
   * - tt
     - 0.37
     - 0.68
     - 0.54
     - 1.44
     - 2.47
     - 1.66
   * - ss_cold
     - 0.36
     - 0.72
     - 0.34
     - 19.95
     - 3.11
     - 1.58
   * - ss_hot
     - 0.35
     - 0.65
     - 0.34
     - 1.47
     - 2.67
     - 1.38
   * - ff_cold
     - 0.42
     - 0.91
     - 0.34
     - 17.78
     - 2.43
     - 1.19
   * - ff_hot
     - 0.38
     - 0.66
     - 0.34
     - 1.41
     - 2.66
     - 1.22

CI estimate
~~~~~~~~~~~

We take the channel as both 1:20 mirrors and about 100 other devices, with the PMOS mirror of the V-I converter
counted at the NMOS mirror's device count, and scale the cost per device from the mirror at the kit's slowest corner
with KLU and the 2 us cap. One kit's CI holds about 205 conversions of 4 ms (architecture, Budgets), 57 of them at
-40 C. Model loading, build, DRC, LVS and extraction come on top. Today's CI run without any channel bench takes
about 5 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - figure
     - SKY130, first unit
     - SKY130, as built
     - SG13G2, first unit
     - SG13G2, as built
   * - channel devices
     - 422
     - 560
     - 606
     - 836
   * - s per conversion, KLU, 2 us cap
     - 5.6
     - 5.7
     - 15.9
     - 18.8
   * - core-seconds per kit, KLU, 2 us cap
     - 1,150
     - 1,160
     - 3,250
     - 3,860

With the units as built the benches of both kits take about 5,020 core-seconds, which is 10 minutes on 8 cores and
42 minutes on 2 cores, against 4,400 core-seconds for the first units. The SKY130 cost per device fell about as much
as its count rose, which is within the spread of repeated runs. SG13G2 costs three quarters of the budget, because
its PSP devices cost two to three times as much each and its unit holds fifteen devices against nine. With KLU and
the 1 us cap, measured only on the first units, the benches already took 67 minutes on 2 cores. With the default
solver the 57 cold SG13G2 conversions of the first units would have cost about 190 s each at 2 us.

Levers tried on SG13G2
~~~~~~~~~~~~~~~~~~~~~~

These attempts were made on the first units, before the sizing moved to 10 nA. Each was built with the named change
to ``fieldsense/cells.py`` (not committed), extracted with ``signoff extract`` and timed at tt with the default
solver, from commit 3206a93, in one sequence with the unit as built at commit 418a21f. The channel cost scales the mirror as in the CI estimate.

.. list-table::
   :header-rows: 1

   * - attempt
     - unit
     - mirror devices
     - s/ms, 1 us and 2 us cap
     - s per conversion, 1 us and 2 us cap
     - cost elsewhere
   * - as built (20 inputs, target 0.4 %)
     - 10 x 4/10 um
     - 253
     - 2.79 and 1.57
     - 26.7 and 15.1
     -
   * - ratio target 0.5 %
     - 8 x 4/10 um
     - 207
     - 2.00 and 1.58
     - 19.8 and 15.7
     - hand sigma 0.48 % a mirror, and the slope budget rises from 0.84 % to 0.92 % of the 1.0 % at 1 sigma
   * - 10 input units of 100 nA, target 0.4 %
     - 8 x 4/10 um
     - 117
     - 1.10 and 0.64
     - 12.6 and 7.3
     - k and kms become 1/10, so Icp and Cp double (about 90 pF, 0.05 mm2 more on SG13G2)
   * - 10 input units, target 0.5 %
     - 6 x 4/10 um
     - 91
     - 0.96 and 0.56
     - 11.9 and 7.0
     - both of the above
   * - KLU at the cold corners (table above)
     - 10 x 4/10 um
     - 253
     - 3.11 and 1.58 at ss_cold, against 19.95 at 2 us with the default solver
     - 29.7 and 15.9
     - none

The 2 us run of the 0.5 % attempt is no faster than the unit then built, which is within the spread of repeated runs.
No attempt brings SG13G2 to the 6 s per conversion of review finding R8. We take KLU and the 2 us step cap. Both kits
then fit the 60 minute budget on 2 cores by estimate, with the first units and with the units as built, and the other
levers would cost Cp area or MC margin. Sizing at 10 nA took the MC margin that the 0.5 % target would have spent. Finding C5 in the design review records this, and the width comparison against a 0.1 us run, which the
architecture asks for once outside CI, decides whether the 2 us cap holds.

Transmission gate
-----------------

The switches of the CDM carry the charge current (10 to 70 nA) and the Ims sink (50 nA) at all times, so their
on-resistance only sets a drop of a fraction of a millivolt. Their off leakage at 125 C flows into Cp, where it adds
to the 50 nA of the discharge. We characterise the extracted ``tgate`` with the study bench
``benches/tgate_ron.sp``. With EN high it holds A and B 0.5 mV either side of a level and reads the resistance from
the current, at mid-rail (half the corner's supply) and at 0.8 V. With EN low it holds A at 0.8 V and B at 1.6 V
and reads the current drawn out of the node on A. The on-resistance is taken at the corner's temperature, and the
leakage always at 125 C.

The figures come from ``signoff sim signoff/channel_<kit>.toml tgate_ron --corner <corner>`` at commit 55171d4.

.. list-table::
   :header-rows: 1

   * - figure
     - SKY130 tt
     - SKY130 ff_hot
     - SG13G2 tt
     - SG13G2 ff_hot
   * - on-resistance at mid-rail
     - 5.85 kOhm
     - 5.14 kOhm
     - 3.71 kOhm
     - 3.97 kOhm
   * - on-resistance at 0.8 V
     - 3.03 kOhm
     - 3.39 kOhm
     - 2.17 kOhm
     - 2.58 kOhm
   * - leakage out of A at 125 C
     - 4.62 pA
     - 4.32 pA
     - -5.64 pA
     - -8.20 pA

A negative leakage flows into the node on A. The largest, 8.2 pA, is 0.016 % of Ims and changes the 1.1 mV/us
discharge ramp of the 45 pF node by 0.18 uV/us. At 70 nA the largest on-resistance drops 0.41 mV.

At 0.8 V the PMOS sits below its threshold, so the NMOS alone conducts. The square law with mu Cox from the EKV fit
above, Ispec / (2 n Ut^2), and the threshold that the tt models report for the 1/0.5 um nhv device at that bias
(1.014 V on SKY130, 0.815 V on SG13G2) gives 3.30 kOhm and 2.46 kOhm, against 3.03 kOhm and 2.17 kOhm from the
bench at tt. The thresholds come from an ngspice operating point of one device, from a deck that the repository does
not keep. ``tests/test_tgate.py`` holds the bench figure to within a factor of 2 of the hand figure.

Channel: hand analysis
----------------------

The channel is sized by ``fieldsense/channel/hand_analysis.py``, whose figures
``python -m fieldsense.channel.hand_analysis --kit <kit>`` prints (the figures below are from commit d34628e, where
the module was ``fieldsense/sizing.py``). Every size of the reference module and the V-I converter comes from it, and
the kit-neutral netlists name the sizes only.

Ratios
~~~~~~

The width is

.. math::

   T_{pw} = T_{ch} \, k \, (V_{sen}/R_1 - I_{os}) / I_{ms}, \qquad I_{ms} = k_{ms} V_{BG}/R_2, \qquad I_{os} = V_{BG}/R_3

The bandgap core carries VBG/R2 in each branch (next section), so we take R3 = R2 and make Ios a one-to-one copy of
the core current. R3 then needs no string of its own, and Ios tracks Ims with the same copy. The offset
Vos = Ios R1 = VBG R1/R2 sets R1, and the slope Tch (k/kms) R2/(R1 VBG) then sets k.

.. list-table::
   :header-rows: 1

   * - quantity
     - rule
     - SKY130
     - SG13G2
   * - R2 = R3
     - 12 units of 100 kOhm
     - 1.200 MOhm
     - 1.200 MOhm
   * - R1
     - 12 x 0.4 V / VBG, rounded
     - 4 units, 400 kOhm
     - 4 units, 400 kOhm
   * - 1/kms
     - Ims near 50 nA
     - 20
     - 20
   * - 1/k
     - 20 Tch R2/(slope R1 VBG), the mean of both kits, rounded
     - 25
     - 25
   * - slope by hand
     - Tch (k/kms) R2/(R1 VBG)
     - 0.979 us/mV
     - 1.017 us/mV
   * - Tpw at 0.5 and 1.1 V
     -
     - 89 and 677 us
     - 108 and 718 us
   * - Isen
     - Vsen/R1
     - 1.25 to 2.75 uA
     - 1.25 to 2.75 uA
   * - Icp at 27 C
     - (Isen - Ios)/25
     - 9.1 to 69.1 nA
     - 10.7 to 70.7 nA
   * - Ims at 27 C
     - VBG/(20 R2)
     - 51.1 nA
     - 49.2 nA

One netlist serves both kits, so 1/k is one count. The exact values are 24.0 on SKY130 and 25.4 on SG13G2, and 25
leaves both slopes within 2.2 % of 1 us/mV.

Bandgap core
~~~~~~~~~~~~

The core is a current-mode (Banba) bandgap. Two PMOS copies on the gate line PBIAS feed node A, which holds one PNP
and R2 to ground, and node B, which holds R1b into eight PNPs and R2 to ground. The amplifier holds A and B equal,
so each branch carries

.. math::

   I_c = \frac{V_{EB}}{R_2} + \frac{V_T \ln 8}{R_{1b}} = \frac{V_{BG}}{R_2}, \qquad V_{BG} = V_{EB} + G \, V_T \ln 8,
   \qquad G = R_2/R_{1b}

so the core current is VBG/R2 itself, with R2 cut from the channel's unit resistor. The hand analysis models each
PNP by its card (saturation current, emission coefficient, beta and their temperature constants) and picks G so that
dVBG/dT is zero at 27 C, with the resistors as ngspice simulates them. On SKY130 that leaves out the card's TC
(finding L6), which makes the PTAT current of the emitters drift and opens the box to 0.77 % by hand at the same G.
We centre G on the models that sign-off simulates, and the silicon figure is kept here. R1b is one resistor of the
kit's width, sized to R2/G.

.. list-table::
   :header-rows: 1

   * - figure
     - SKY130
     - SG13G2
   * - PNP
     - pnp_05v5_W3p40L3p40
     - pnpMPA 2/2 um
   * - G = R2/R1b
     - 10.60
     - 9.02
   * - R1b
     - 2.85/158.11 um
     - 0.5/261.83 um
   * - VBG at 27 C
     - 1.2262 V
     - 1.1803 V
   * - VBG box over -40 to 125 C, as ngspice simulates the resistors
     - 0.41 %
     - 0.23 %
   * - VBG box with the SKY130 card's resistor TC, at the same G
     - 0.77 %
     - (the same, ngspice simulates the TC)
   * - amplifier offset at a 0.5 uA tail, 1 sigma
     - 0.475 mV
     - 0.529 mV

The amplifier's offset reaches VBG multiplied by G + 1, so its input pair is large: 106/20 um on SKY130 and
85/10 um on SG13G2, with its NMOS and PMOS mirrors of four 2/20 um (2/10 um) devices in series, for 0.45 % of VBG at
a tail of 0.5 uA, a quarter of what its tail draws at 3.6 V by hand (design review, B2). The
amplifier is a current-mirror OTA, whose output swings to within a saturation voltage of either rail, because PBIAS
sits between 1.1 V (ss, -40 C, 2.7 V) and 2.7 V (ff, 3.6 V), beyond the reach of a five-transistor stage with its
input near 0.7 V. Its tail is a long PMOS with its gate at VSS, two 0.42/20 um (0.3/10 um) devices in series. A tail copied from PBIAS, as first drawn, let the core
hold at a second operating point: with PBIAS at 0.69 V the tail ran at tens of microamperes, the amplifier's mirrors
fell into triode and its output could no longer pull PBIAS up (ngspice's operating point at tt found this state).

The start-up device pulls PBIAS down while node K is high. K is pulled up by a long PMOS with its gate at VSS and
pulled down by four NMOS devices whose gates are on VBG, so the start-up holds until VBG is up. With their gates on
the NB line, as first drawn, the start-up let go once the core carried a few nanoamperes, where the amplifier's
offset alone decides, and a slow supply ramp could leave VBG near 50 mV (design review, B1).

The core current is copied five times by the same unit: into node A and node B, into a 12-unit string whose top is
VBG and whose tap at 8 units is VR, into the Ims sink, and out as Ios. A further copy feeds the NB line, from which the
PB line, the fast-discharge current IDIS and the precharge current IPRE are made.

Ims sink and its cascode
~~~~~~~~~~~~~~~~~~~~~~~~

The copy for the sink enters the 1:20 NMOS cascode mirror through a string of two units, and the string's top is the
sink's cascode bias. VCASC is therefore V(IN) + VBG 2/12, about V(IN) + 0.2 V, tracking V(IN) over process and
temperature as finding C6 asks, with no replica and no further current.

Currents over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~

The SKY130 models leave out the TC of res_xhigh_po (finding L6), so ngspice holds every current of the channel flat
over temperature, while the card's TC of -2.47e-3/K moves them by -15 % and +28 %. The slope does not move, because
Icp and Ims scale alike, but the swing on Cp does. The table gives the swing on the model's 45 pF and on the
extracted Cp (47.56 pF on SKY130, 45.58 pF on SG13G2, finding L5), from ``python -m fieldsense.channel.hand_analysis --kit <kit>``.

.. list-table::
   :header-rows: 1

   * - kit, resistors
     - temperature
     - core current
     - Ims
     - Icp at 0.5 and 1.1 V
     - swing on 45 pF and on the extracted Cp
   * - SKY130, as simulated
     - -40, 27, 125 C
     - 1.019, 1.022, 1.018 uA
     - 51.0, 51.1, 50.9 nA
     - 9.2 to 69.2 nA at each
     - 0.77 and 0.73 V at each
   * - SKY130, card TC
     - -40 C
     - 0.863 uA
     - 43.2 nA
     - 7.9 to 58.9 nA
     - 0.65 and 0.62 V
   * -
     - 125 C
     - 1.307 uA
     - 65.4 nA
     - 11.5 to 88.1 nA
     - 0.98 and 0.93 V
   * - SG13G2 (simulated with its TC)
     - -40 C
     - 0.992 uA
     - 49.6 nA
     - 10.8 to 71.4 nA
     - 0.79 and 0.78 V
   * -
     - 125 C
     - 0.962 uA
     - 48.1 nA
     - 10.5 to 69.3 nA
     - 0.77 and 0.76 V

The headroom cases below are worked to the top of the widest swing, Vr + 0.98 V on SKY130.

Mirror units
~~~~~~~~~~~~

Each mirror of the channel is sized on its weight in the slope (finding L1), with the unit search of the library
(fewest devices in series, then least gate area), and with a bound on its gate voltage at ss, -40 C where headroom
asks for one. The gate voltage by hand is the cold threshold that the EKV constants give the kit's own 10/20 um
(SKY130) or 5/10 um (SG13G2) diode at 70 nA and 1 uA, within 30 mV, plus n Ut times the pinch-off level of the
device or stack taken as one device of its whole length. It gives 1.33 V for a 4-deep 10/20 um SKY130 phv at 70 nA,
against 1.335 V that the library's review simulated (finding L2).

- The Ims sink works at one current, 51 nA a unit, so its unit is sized there to 0.40 % (the review of the library
  measured 0.50 % on SKY130 for a unit sized to 0.45 %).
- The charge mirror's error reaches the two-point slope as (Ih e(Ih) - Il e(Il))/(Ih - Il), with Il and Ih the
  currents at 0.5 and 1.1 V. With the stack's weights this is a weighted sum of the same thresholds, so its sigma
  is the root sum of squares of (Ih wk(Ih) - Il wk(Il))/(Ih - Il) over the devices, times A_VT over the root of
  the area. It is sized to 0.45 %, with the gate voltage at 70 nA at most 2.7 - 1.1 - 0.3 = 1.3 V, so the follower
  keeps 0.3 V of Vds at Vsen 1.1 V, ss, -40 C and 2.7 V (finding L2).
- The core's copies carry 1 uA and are sized one to one to 0.2 %, with the gate voltage at most 1.6 V, so PBIAS stays
  above 1.1 V at ss, -40 C and 2.7 V.

.. list-table::
   :header-rows: 1

   * - unit
     - SKY130
     - SG13G2
   * - Ims sink, 1:20 at 51 nA
     - 6 x 3/20 um nhv, cascode 3/2 um, 0.39 %
     - 10 x 5/10 um nhv, cascode 5/2 um, 0.39 %
   * - charge mirror, 1:25 over 9 to 71 nA
     - 4 x 15/18 um phv, cascode 15/1 um, 0.43 % on the slope (0.76 % at 9 nA, 0.48 % at 69 nA), 1.29 V
     - 2 x 10/10 um phv, cascode 10/1 um, 0.43 % on the slope (0.65 % and 0.46 %), 0.86 V
   * - core copy, 1:1 at 1 uA
     - 4 x 20/20 um phv, 0.20 %, 1.58 V
     - 3 x 2/9 um phv, 0.19 %, 1.59 V

The charge mirror's cascode shares the stacks' gate line (a self-cascode). The cascode, W/1 um, is about 70 times
wider for its length than the stack, so it needs the less Vsg, and the difference, a few tenths of a volt that track
V(IN) over current, process and temperature, is what the stack keeps across it.

Mismatch budget
~~~~~~~~~~~~~~~

The slope Tch (k/kms) R2/(R1 VBG) spreads with each mirror, the copy of the core current into the sink, R2/R1 and
VBG. VBG spreads with the amplifier's offset and the copies' mismatch times G + 1, and with R2/R1b on its PTAT part.
The hand figures of ``python -m fieldsense.channel.hand_analysis --kit <kit>`` at 1 sigma:

.. list-table::
   :header-rows: 1

   * - entry
     - budget
     - SKY130
     - SG13G2
   * - charge mirror, on the slope
     - 0.5 %
     - 0.434 %
     - 0.431 %
   * - Ims sink at its current
     - 0.5 %
     - 0.391 %
     - 0.386 %
   * - core current into the sink
     - 0.3 %
     - 0.195 %
     - 0.189 %
   * - VBG
     - 0.5 %
     - 0.465 %
     - 0.458 %
   * - R2/R1
     - 0.2 %
     - 0.134 %
     - 0.120 %
   * - total
     - 1.0 %
     - 0.783 %
     - 0.771 %

The Monte Carlo of the slope comes with the channel's part 3.

Area and cost
~~~~~~~~~~~~~

The areas are estimates from the library as laid out: a MOS device takes its gate area times the ratio of
mirror_1to20's area to its gate area (1.63 on SKY130, 1.74 on SG13G2), or half a tgate's area where that is more; a
resistor takes its share of res_ratio; a PNP takes the generator's cell (13.4 x 13.4 um for pnp_05v5_W3p40L3p40 in
Magic, 7.9 x 6.4 um for pnpMPA 2/2 um in KLayout). Cp and the comparator's pair take their test cells' areas. The
cost of a conversion scales the extracted mirror's cost per device at the slowest corner with KLU and the 2 us cap
(0.58 and 2.07 s/ms for 230 and 368 devices). The figures come from ``python -m fieldsense.channel.hand_analysis --kit <kit>``.

.. list-table::
   :header-rows: 1

   * - block
     - SKY130 devices
     - SKY130 area
     - SG13G2 devices
     - SG13G2 area
   * - reference module
     - 280
     - 61,135 um2
     - 370
     - 34,225 um2
   * - V-I converter
     - 155
     - 55,219 um2
     - 99
     - 13,748 um2
   * - CDM
     - 319
     - 56,752 um2
     - 319
     - 70,492 um2
   * - comparator
     - 22
     - 1,464 um2
     - 22
     - 1,689 um2
   * - sequencer and output
     - 152
     - 5,472 um2
     - 156
     - 7,020 um2
   * - channel
     - 928
     - 180,042 um2
     - 966
     - 127,174 um2
   * - cost of a conversion at the slowest corner, scaled from the mirror
     - 9.4 s
     -
     - 21.7 s
     -
   * - one kit's CI, 205 conversions
     - 1,919 core-s
     -
     - 4,456 core-s
     -

Neither kit meets the 100,000 um2 stretch row by this estimate. On SKY130 the core's five 4 x 20/20 um copies, the
amplifier's 106/20 um pair, the charge mirror's 28 units of 4 x 15/18 um, 41 resistor units and Cp take most of
it, each for the matching of SKY130's PMOS (12 mV um) and the headroom bounds above. The device counts include the
289 capacitor units of Cp with its dummy ring and the 5 on the dummy node. The cost scaled from the mirror is several
times below what the transfer bench measures on the schematic (Cost of a conversion on the schematic, below),
because the channel's benches take far more time points than the mirror's 4 ms transient.

Reference module
----------------

The reference module (``netlists/reference.sp``, from ``fieldsense/channel/reference.py``) is the core above with its
amplifier, start-up and copies. Its ports:

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     -
   * - VBG
     - output
     - the core current into a 12-unit string, VBG at the top
   * - VR
     - output
     - the string's tap at 8 units, about 0.8 V, the comparator's threshold
   * - IMS
     - sink
     - VBG/(20 R2), the 1:20 cascode sink's output
   * - IOS
     - source
     - VBG/R2, into the top of R1
   * - IPRE
     - source
     - about 1 uA, the precharge of the reset sequence
   * - IDIS
     - sink
     - about 1 uA, the fast discharge of the reset sequence
   * - PB, NB
     - bias
     - gate lines of a phv and an nhv diode at about 1 uA, for the other blocks' current sources

The block is the subcircuit ``reference_core`` and the amplifier ``reference_ota``. The core's only loop closes
through the amplifier, whose inputs are gates, so ``benches/ref_loop.sp`` breaks it there with a large inductor and
injects through a large capacitor, and the break is exact.

V-I converter
-------------

The V-I converter (``netlists/vi_converter.sp``, from ``fieldsense/channel/vi_converter.py``) holds Vsen on the top of
R1 with a current-mirror OTA and an NMOS follower, 20/1 um, whose gate carries a 10/10 um nhv as the loop's
compensation. Ios enters at the top of R1, so the follower and the 25 input units of the PMOS mirror carry
Isen - Ios, and the one output unit gives Icp = (Isen - Ios)/25 at ICP. The architecture took Ios from the mirror's
input node instead. There the Ios copy sits between VDD and a node only one mirror Vsg below it, 0.5 V at ff, 125 C
on SG13G2, and the first schematic's copy fell into triode there, which raised Icp at 0.5 V from 12 to 21 nA and
bent the transfer. At the top of R1 the copy keeps VDD - 1.1 V or more.

The ports are VDD, VSS, VSEN (input), IOS (the top of R1, where the reference's Ios enters), ICP (the charge
current's output) and PB (the amplifier's bias line).

Headroom at ss, -40 C and 2.7 V, worked by hand at Vsen = 1.1 V and 69 nA a unit:

- The mirror's input node lies at VDD - Vsg = 2.7 - 1.29 V on SKY130 (2.7 - 0.86 V on SG13G2), so the follower keeps
  0.31 V (0.74 V) of Vds over the 1.1 V on its source.
- The follower's gate lies at Vsen plus its Vgs with the body effect, about 2.35 V on SKY130; the OTA's output
  reaches within a saturation voltage of VDD, about 2.5 V.
- Icp leaves the output unit at Vc, up to Vr + 0.98 V = 1.80 V on SKY130 with the card's TC. The stack and its cascode
  then share VDD - Vc = 0.90 V, of which the stack takes the difference of the two Vsg's and the cascode needs its
  own saturation voltage.

The measured figures are in the tables below.

Block benches by corner
-----------------------

Six study benches run on the schematics of both blocks, each with
``signoff sim signoff/channel_<kit>.toml BENCH --schematic --corner <corner>`` at commit d34628e, and the tables are
collected from the runs' figures. ``ref_dc`` holds IMS at VR, IOS at 0.8 V, IPRE at 1.3 V and IDIS at 0.9 V, sweeps
temperature from -40 to 125 C and steps the supply from 2.7 to 3.6 V. ``ref_startup`` starts the reference from a
100 us supply ramp and from 0 V with every node at 0 V, and from forced zero-current and high-current states.
``ref_loop`` breaks the core loop at the amplifier's inputs and steps the supply by 100 mV. ``vi_dc`` steps Vsen from
0.5 to 1.1 V in 25 points with ICP at 1.3 V, ``vi_loop`` breaks the V-I loop at the amplifier's input at Vsen 0.5 and
1.1 V and steps Vsen by 20 mV, and ``mirror_window`` gives the output range over which each mirror's current stays
within 0.1 % of its value with the output at the input's voltage. "failed" is a run that ngspice stopped, "not
printed" a figure that the bench refused (an unsettled start, or a window end that holds to the sweep's first step
of 0.1 V), and the Icp INL is in % of the span Icp(1.1 V) - Icp(0.5 V).

.. list-table:: SKY130
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VBG, V
     - 1.2353
     - 1.2309
     - 1.2326
     - 1.2301
     - 1.2326
   * - VBG box over -40 to 125 C, %
     - 0.393
     - 0.375
     - 0.375
     - 0.411
     - 0.411
   * - VBG over 2.7 to 3.6 V, %
     - 0.081
     - 0.081
     - 0.077
     - 0.084
     - 0.078
   * - VR, V
     - 0.824
     - 0.821
     - 0.822
     - 0.820
     - 0.822
   * - Ims, nA
     - 51.49
     - 44.60
     - 44.70
     - 60.31
     - 60.47
   * - Ims box over temperature, %
     - 0.430
     - 0.417
     - 0.417
     - 0.445
     - 0.445
   * - Ios, uA
     - 1.032
     - 0.895
     - 0.895
     - 1.209
     - 1.211
   * - IPRE, uA
     - 1.058
     - 0.896
     - 0.904
     - 1.251
     - 1.252
   * - IDIS, uA
     - 1.028
     - 0.890
     - 0.892
     - 1.203
     - 1.206
   * - supply current of the reference, uA
     - 9.80
     - 7.91
     - 7.84
     - 12.34
     - 11.55
   * - start-up from a 100 us ramp, us
     - 105
     - 112
     - failed
     - 104
     - failed
   * - start-up from 0 V, us
     - 63
     - 88
     - failed
     - 36
     - failed
   * - held in the zero-current or high-current state
     - 0
     - 0
     - failed
     - 0
     - failed
   * - core loop gain, dB
     - 64.4
     - 64.1
     - 60.2
     - 66.1
     - 60.8
   * - core loop crossing, kHz
     - 20.5
     - 15.3
     - 7.5
     - 38.3
     - 15.9
   * - core loop phase margin, degrees
     - 79.4
     - 80.6
     - 83.1
     - 77.0
     - 81.0
   * - VBG peak after a 100 mV supply step, mV
     - 7.02
     - 5.95
     - 1.46
     - 11.56
     - 1.85
   * - VBG settling to 0.1 %, us
     - 14.9
     - 17.4
     - 2.1
     - 10.7
     - 9.7
   * - Icp at Vsen 0.5 V, nA
     - 8.74
     - 7.62
     - 7.67
     - 10.49
     - 10.51
   * - Icp at Vsen 1.1 V, nA
     - 68.79
     - 59.83
     - 59.85
     - 81.17
     - 81.13
   * - Icp slope, nA/V
     - 100.08
     - 87.04
     - 86.97
     - 117.80
     - 117.69
   * - Icp INL, % of span
     - 0.0082
     - 0.0191
     - 0.0078
     - 0.0066
     - 0.0122
   * - largest forcing error, mV
     - 0.65
     - 1.53
     - 0.99
     - 0.77
     - 1.33
   * - least follower Vds, V
     - 1.046
     - 0.318
     - 0.564
     - 1.276
     - 1.514
   * - largest mirror Vsg, V
     - 1.154
     - 1.284
     - 1.037
     - 1.224
     - 0.986
   * - supply current of both blocks at 1.1 V, uA
     - 13.66
     - 11.22
     - 11.19
     - 16.88
     - 16.13
   * - V-I loop gain at 0.5 V, dB
     - 52.8
     - 53.5
     - 50.6
     - 54.2
     - 50.9
   * - crossing at 0.5 V, kHz
     - 666
     - 698
     - 447
     - 960
     - 608
   * - phase margin at 0.5 V, degrees
     - 78.8
     - 78.6
     - 79.9
     - 77.9
     - 79.3
   * - V-I loop gain at 1.1 V, dB
     - 56.8
     - 44.8
     - 50.2
     - 57.5
     - 56.8
   * - crossing at 1.1 V, kHz
     - 933
     - 908
     - 665
     - 1254
     - 911
   * - phase margin at 1.1 V, degrees
     - 75.8
     - 77.4
     - 76.7
     - 75.5
     - 74.9
   * - peak after a 20 mV Vsen step, mV
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - settling to 0.1 %, us
     - 1.61
     - 1.65
     - 1.96
     - 1.41
     - 1.61
   * - Ims sink window, low end, V
     - 0.36
     - 0.31
     - 0.42
     - 0.33
     - 0.44
   * - Ims sink window, high end, V
     - 3.30
     - 2.70
     - 2.70
     - 3.32
     - 3.43
   * - charge mirror window, low end, V
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
   * - charge mirror window, high end, V
     - 3.03
     - 2.46
     - 2.38
     - 3.36
     - 3.27

.. list-table:: SG13G2
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VBG, V
     - 1.1882
     - 1.1861
     - 1.1793
     - 1.1918
     - 1.1835
   * - VBG box over -40 to 125 C, %
     - 0.645
     - 0.576
     - 0.576
     - 0.697
     - 0.697
   * - VBG over 2.7 to 3.6 V, %
     - 0.064
     - not printed
     - 0.077
     - not printed
     - 0.078
   * - VR, V
     - 0.792
     - 0.791
     - 0.786
     - 0.795
     - 0.789
   * - Ims, nA
     - 49.51
     - 45.37
     - 43.79
     - 55.70
     - 53.70
   * - Ims box over temperature, %
     - 3.580
     - 3.511
     - 3.511
     - 3.630
     - 3.630
   * - Ios, uA
     - 0.990
     - 0.907
     - 0.876
     - 1.114
     - 1.074
   * - IPRE, uA
     - 1.002
     - 0.914
     - 0.882
     - 1.131
     - 1.090
   * - IDIS, uA
     - 0.990
     - 0.907
     - 0.876
     - 1.114
     - 1.075
   * - supply current of the reference, uA
     - 10.99
     - 9.23
     - 8.37
     - 13.83
     - 11.72
   * - start-up from a 100 us ramp, us
     - failed
     - failed
     - not printed
     - failed
     - 102
   * - start-up from 0 V, us
     - failed
     - failed
     - not printed
     - failed
     - 21
   * - held in the zero-current or high-current state
     - failed
     - failed
     - 1
     - failed
     - 0
   * - core loop gain, dB
     - failed
     - failed
     - failed
     - failed
     - not run
   * - core loop crossing, kHz
     - failed
     - failed
     - failed
     - failed
     - not run
   * - core loop phase margin, degrees
     - failed
     - failed
     - failed
     - failed
     - not run
   * - VBG peak after a 100 mV supply step, mV
     - failed
     - failed
     - failed
     - failed
     - not run
   * - VBG settling to 0.1 %, us
     - failed
     - failed
     - failed
     - failed
     - not run
   * - Icp at Vsen 0.5 V, nA
     - 10.44
     - 9.60
     - 9.61
     - failed
     - 11.79
   * - Icp at Vsen 1.1 V, nA
     - 70.41
     - 64.66
     - 63.04
     - failed
     - 77.04
   * - Icp slope, nA/V
     - 99.96
     - 91.76
     - 89.05
     - failed
     - 108.74
   * - Icp INL, % of span
     - 0.0031
     - 0.0019
     - 0.0071
     - failed
     - 0.0084
   * - largest forcing error, mV
     - 0.47
     - 0.22
     - 0.30
     - failed
     - 0.80
   * - least follower Vds, V
     - 1.478
     - 0.761
     - 0.965
     - failed
     - 1.947
   * - largest mirror Vsg, V
     - 0.722
     - 0.839
     - 0.635
     - failed
     - 0.553
   * - supply current of both blocks at 1.1 V, uA
     - 14.84
     - 12.74
     - 11.78
     - failed
     - 15.91
   * - V-I loop gain at 0.5 V, dB
     - 61.5
     - failed
     - 59.5
     - 62.7
     - 59.4
   * - crossing at 0.5 V, kHz
     - 578
     - failed
     - 400
     - 767
     - 464
   * - phase margin at 0.5 V, degrees
     - 75.9
     - failed
     - 77.6
     - 74.2
     - 77.1
   * - V-I loop gain at 1.1 V, dB
     - 65.6
     - failed
     - 62.3
     - 66.9
     - 65.1
   * - crossing at 1.1 V, kHz
     - 687
     - failed
     - 489
     - 889
     - 573
   * - phase margin at 1.1 V, degrees
     - 73.7
     - failed
     - 75.3
     - 72.2
     - 74.5
   * - peak after a 20 mV Vsen step, mV
     - 0.000
     - failed
     - 0.000
     - not printed
     - 0.000
   * - settling to 0.1 %, us
     - 1.71
     - failed
     - 2.22
     - not printed
     - 1.96
   * - Ims sink window, low end, V
     - 0.25
     - 0.21
     - 0.29
     - failed
     - 0.30
   * - Ims sink window, high end, V
     - 2.69
     - 2.66
     - 2.70
     - failed
     - 2.73
   * - charge mirror window, low end, V
     - not printed
     - not printed
     - 2.10
     - failed
     - 3.08
   * - charge mirror window, high end, V
     - 3.11
     - 2.55
     - 2.29
     - failed
     - 3.27


Three kinds of run failed. On SKY130 the start-up bench stops with "timestep too small" at both hot corners. On
SG13G2 the transients of the start-up and loop benches stop in the PNPs at the 2 us step cap at most corners, and the
vi_loop step at ss_cold (design review, B5); the review ran these at a 0.2 us cap and found the core settled within
123 us of a 100 us ramp and its loop at 47 to 72 degrees. The SG13G2 vi_dc and mirror_window runs at ff_cold did not
finish within signoff's 30 minutes. At SG13G2 ss_hot the start-up bench prints no start-up time and reports the core
held in one of the states it forces, which has not been examined yet.

The V-I loop's margin now lies between 72 and 80 degrees (it was 54 to 63 before the compensation grew), and the
SKY130 INL of Icp at ss_cold fell from 0.023 % to 0.019 % of span with the wider tail and pair. VBG moves by 0.08 %
or less over the supply range in both kits. The SG13G2 Ims box over temperature, 3.6 %, is the simulated TC of rppd
in VBG/R2, which Icp shares, so the slope does not see it. The charge mirror's window on SKY130 now holds down to
0.1 V at every corner. On SG13G2 at 125 C it still opens only above 2.10 V (ss_hot) and 3.08 V (ff_hot), against
1.89 and 2.88 V with the narrower cascode, because the current that rises at low output voltage is the output's
junction leakage to its n-well, which the wider cascode's drain adds to. The review put its cost at 0.012 % FS of
INL at ff_hot; the transfer bench of part 2 measures it.

Temperature shift at 0.8 V
--------------------------

With R3 = R2 the width is Tpw = Tch (k/kms)(3 Vsen/VBG - 1), with R2/R1 = 3, so at Vsen = 0.8 V a change of VBG by
1 % moves Tpw by 0.4 ms x 2.4/VBG x 1 %, 7.8 us on SKY130 and 8.1 us on SG13G2. Full scale is the slope times
600 mV, 587 us and 610 us, so the pulse moves 1.33 % FS per 1 % of VBG in both kits, and the 2 % FS of the
temp_shift row allows VBG to move 1.5 % from its value at 27 C. The box of VBG over -40 to 125 C bounds that move.

.. list-table::
   :header-rows: 1

   * - kit
     - VBG box, simulated
     - Tpw(0.8 V) shift by VBG alone
   * - SKY130, as ngspice simulates the resistors
     - 0.375 to 0.411 %
     - 0.55 % FS or less
   * - SKY130, the card's TC by hand at the same G
     - 0.77 %
     - 1.02 % FS or less
   * - SG13G2
     - 0.576 to 0.697 %
     - 0.93 % FS or less

The simulated boxes come from ``signoff sim signoff/channel_<kit>.toml ref_dc --schematic --corner <corner>`` at
commit d34628e over the five corners, and the hand figure from ``python -m fieldsense.channel.hand_analysis --kit sky130``. No corner
exceeds 1.5 %, so VBG alone leaves the temp_shift row met at every corner, with 0.5 % FS or more for the rest of the
channel (the mirrors' drift, the switches' leakage, the comparator). The review measured 0.47 % FS (SKY130) and
0.93 % FS (SG13G2, ff, 125 C) for this part of the channel. The whole shift is measured by the temperature bench of
part 3.

Charge/discharge module
-----------------------

The CDM (``netlists/cdm.sp``, from ``fieldsense/channel/cdm.py``) holds Cp, the library's ``cap_array``, from VC to
VSS. Four currents reach it: Icp from the V-I converter's output unit, the Ims sink, IPRE and IDIS. Each flows all
the time and is steered by a pair of library transmission gates, into VC while its control is high and otherwise
into a dummy node. A follower holds the dummy node at Vc, so a mirror output sees the same voltage whichever way its
current goes, and no output is ever switched against a rail.

.. list-table::
   :header-rows: 1

   * - current
     - control
     - on Cp during
   * - Icp
     - CHG
     - the charge, Q1 and not Q2
   * - Ims
     - DIS
     - the measured discharge, and the last step of the reset sequence
   * - IPRE
     - PRE
     - the precharge of the reset sequence
   * - IDIS
     - FAST
     - the fast discharge of the reset sequence

The follower is the V-I converter's OTA with its output tied to its inverting input, on a tail of two PB widths,
about 2 uA. The dummy node carries five of Cp's 225 units, about 1 pF. Without them the follower rang at about
15 MHz, because its only load was the off gates' drains. While a conversion runs, IPRE flows into the dummy node
and IDIS out of it, about 1 uA each, and with Icp and Ims the follower's output carries no more than about 0.15 uA.

The ports are VDD, VSS, VC, ICP, IMS, IPRE, IDIS, the four controls with their complements (CHG, CHGB, DIS, DISB,
PRE, PREB, FAST, FASTB) and PB.

Comparator
----------

The comparator (``netlists/comparator.sp``) takes Vr on INP and Vc on INN. Its preamplifier is the library's
``pair_cc``, 4/1 um phv devices in their guard ring, on a tail of two PB copies, with an nhv 2/4 um mirror load. A
second stage (an nhv 2/4 um on a PB copy) and two inverters follow, so OUT is high while Vc lies above Vr. There is
no hysteresis, so the rising and falling thresholds are one, and the falling trip that ends a pulse is the same
trip at which the reset sequence leaves Vc. Offset and delay at the trip therefore fall out of the width to first
order, because both ends of the measured discharge are the same falling crossing at the same slope.

``benches/comparator_step.sp`` is a study bench of the comparator alone with the reference module: INN steps from
10 mV above Vr to 1 mV below it and back to 1 mV above it. ``benches/comparator.sp`` measures the delay in the
channel, from Vc crossing Vr at the nominal discharge slope to the GEOUT fall into 1 pF.

Sequencer and output
--------------------

The sequencer (``netlists/sequencer.sp``) is static CMOS on the logic units (nhv 1/0.5 um, phv 2/0.5 um). Its two
flip-flops are master-slave on library transmission gates and run on two non-overlapping phases made from SW by
cross-coupled NORs with two inverters of delay. Q1 takes VDD at the SW rise, and Q2 takes Q1 at the SW fall, and
RESET low clears both. With plain complements of SW as the phases, both flip-flops were transparent for the clock
inverter's skew, and Q1's rise ran through to Q2 at the same edge.

.. list-table::
   :header-rows: 1

   * - signal
     - logic
   * - CHG
     - Q1 and not Q2 (MS1)
   * - DIS
     - comparator and (Q2 or L2)
   * - FAST
     - RESET low and not L1
   * - PRE
     - L1 and not L2, held off while RESET is high
   * - GEOUT
     - Q2 and comparator, through a 4/0.5 um and 8/0.5 um output stage

The reset sequence runs on a NAND latch, L1, and a flip-flop, L2, while RESET is low. FAST discharges Cp until the
comparator reads Vc below Vr, which sets L1. PRE then lifts Vc until the comparator's output rises, and that rise
clocks VDD into L2, which lets Ims take Vc back down to the falling trip, where the comparator ends DIS. Vc therefore
rests at the trip reached by Ims, whatever it was before. L2 is cleared with L1, and both are cleared while RESET
is high. RESET's rise clears L1 just before L2, and PRE would pulse in between, so PRE is gated with RESET. Before
that gate the pulse moved Vc by 2 mV. L2 runs on two non-overlapping phases made from COMP and COMPB, as Q1 and Q2
run on phases made from SW.

While RESET is low, each SW high phase holds L1 and L2 clear and keeps FAST off, so that no reset current reaches
Cp, and the sequence runs again from the SW fall. The last run before the release therefore sets where the
conversion starts. Until VBG is up, a weak pull-up against an nbias NMOS on VBG also holds the latches clear.

The start-up bench showed why both are needed. After a 100 us supply ramp from Vc = 0 V, the latches were released
while the comparator's bias was still coming up, and COMP rose for about 0.35 us with Vc at 0 V and Vr at 0.54 V.
L2 was then set by the level of L1 and COMP, and the slow fall of COMP that set L1 set L2 too, so PRE was skipped
and Vc stayed at 0 V. With L2 on the edge of COMP, the glitch still set it. A gate capacitor that delayed the
release by about 20 us let PRE run, but the sequence ended while the reference was settling, and Vr then rose from
0.815 to 0.824 V and left Vc 9 mV under the trip, about 1.4 % FS. That capacitor was removed again. The run from
the next SW fall starts with the reference settled, and the start-up bench reads a first error of 0.0002 % FS or
less at every SKY130 corner and 0.0051 % FS or less at the SG13G2 corners that finish (Channel rows by corner,
below). Where SW is stopped during the power-up, only the first run takes place, so the datasheet is to ask for SW
running while RESET is held low after power-up (``unbuilt:view:datasheet``).

The ports are VDD, VSS, RESET, SW, COMP, COMPB, VBG, GEOUT and the controls with their complements.

Vr and the Vc swing
-------------------

Vr is VBG times 8/12, 0.817 V on SKY130 and 0.787 V on SG13G2 by hand. A conversion starts with Vc at the falling
trip, so Vc spans Vr to Vr + Icp Tch/Cp, with Tch = 0.5 ms. At Vsen = 1.1 V the hand analysis gives a swing of
0.768 V on the model's 45 pF with the resistors as ngspice simulates them, and 0.978 V at 125 C with the card's TC
on SKY130. Low passives at ff make Cp smaller, and the design review put the top of the swing at 2.10 V at ff,
125 C with the card's TC. Vc thus stays between 0.79 and 2.10 V while a mirror output is on Cp. The fast discharge
and the precharge move Vc between the rails and Vr with only the reset currents on Cp.

.. list-table::
   :header-rows: 1

   * - window over the corners
     - SKY130
     - SG13G2
   * - Ims sink, low end
     - 0.44 V or less
     - 0.30 V or less
   * - Ims sink, high end
     - 2.70 V or more
     - 2.66 V or more
   * - charge mirror, low end
     - 0.1 V (the sweep's first step)
     - 0.1 V, except 2.10 V at ss_hot and 3.08 V at ff_hot
   * - charge mirror, high end
     - 2.38 V or more
     - 2.29 V or more

The windows are those of the block benches above (0.1 % of the current against its value at the input's
voltage), at all five corners on SKY130 and at four on SG13G2, where the ff_cold run did not finish. The Ims sink
holds the whole swing with 0.38 V or more of margin below Vr and 0.56 V or more above the top of the swing. The
charge mirror holds it on SKY130 with 0.28 V or more above the top. On SG13G2 at 125 C the charge mirror's window
does not hold, because its output's junction leakage to the n-well rises at low output voltage (design review, B6). The
transfer bench measures what that costs, 0.0139 % FS of INL at ff_hot against 0.0045 % FS at ss_hot and 0.0042 %
FS at tt.

Transfer and comparator by corner
---------------------------------

The figures come from ``signoff sim signoff/channel_<kit>.toml transfer --schematic --corner <corner>`` and the
same with ``comparator`` and ``comparator_step``, at commit 21eb590 (the step bench at 034cbfa), on the schematic of
pwm_channel. The transfer bench runs seven conversions at Vsen 0.5 to 1.1 V, changing Vsen 1.25 ms before the SW
rise that starts each charge, and solves with KLU at the 2 us step cap.

.. list-table:: SKY130
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - slope, us/mV
     - 0.9715
     - 0.9754
     - 0.9726
     - 0.9762
     - 0.9727
   * - INL, % FS
     - 0.0024
     - 0.0168
     - 0.0046
     - 0.0013
     - 0.0051
   * - supply current, uA
     - 20.68
     - 17.10
     - 17.18
     - 25.23
     - 24.51
   * - start delay, us
     - 0.010
     - 0.011
     - 0.010
     - 0.010
     - 0.010
   * - width at 0.5 V, us
     - 85.28
     - 85.65
     - 86.03
     - 87.36
     - 87.32
   * - width at 1.1 V, us
     - 668.15
     - 670.82
     - 669.55
     - 673.07
     - 670.92
   * - comparator delay in the channel, us
     - 0.399
     - 0.423
     - 0.487
     - 0.314
     - 0.363
   * - discharge ramp at the crossing, mV/us
     - -1.140
     - -0.868
     - -0.871
     - -1.528
     - -1.533
   * - comparator alone, 1 mV overdrive, falling, us
     - 0.399
     - 0.424
     - 0.483
     - 0.319
     - 0.365
   * - comparator alone, 1 mV overdrive, rising, us
     - 0.315
     - 0.319
     - 0.377
     - 0.251
     - 0.303

.. list-table:: SG13G2
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - slope, us/mV
     - 1.0097
     - 1.0115
     - 1.0171
     - 1.0064
     - 1.0120
   * - INL, % FS
     - 0.0042
     - 0.0052
     - 0.0045
     - 0.0047
     - 0.0139
   * - supply current, uA
     - 21.70
     - 18.94
     - 17.92
     - 26.03
     - 24.72
   * - start delay, us
     - 0.010
     - 0.011
     - 0.010
     - 0.010
     - 0.010
   * - width at 0.5 V, us
     - 106.15
     - 106.08
     - 111.51
     - 104.50
     - 112.36
   * - width at 1.1 V, us
     - 711.97
     - 712.96
     - 721.77
     - 708.35
     - 719.59
   * - comparator delay in the channel, us
     - 0.606
     - 0.623
     - 0.787
     - 0.483
     - 0.606
   * - discharge ramp at the crossing, mV/us
     - -1.095
     - -0.913
     - -0.880
     - -1.367
     - -1.316
   * - comparator alone, 1 mV overdrive, falling, us
     - 0.548
     - 0.546
     - 0.723
     - 0.433
     - 0.564
   * - comparator alone, 1 mV overdrive, rising, us
     - 0.649
     - 0.659
     - 0.855
     - 0.520
     - 0.681

Every row of the specification that these benches print is met on the schematic at every corner: slope within 0.9
to 1.1 us/mV, INL under 0.1 % FS, supply current under 200 uA, start delay under 5 us and the comparator's delay
under 2 us. The stretch row for the original circuit's linearity, 0.004 % FS, is met only at SKY130 tt and ff_cold.

The hand analysis gives a slope of 0.9786 us/mV (SKY130) and 1.0167 us/mV (SG13G2) at tt, 0.7 % above the
simulated figures in both kits. ``make check-hand`` compares the two from the transfer bench's tt run and fails on
a factor of 2 or a wrong sign. The INL follows the Icp INL of the V-I converter: the largest on SKY130, 0.0168 % FS at
ss_cold, is the corner where ``vi_dc`` gave 0.019 % of span (design review, B4), and on SG13G2 ff_hot adds the
charge mirror's leakage, which the review put at 0.012 % FS.

Cost of a conversion on the schematic
-------------------------------------

The transfer bench simulates 28 ms, seven conversions of 4 ms, so a conversion costs a seventh of a run. The
figures below are the CPU seconds of one ngspice thread from ``/usr/bin/time -f "user=%U"`` around
``signoff sim signoff/channel_<kit>.toml transfer --schematic --corner <corner>`` at commit 21eb590, which include
about 5 s of model loading. Eight to eleven runs shared the 8 cores, and repeated runs of one deck differed by up to
a third in wall time. The slowest corner of each kit is the one with the most time points in the batch run of all
ten corners.

.. list-table::
   :header-rows: 1

   * - kit and corner
     - time points
     - CPU s a run
     - s a conversion
     - extracted, by estimate
   * - SKY130 tt
     - 31,879
     - 395
     - 56
     - 73
   * - SKY130 ff_cold, the slowest
     - 33,272
     - 459
     - 66
     - 85
   * - SG13G2 ff_hot, the slowest
     - 47,638
     - 935
     - 134
     - 159

The extracted channel is estimated by the ratio of the extracted ``mirror_1to20`` to its schematic in
``benches/mirror_cost.sp`` at tt with the 2 us cap, 1.29 on SKY130 and 1.19 on SG13G2
(``signoff sim signoff/channel_<kit>.toml mirror_cost --corner tt --at tmax=2u``, with and without ``--schematic``).
The wiring capacitance of the blocks between the mirrors is not in that ratio.

A conversion takes about 4,500 time points on SKY130 and up to 6,800 on SG13G2, where the ramps alone at the 2 us
cap need 2,000. Gear with trtol=1 keeps the step short wherever the logic or the comparator moves, and reltol=1e-4
adds Newton iterations. Each time point costs about 12 ms on SKY130 and 20 ms on SG13G2, for 928 and 966 devices,
1.5 to 2.6 times the mirror's cost per device and point. A conversion therefore costs 9 to 22 times the 6 s of R8,
and the estimate scaled from the mirror in Area and cost above is 6 to 7 times low (design review, P2).

Levers tried on the transfer bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Only the ``.option`` line and the ``tran`` line's tstep were varied, on copies of signoff's deck at commit 034cbfa,
with every width held to the reference within 0.05 us. None passed.

.. list-table::
   :header-rows: 1

   * - change
     - SKY130
     - SG13G2 tt
   * - tstep 1u for 10n
     - same widths and step count at tt, no saving
     - widths within 0.03 us, no saving
   * - trtol=7
     - 27 % fewer points, every width 0.336 us longer at tt
     - "Timestep too small"
   * - trtol=3
     - GEOUT high before the SW fall at tt
     - "Timestep too small"
   * - trtol=2
     - exact at tt, ss_cold and ss_hot, no figure at ff_cold and ff_hot
     - "Timestep too small"
   * - default reltol (1e-3)
     - GEOUT high before the SW fall at tt
     - "Timestep too small"
   * - trtol=0.5
     - same figures at tt and ff_cold, 14 % more points
     - widths within 0.02 us

The tighter trtol reproduces the reference, and so does the 0.1 us cap on SKY130 at tt and at ff_cold, where
trtol=2 failed, so those failures are steps too long for the latches, not a race of the circuit. A conversion on SKY130 tt takes about 4,500 accepted and
1,100 rejected time points at 3.7 Newton iterations each, and 72 % of the time goes into device evaluation. The
2 us cap alone asks for 2,000 points a conversion, which at two iterations each would still cost about 11 s on
SKY130 and 19 s on SG13G2, so R8's 6 s needs fewer conversions, a longer cap or fewer devices, not another option.

Time of make test
~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone with an empty HOME, at commit 1b36b0b, took 1,582 s on this 8-core machine with one
other simulation beside it, and ``/usr/bin/time`` around it counted 5,965 CPU seconds (user and system).
``signoff run`` took 464 s on SKY130 and 841 s on SG13G2, most of it the ten transfer and comparator runs of each
kit. An earlier run at commit 44eea5e, with three to six other simulations beside it, took 2,043 s and 6,807 CPU
seconds. On 2 cores the same work needs at least 2,980 s, 50 minutes, if both cores stay busy, which leaves about
10 minutes under the 60 for part 3's benches. At the measured cost per conversion, part 3's 135 more conversions a
kit would add about 9,000 core-seconds on SKY130 and 18,000 on SG13G2 (design review, P2).

Widths at the 2 us and 0.1 us caps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transfer bench's deck from each kit's tt run above, with its ``tran`` line's cap changed to 0.1 us, was run once
with ``ngspice -b run.sp`` outside CI, with signoff's ``.spiceinit`` (one thread). On SKY130 every width agrees with
the 2 us run within 0.01 us, against the 0.05 us that the architecture allows. On SG13G2 five of the seven widths
are 0.17 to 0.21 us longer at 0.1 us, so the 2 us cap does not hold there.

.. list-table::
   :header-rows: 1

   * - Vsen, V
     - SKY130, 2 us
     - SKY130, 0.1 us
     - SG13G2, 2 us
     - SG13G2, 0.1 us
   * - 0.5
     - 85.275 us
     - 85.275 us
     - 106.146 us
     - 106.353 us
   * - 0.6
     - 182.423 us
     - 182.424 us
     - 207.092 us
     - 207.095 us
   * - 0.7
     - 279.550 us
     - 279.550 us
     - 308.050 us
     - 308.040 us
   * - 0.8
     - 376.690 us
     - 376.700 us
     - 409.010 us
     - 409.210 us
   * - 0.9
     - 473.840 us
     - 473.840 us
     - 510.000 us
     - 510.180 us
   * - 1.0
     - 571.000 us
     - 571.000 us
     - 610.980 us
     - 611.160 us
   * - 1.1
     - 668.150 us
     - 668.150 us
     - 711.970 us
     - 712.140 us
   * - slope, us/mV
     - 0.971453
     - 0.971453
     - 1.00971
     - 1.00987
   * - INL, % FS
     - 0.0024
     - 0.0019
     - 0.0042
     - 0.0240

The 0.1 us runs took 296,803 time points and 3,167 s (SKY130) and 302,987 points and 3,863 s (SG13G2). A third
0.1 us run, of SKY130 at ff_cold, gave every figure of the 2 us run to the digits printed (slope 0.976177 us/mV,
widths 87.361 to 673.07 us, INL 0.00128 % FS) in 298,274 points and 1,898 s.

The SG13G2 differences come from where Vc starts each charge. After the reset sequence Vc rests at the trip with
every current steered to the dummy node, and in simulation it creeps upward there, by 0.27 mV/ms at the 2 us cap and
0.59 mV/ms at 0.1 us in the first 4.5 ms of the tt deck. The comparator catches the creep while RESET is low, so Vc
saws by about 0.2 mV below the trip, and after RESET rises it creeps freely until the SW rise. The charge then
starts 0.22 mV higher in the 0.1 us run of the first conversion, which is the 0.21 us of its width.

The creep is not a current of the circuit. An operating point of the CDM with the reference module, every control
off and VC held at Vr, gives 2.3 pA into VC, 0.05 mV/ms on Cp. Cp's ``cap_array`` alone, with only 1e15 Ohm to
ground, creeps by 0.44 mV/ms with KLU and 0.12 mV/ms with the default solver, and the rate does not move with reltol
(1e-4 to 1e-6), abstol, vntol, chgtol, maxord or the step cap. One ``cap_cmim`` unit creeps by 0.0066 mV/ms, and an
ideal 45 pF capacitor not at all. The kit's ``cap_cmim`` is a capacitor behind a 55 mOhm resistor, and the array
holds 225 of them on VC. The SKY130 MIM model has no such resistor, and its widths agree at both caps. These decks
were run once on this machine from copies of the tt run's deck and are not kept.

Supply, temperature, start-up and Monte Carlo benches
-----------------------------------------------------

These benches are now the full forms in ``benches/full/`` (Short form of the channel benches, below). They run on the schematic of ``pwm_channel`` with the transfer bench's solver settings. SW runs at
1 kHz as in the transfer bench, but RESET runs at 500 Hz and is low for 0.25 ms, so a conversion takes 2 ms of
simulated time instead of 4 ms. The release still comes 0.25 ms before an SW rise, a pulse of up to 1 ms fits before
RESET falls, and 0.25 ms is longer than the 0.2 ms within which the reset sequence must end (design review, C3).
Each run stops about 0.2 ms after its last pulse can have ended. The slope of these benches is the two-point slope
between 0.5 and 1.1 V, which differs from the transfer bench's least-squares slope by the INL's bow only.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - figure
   * - ``supply``
     - 1.1 V then 0.5 V at 3.3, 2.7 and 3.6 V, three runs at the corner's process and temperature
     - ``slope_change_pct``, the largest of |slope(V)/slope(3.3 V) - 1|
   * - ``temperature``
     - 0.8, 1.1 and 0.5 V at 27 C, then 0.8 V at -40 C and at 125 C, at the corner's process and supply; below
       3.3 V each run's operating point is solved at 3.3 V, and the supply falls to the corner's in the first
       10 us (design review, S4)
     - ``shift_pct_fs``, the largest Tpw(0.8 V) shift against 27 C, in % of the 27 C full scale
   * - ``startup``
     - 100 us supply ramp, RESET released after 2 ms, three conversions, once from Vc = 0 V at 0.5 V and once
       from Vc = VDD at 1.1 V with VC tied to the ramping VDD through a bench switch until the ramp ends
     - ``first_error_pct_fs``, the larger first-to-third width difference, full scale being the two third widths'
       difference
   * - ``mc``
     - 1.1 V then 0.5 V, one mismatch sample a run, 30 samples at tt
     - ``slope_us_per_mv``, which the row holds to 1.333 % sigma/mean

Each bench refuses a run in which GEOUT is high while RESET is low, a pulse is missing or does not rise within
5 us of the SW fall, or a pulse does not end within its window. The start-up bench also refuses a run in which Vc
at the first release lies more than 2 mV, about 0.3 % FS, from where it rests at the third release, since the
reset sequence has then not ended. The temperature and supply benches print VBG at each of their points for the
hand figures below. ``tests/test_channel_benches.py`` runs each bench on a stand-in channel of behavioural sources
with cases just past each limit, the worst point at either end, and a missing pulse, an inverted GEOUT and a damaged
log.

Channel rows by corner
~~~~~~~~~~~~~~~~~~~~~~

Every channel row on the schematic, from ``signoff run signoff/channel_<kit>.toml`` in ``.ci/run`` on a clean clone
at commit 6059d6f (``build/signoff/channel_<kit>/spec/values.csv``), except the temperature row. That row is from
``signoff sim signoff/channel_<kit>.toml temperature --schematic --corner <corner>`` at commit 8a79f29, after the
bench's change for S4; the CI run's SKY130 figures of the old bench were 0.467712, 0.442461 and 0.48921 % FS. The
temperature row runs at tt, ss_cold and ff_cold only, since its bench sweeps temperature itself, and the Monte Carlo
row at tt only (n/a). Where a run gave no figure, the reason is in ``signoff/pending`` and in the design review
(S2).

SKY130:

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - slope
     - us/mV
     - 0.97141
     - 0.97531
     - 0.97254
     - 0.97614
     - 0.97264
   * - inl
     - % FS
     - 0.0047795
     - 0.015843
     - 0.0035805
     - 0.0031099
     - 0.0080475
   * - supply_slope
     - %
     - 0.013589
     - 0.012304
     - 0.013884
     - 0.010961
     - 0.016448
   * - temp_shift
     - % FS
     - 0.467712
     - 0.43817
     - n/a
     - 0.48921
     - n/a
   * - mc_slope
     - sigma/mean
     - 0.0072342
     - n/a
     - n/a
     - n/a
     - n/a
   * - idd
     - uA
     - 20.684
     - 17.096
     - 17.179
     - 25.229
     - 24.51
   * - start_delay
     - us
     - 0.01
     - 0.011
     - 0.01
     - 0.01
     - 0.01
   * - startup
     - % FS
     - 0.00017158
     - 0
     - 0
     - 0
     - 0
   * - comparator_delay
     - us
     - 0.399
     - 0.423
     - 0.487
     - 0.315
     - 0.363

SG13G2:

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - slope
     - us/mV
     - 1.0097
     - 1.0115
     - 1.017
     - 1.0064
     - 1.0119
   * - inl
     - % FS
     - 0.0035371
     - 0.0037308
     - 0.0070817
     - 0.0050746
     - 0.013518
   * - supply_slope
     - %
     - 0.047543
     - 0.029668
     - 0.033443
     - 0.044701
     - 0.088861
   * - temp_shift
     - % FS
     - 1.1479
     - 0.90761
     - n/a
     - 1.326
     - n/a
   * - mc_slope
     - sigma/mean
     - 0.0079764
     - n/a
     - n/a
     - n/a
     - n/a
   * - idd
     - uA
     - 21.7
     - 18.938
     - 17.711
     - 26.036
     - 23.889
   * - start_delay
     - us
     - 0.01
     - 0.011
     - 0.01
     - 0.01
     - 0.01
   * - startup
     - % FS
     - none (S2)
     - 0.0028011
     - 0.0050802
     - none (S2)
     - 0.0044468
   * - comparator_delay
     - us
     - 0.606
     - 0.623
     - 0.787
     - 0.484
     - 0.605

On SG13G2 the start-up bench gives no figure at tt and ff_cold, where one of its two runs stops in the supply ramp
with a time step too small in the core's PNP (design review, S2); the three corners that finish read at most
0.0051 % FS.

The temperature bench agrees with the transfer bench where both run the same conditions. Its -40 C and 125 C runs
at a cold corner differ from the transfer bench at that corner and at the hot corner of the same process and
supply in nothing but the RESET period, and its 27 C run at tt from the transfer bench's tt in nothing else. The
widths at 0.8 V, temperature bench against transfer bench:

.. list-table::
   :header-rows: 1

   * - run
     - SKY130, us
     - SG13G2, us
   * - tt, 27 C
     - 376.462 and 376.47
     - 408.538 and 408.57
   * - ss_cold, -40 C
     - 378.174 and 378.18
     - 409.489 and 409.51
   * - ss_cold, 125 C, against ss_hot
     - 377.681 and 377.64
     - 415.915 and 415.94
   * - ff_cold, -40 C
     - 379.974 and 379.98
     - 406.17 and 406.17
   * - ff_cold, 125 C, against ff_hot
     - 378.837 and 378.84
     - 415.518 and 415.52

They agree within 0.041 us, 0.007 % FS. That checks the shorter RESET period of the part-3 benches, the temperature
set by ``option temp`` within a run against signoff's own, and at ss_cold the operating point solved at 3.3 V with
the supply falling to 2.7 V in the first 10 us (S4).

Hand figures against the part-3 benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-hand`` reads the temperature and supply benches' tt logs and ``make check-matching`` the Monte Carlo
row, after the signoff run above.

.. list-table::
   :header-rows: 1

   * - figure
     - by hand
     - SKY130, hand and simulated
     - SG13G2, hand and simulated
   * - Tpw(0.8 V) shift at the temperature where VBG moves more
     - -0.8/0.6 % FS per % of VBG, from the bench's own VBG
     - +0.493 and +0.468 % FS at -40 C
     - +0.726 and +1.148 % FS at 125 C
   * - slope change at the supply where VBG moves more
     - slope as 1/VBG, from the bench's own VBG
     - +0.058 and +0.009 % at 2.7 V, a listed miss (S3)
     - +0.048 and +0.048 % at 2.7 V
   * - slope sigma/mean, 30 samples at tt
     - root sum of squares of the mismatch budget
     - 0.783 and 0.723 %
     - 0.771 and 0.798 %

The temperature shift agrees within the factor of 2 in both kits. On SG13G2 the hand figure from VBG is the smaller,
so the rest of the channel adds to the shift there. The supply change by VBG alone misses by about six times on
SKY130, because the mirrors and the V-I converter follow VDD as well, while on SG13G2 it agrees within 1 %, so VBG
sets the change there. The comparison is listed and does not fail the run.

Time of make test with the part-3 benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone with an empty HOME at commit 6059d6f ran 4,119 s on this 8-core machine up to the end
of ``make check-matching``, which then failed on the name under which signoff reports the Monte Carlo row (fixed at
commit 7ced146), and ``/usr/bin/time`` around it counted 21,035 CPU seconds (user and system). ``make check-hand``,
run after it on the same build folder, took about 130 s more. Six temperature bench runs shared the machine with it
for part of the time, so its wall time is long. ``signoff run`` took 1,673 s on SKY130 and 2,293 s on SG13G2. The
longest single runs were a start-up bench at SKY130 ss_hot, 922 s from deck to log, and the transfer bench at
SG13G2 ff_hot, 1,184 s. On 2 cores the same work needs at least 10,500 s, about 175 minutes, if both cores stay
busy, against the 60 minutes of the budget, so make test does not fit the CI budget on 2 cores (design review, R8
and P2). Before part 3 the same run took 1,547 s and 5,965 CPU seconds, at commits e3f32f4 and 1b36b0b.


Short form of the channel benches
---------------------------------

CI runs a short form of each channel bench, and the benches as they stood before are kept in ``benches/full/`` as
the full form, which ``make characterise`` runs outside CI. The short forms measure the same rows at the same
points, corners and samples.

.. list-table::
   :header-rows: 1

   * - bench
     - short form
   * - ``transfer``
     - Each of the seven conversions runs alone. The operating point has RESET low, SW high and Vc set to 1.2 V, SW
       falls at 20 us and starts the reset sequence, RESET rises 0.25 ms later, SW rises 0.25 ms after that and
       runs at 1 kHz. The run stops 10 us after the pulse, and at 1.25 ms after the SW fall at the latest, where
       RESET fell in the full form. Idd is the mean from the first SW fall to the end of the pulse.
   * - ``comparator``
     - Only the discharge that ends a pulse. Vc starts about 0.1 V above Vr, SW sets Q1 and then Q2 within 60 us,
       and Ims alone brings Vc through Vr.
   * - ``startup``
     - SW follows the supply up and falls 50 us after the 100 us ramp ends, and RESET is released after 0.2 ms of
       SW low, the earliest release that the datasheet is to allow after power-up. RESET then falls with every
       second SW fall for 0.2 ms. Three conversions, and the run stops 10 us after the third pulse.
   * - ``supply``, ``mc``
     - No conversion is run. A bench source holds VC at the middle of each conversion's swing, 0.86 V at Vsen 0.5 V
       and 1.2 V at 1.1 V, while SW and RESET set Q1 (charge) and then Q2 (discharge), and takes Icp and Ims as the
       current into it. A ramp of VC at 1 mV/us in each state gives the capacitance on VC with the charge steering
       on, C_on, and with the discharge on, C_off. A width is Tch Icp C_off / (Ims C_on), with Tch = 0.5 ms.
   * - ``temperature``
     - Full scale from the conversions at 0.8 and 1.1 V at 27 C, not from 0.5 and 1.1 V, so the 27 C run holds two
       conversions instead of three. SW is high for the first 20 us (design review, S5).

A run that has to end after its pulse pauses (ngspice ``stop when``) 30 us after the SW fall that starts the pulse,
where nothing switches, again at the first time point past the GEOUT fall, and ends 10 us later. Every channel deck
adds a shunt of 1e-15 S to every node (design review, S6).

The held-VC form leaves out what does not move the slope: the comparator and logic delays, which both widths carry
alike, and the start delay. A start delay that moved with Vsen would change the transient's slope and not this
form's. The transient's widths exceed this form's by a delay of 0.10 to 0.12 us on SKY130, the same at both points
within 0.01 us, and by 0.03 to 0.40 us on SG13G2 (Monte Carlo forms, below).

Short form against full form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A comparison of each short form's rows with its full form's, bench by bench and corner by corner, is not recorded.

Monte Carlo forms
~~~~~~~~~~~~~~~~~

The short form's slope was compared with the full form's transient on the first 10 samples of CI's seed, with
``signoff sim signoff/channel_<kit>.toml mc mc_full --schematic --corner tt --samples 10``. Both benches draw the
same mismatch for a sample, since the bench's own elements hold no random function. The commit of that run and the
slope of each sample are not recorded. The design review gives the agreement that it reached (T2).

On SG13G2 three of these samples were also run with the full form at a 0.1 us cap (1.01123, 0.998348 and
0.995222 us/mV for samples 1, 6 and 8, against 1.01124, 0.998367 and 0.99524 at 2 us), so the SG13G2 spread is the
held-VC form's, not the transient's. Two steps brought the form to this agreement (design review, T1 and T2).

Monte Carlo of other seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~

100 samples each of seeds 7 and 14, ``signoff sim signoff/channel_<kit>.toml mc --schematic --samples 100 --seed
<seed>`` at commit 21b3224 (the mc bench and the channel's circuit are the same at commit a60dc8e). No run was
voided.

.. list-table::
   :header-rows: 1

   * - kit and seed
     - sigma/mean of the slope
     - slope, least and greatest, us/mV
     - CPU s
   * - SKY130, seed 7
     - 0.829 %
     - 0.95339 to 0.99305
     - 1,732
   * - SKY130, seed 14
     - 0.917 %
     - 0.94974 to 0.99357
     - 1,739
   * - SG13G2, seed 7
     - 0.913 %
     - 0.98943 to 1.0309
     - 3,149
   * - SG13G2, seed 14
     - 0.750 %
     - 0.98848 to 1.0266
     - 3,241

All four lie under the row's 1.333 % and under the design budget of 1.0 %. The CPU seconds are those of
``/usr/bin/time`` around each run of 100 samples on 2 cores, with the four runs side by side.

Cost
~~~~

The CPU time of each short form against its full form is not recorded. CI's ``bash .ci/run`` on a clean clone at
commit a60dc8e, whose ``make test`` runs every short form in both kits, passed in 2,346 s.

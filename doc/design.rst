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
in series whose ratio sigma meets 0.4 %, under the 0.5 % budget of each mirror, and of those the unit of least gate
area. Depth comes before area because every channel bench simulates each device of both mirrors, so the stack
depth sets the simulation cost of a conversion. Widths run from 1 to 5 um and lengths up to the longest that the
models take. The depth is a size of the unit subcircuit, written ``stack={mirror_stack}`` in the kit-neutral
netlist and written out as devices in series in each kit netlist, so both kits keep one topology and one placement.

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
as ``tests/test_sizing.py::test_stack_weights_against_ngspice`` runs it (1 mV gate offsets at tt, 27 C). Device
counts and areas come from ``signoff run signoff/channel_<kit>.toml --only drc,lvs,pex`` at commit 269f075.

.. list-table::
   :header-rows: 1

   * - figure
     - SKY130
     - SG13G2
   * - A_VT of nhv
     - 8.2 mV um
     - 7.0 mV um
   * - unit
     - 6 x 3/20 um, cascode 3/2 um
     - 10 x 4/10 um, cascode 4/2 um
   * - weight of the source-end device, hand and ngspice
     - 0.81 and 0.88 /V
     - 0.68 and 0.66 /V
   * - weight of the drain-end device, hand and ngspice
     - 2.54 and 2.38 /V
     - 1.92 and 2.02 /V
   * - gm/Id of the stack, hand and ngspice
     - 8.17 and 8.20 /V
     - 10.50 and 9.96 /V
   * - ratio sigma, hand
     - 0.39 %
     - 0.40 %
   * - devices in mirror_1to20
     - 161
     - 253
   * - mirror_1to20 area
     - 15,089 um2
     - 18,245 um2
   * - pair_cc area
     - 408 um2
     - 588 um2
   * - ring_p area
     - 134 um2
     - 127 um2

The units that the fewest-devices rule replaced were 14 x 1/10 um (SKY130) and 14 x 1/9 um (SG13G2), both
chosen as the least area at the depth that SG13G2 needed, with 345 devices in each mirror and areas of 9,363 and
11,441 um2. The wider units cost area in both kits. Gate area per unit rises from 140 to 360 um2 on SKY130 and from
126 to 400 um2 on SG13G2. The next deeper SKY130 unit, 7 x 1/19 um, would take 133 um2 for one more device per unit.

The Monte Carlo of the extracted mirror is not run yet, so the sigmas above are hand figures only.

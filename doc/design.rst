Design notes
============

Mirror unit
-----------

The 1:20 mirrors of the channel are sized from the kits' threshold mismatch, not from their nominal currents. A
unit is a stack of S devices of W/L in series. For a mirror of N input units to one output unit the ratio spreads by

.. math::

   \sigma = \sqrt{\sum_{k=1}^{S} w_k^2} \; \frac{A_{VT}}{\sqrt{WL}} \; \sqrt{1 + 1/N}

with A_VT the threshold mismatch of one device and w_k the relative change of the unit's current for a threshold
shift of device k. In a saturated stack the drain-end device, with the least inversion charge, weighs five to six
times the source-end one, so the unit matches like fewer devices than it holds. The weights sum to the
stack's gm/Id, and for a single device the formula is the usual gm/Id times A_VT over the root of the area.

``fieldsense/sizing.py`` takes the weights from an EKV model whose slope factor and specific current fit two ngspice
points at 50 nA, tt, 27 C: a diode-connected 5/20 device and a stack of twelve long devices like the mirror unit's.
It picks the unit of least gate area that meets 0.4 %, under the 0.5 % budget of each mirror. Both kits share one
topology, so the stack of fourteen devices is set by SG13G2, whose models end at 10 um.

The figures below are hand figures from ``fieldsense/sizing.py`` for the 50 nA unit of ``mirror_1to20``, the
ngspice figures of ``tests/test_sizing.py::test_stack_weights_against_ngspice`` (1 mV gate offsets at tt, 27 C), and
cell areas from ``signoff run signoff/channel_<kit>.toml --only drc,lvs,pex``, all at commit ebbaa3e.

.. list-table::
   :header-rows: 1

   * - figure
     - SKY130
     - SG13G2
   * - A_VT of nhv
     - 8.2 mV um
     - 7.0 mV um
   * - unit
     - 14 x 1/10 um, cascode 1/2 um
     - 14 x 1/9 um, cascode 1/2 um
   * - weight of the source-end device, hand and ngspice
     - 0.167 and 0.177 /V
     - 0.193 and 0.223 /V
   * - weight of the drain-end device, hand and ngspice
     - 0.97 and 0.88 /V
     - 1.04 and 0.99 /V
   * - gm/Id of the stack, hand and ngspice
     - 4.53 and 4.54 /V
     - 5.15 and 5.19 /V
   * - ratio sigma, hand
     - 0.38 %
     - 0.39 %
   * - mirror_1to20 area
     - 9,363 um2
     - 11,441 um2
   * - pair_cc area
     - 408 um2
     - 588 um2
   * - ring_p area
     - 134 um2
     - 127 um2

The Monte Carlo of the extracted mirror is not run yet, so the sigmas above are hand figures only.

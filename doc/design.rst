Design notes
============

Mirror unit
-----------

The 1:20 mirrors of the channel are sized from the kits' threshold mismatch, not from their nominal currents. For a
mirror of N input units to one output unit, each unit of gate area WL at transconductance efficiency gm/Id, the
ratio spreads by

.. math::

   \sigma = \frac{g_m}{I_D} \, \frac{A_{VT}}{\sqrt{WL}} \, \sqrt{1 + 1/N}

with A_VT the threshold mismatch of one device. gm/Id comes from an EKV model whose slope factor and specific current
fit one ngspice point of each device (a diode-connected 5/20 device at 50 nA, tt, 27 C). ``fieldsense/sizing.py``
picks the unit of least gate area that meets 0.4 %, under the 0.5 % budget of each mirror. Both kits share one
topology, so the stack of ten devices is set by SG13G2, whose models end at 10 um.

The figures below are hand figures from ``fieldsense/sizing.py`` for the 50 nA unit of ``mirror_1to20``, and cell
areas from ``signoff run signoff/channel_<kit>.toml`` (drc, lvs and pex items), both at commit dedf25f.

.. list-table::
   :header-rows: 1

   * - kit
     - A_VT (nhv)
     - unit
     - gm/Id
     - ratio sigma
     - mirror_1to20
     - pair_cc
     - ring_p
   * - SKY130
     - 8.2 mV um
     - 10 x 1/11 um, cascode 1/2 um
     - 4.7 /V
     - 0.38 %
     - 7,468 um2
     - 408 um2
     - 134 um2
   * - SG13G2
     - 7.0 mV um
     - 10 x 1/10 um, cascode 1/2 um
     - 5.1 /V
     - 0.36 %
     - 9,212 um2
     - 588 um2
     - 127 um2

``tests/test_sizing.py`` compares the EKV model with ngspice at the fitting point, within 15 %, for both devices of
both kits. It has not been compared at the long series stacks of the table, and the Monte Carlo of the extracted
mirror is not run yet, so the sigmas above are hand figures only.

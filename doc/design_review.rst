Design review
=============

The plan was reviewed before any design work, and the findings below changed it. Each row names the test or run
that now covers the finding. Where that part is not built yet, the row says so, and the pending row that holds it
is named. Pending rows are written for SKY130; each has its twin for SG13G2.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Cp is never lifted to the comparator threshold after power-up, so the first conversions read low
       (67 % FS at the startup row).
     - serious
     - RESET low runs a reset sequence: fast discharge above the threshold, precharge past the rising threshold,
       then Ims to the falling trip.
     - Not built yet. The startup bench, from Vc = 0 V and from Vc = VDD, is held by
       ``channel_sky130:spec:startup*``.
   * - R2
     - A sequencer whose two bits are MS1 and MS2 cannot tell the first SW rise after RESET from the second.
     - serious
     - Q1 is set by the SW rise, Q2 by the SW fall with D = Q1, both cleared by RESET low.
       MS1 = Q1 and not Q2, GEOUT = Q2 and comparator.
     - Not built yet. The transfer bench's polarity check is held by ``channel_sky130:spec:slope*`` and
       ``channel_sky130:spec:start_delay*``.
   * - R3
     - With magnitudes, an inverted GEOUT gives slope -1.00 us/mV and passes every row.
     - serious
     - Slope and widths are signed, the slope row's minimum rejects a negative slope, and the transfer bench
       checks GEOUT low in reset and the start delay.
     - Not built yet. The inverted-waveform test of the bench measurement comes with the benches, under
       ``channel_sky130:spec:slope*``.
   * - R4
     - Hysteresis centred on Vr puts the falling trip 2.25 us after the crossing at 1.11 mV/us.
     - serious
     - Hysteresis acts on the rising threshold only; enough gain stages to switch in under 1 us at 1 mV overdrive.
     - Not built yet. The comparator bench is held by ``channel_sky130:spec:comparator_delay*``.
   * - R5
     - 1:20 mirrors of 2/10 units miss their 0.5 % mismatch budget five times over.
     - serious
     - Units are sized from the kits' mismatch constants, as long narrow series stacks.
     - In part. ``fieldsense/sizing.py`` sizes the unit of ``mirror_1to20`` from the kit's threshold mismatch and
       an EKV model, and ``tests/test_sizing.py`` compares that model's gm/Id with ngspice at one point of each
       device. The Monte Carlo of the extracted mirror is not built yet (the characterisation of the library).
   * - R6
     - res_xhigh_po_0p35 gives 1.1 % on R2/R1 against 0.2 %.
     - serious
     - The SKY130 unit is res_xhigh_po_2p85 or 1p41; SG13G2 uses rppd.
     - Not built yet: ``unbuilt:primitive:resistor_array``.
   * - R7
     - A 30-sample estimate scatters by about 13 %, so a design on the 1.33 % budget fails for about 15 % of
       seeds.
     - serious
     - The design is budgeted to 1.0 % at 1 sigma.
     - Not built yet: ``channel_sky130:spec:mc_slope*``.
   * - R8
     - At a 0.1 us step cap, 410 conversions take 5.8 h on two cores.
     - serious
     - Benches use a 1 to 2 us step cap with error control, and one conversion must cost 6 s or less.
     - Not built yet. The cost of a conversion is measured with the channel.
   * - R9
     - The benches hold 19 or more conversions per corner, not 15.
     - minor
     - The count was corrected, and the temperature row runs at tt, ss_cold and ff_cold only.
     - The locked temperature row names its three corners; the conversion count comes with the benches.
   * - R10
     - 45 pF of 10 um units with a dummy ring takes about 42,000 um2 on SKY130, not 25,000.
     - minor
     - The hand analysis keeps an area table per kit.
     - Not built yet: ``unbuilt:study:hand_analysis``.

Second review
-------------

These cases were found by reading the plan and the specification. Each held for the plan as written. None of the
parts they concern is built yet, so each rule below binds the part when it is built, and the pending row named
holds the case until then.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - case
     - rule
     - pending row
   * - 1
     - The startup bench sets Vc = 3.3 V while VDD is 0 V. The p-diffusions of the transmission gates on Vc then
       conduct into their n-well and leave Cp near 0.6 V, below Vr, so the start from VDD never takes the fast
       discharge. A dead fast-discharge path would still pass, although Ims alone needs 2.25 ms from 3.3 V.
     - The startup bench holds VC at VDD through a bench switch during the supply ramp, opens it after the ramp
       with RESET still low, and checks that Vc starts at VDD.
     - ``channel_sky130:spec:startup*``
   * - 2
     - A RESET made by dividing SW by four rises with an SW rise, which Q1 misses. The charge then runs one SW
       period late, RESET falls 500 us after it ends, and every input above 0.9 V reads the same 500 us pulse.
     - The port table and the datasheet state that RESET rises while SW is low, at least 0.25 ms before an SW
       rise, and stays high for at least 1.25 ms after the SW fall that ends the charge. These are the timings that
       the benches use, so they are the ones signed off.
     - ``unbuilt:view:datasheet``
   * - 3
     - The shortest bench of the channel is the comparator bench, which forces Vc and exercises neither the V-I
       converter nor the CDM. At ss, -40 C and 2.7 V with low passives, Vc peaks near 1.9 V, the least headroom of
       the allowed range, and no locked corner has that crossing.
     - At each crossing, the transfer bench runs at 0.5, 0.8 and 1.1 V at least and is held to the slope and INL
       limits, besides the comparator bench.
     - ``unbuilt:study:crossings``

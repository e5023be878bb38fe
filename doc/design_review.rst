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
     - ``benches/startup.sp``, from Vc = 0 V at 0.5 V and from Vc = VDD at 1.1 V after a 100 us supply ramp, at
       every corner in both kits (``doc/design.rst``, Channel rows by corner). The bench found that the first run
       of the sequence after power-up is not enough (S1 below), and the sequence now runs again from each SW fall
       while RESET is low.
   * - R2
     - A sequencer whose two bits are MS1 and MS2 cannot tell the first SW rise after RESET from the second.
     - serious
     - Q1 is set by the SW rise, Q2 by the SW fall with D = Q1, both cleared by RESET low.
       MS1 = Q1 and not Q2, GEOUT = Q2 and comparator.
     - The sequencer of ``fieldsense/channel/sequencer.py``. ``benches/transfer.sp`` refuses a run in which
       GEOUT is high while RESET is low, or a conversion whose pulse does not rise within 5 us of the SW fall, and
       met both at every corner in both kits on the schematic (``doc/design.rst``, Transfer and comparator by
       corner).
   * - R3
     - With magnitudes, an inverted GEOUT gives slope -1.00 us/mV and passes every row.
     - serious
     - Slope and widths are signed, the slope row's minimum rejects a negative slope, and the transfer bench
       checks GEOUT low in reset and the start delay.
     - ``tests/test_channel_benches.py`` runs the transfer bench's measurement on an ideal stand-in with an
       inverted GEOUT, a swapped edge, a missing pulse and a start just past 5 us, and each fails. The transfer
       bench at every corner in both kits.
   * - R4
     - Hysteresis centred on Vr puts the falling trip 2.25 us after the crossing at 1.11 mV/us.
     - serious
     - Hysteresis acts on the rising threshold only; enough gain stages to switch in under 1 us at 1 mV overdrive.
     - The comparator has no hysteresis. ``benches/comparator.sp`` gives 0.31 to 0.79 us from the crossing to
       the GEOUT fall at every corner in both kits, and ``benches/comparator_step.sp`` 0.42 us (SKY130) and
       0.55 us (SG13G2) at 1 mV overdrive at ss_cold.
   * - R5
     - 1:20 mirrors of 2/10 units miss their 0.5 % mismatch budget five times over.
     - serious
     - Units are sized from the kits' mismatch constants, as series stacks of long devices.
     - ``fieldsense/sizing.py`` sizes the unit of ``mirror_1to20`` from the kit's threshold mismatch and an EKV
       model at 10 nA a unit, and ``tests/test_sizing.py`` compares that model with ngspice at one point of each
       device and on the stacked unit (finding C2 below). The rows ``mirror_mc_10n``, ``mirror_mc_50n`` and
       ``mirror_mc_70n`` hold the extracted mirror's 30-sample Monte Carlo to 0.5 %, and ``make check-matching``
       holds each to its hand figure within a factor of 2.
   * - R6
     - res_xhigh_po_0p35 gives 1.1 % on R2/R1 against 0.2 %.
     - serious
     - The SKY130 unit is res_xhigh_po_2p85 or 1p41; SG13G2 uses rppd.
     - ``res_ratio`` holds R1 to R3 as interleaved strings of one res_xhigh_po 2.85 um unit (rppd 0.5 um on
       SG13G2). The rows ``res_mc_r2_r1`` and ``res_mc_r3_r1`` hold its 30-sample Monte Carlo to 0.2 %, and
       ``make check-matching`` holds each to its hand figure within a factor of 2.
   * - R7
     - A 30-sample estimate scatters by about 13 %, so a design on the 1.33 % budget fails for about 15 % of
       seeds.
     - serious
     - The design is budgeted to 1.0 % at 1 sigma.
     - The library's mismatch rows are sized with room for the scatter: the mirror unit to 0.45 % at its least
       current against the 0.5 % row. The channel's slope is budgeted to 0.783 % (SKY130) and 0.771 % (SG13G2) by
       hand, and ``benches/mc.sp`` measures its 30-sample sigma/mean at tt against the 1.333 % row (``doc/design.rst``,
       Channel rows by corner). ``make check-matching`` holds it to the hand figure within a factor of 2.
   * - R8
     - At a 0.1 us step cap, 410 conversions take 5.8 h on two cores.
     - serious
     - Benches use a 1 to 2 us step cap with error control, and one conversion must cost 6 s or less.
     - Not met. The cost per simulated ms of the extracted mirror is measured (``benches/mirror_cost.sp``), and
       the channel's cost is measured with its benches on the schematic, several times the 6 s (P2 below). The
       part-3 benches run RESET at 500 Hz to halve a conversion's simulated time, and ``doc/design.rst`` (Time of
       make test) gives the CI time measured here and the estimate on 2 cores, which exceeds the 60 minutes.
   * - R9
     - The benches hold 19 or more conversions per corner, not 15.
     - minor
     - The count was corrected, and the temperature row runs at tt, ss_cold and ff_cold only.
     - The locked temperature row names its three corners; the conversion count comes with the benches.
   * - R10
     - 45 pF of 10 um units with a dummy ring takes about 42,000 um2 on SKY130, not 25,000.
     - minor
     - The hand analysis keeps an area table per kit.
     - In part. ``cap_array`` holds the 45 pF of Cp and takes 42,329 um2 on SKY130 and 52,658 um2 on SG13G2.
       ``python -m fieldsense.channel.hand_analysis --kit <kit>`` estimates the area of every block of the channel from its
       devices (``doc/design.rst``, Area and cost). The channel's drawn area waits for its layout
       (``unbuilt:cell:pwm_channel``).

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
     - The startup bench holds VC at the ramping VDD node (not at a fixed 3.3 V source, which would forward-bias the
       same junctions) through a bench switch during the supply ramp, opens it after the ramp with RESET still low,
       and checks that Vc starts at VDD. RESET low starts the reset sequence as a level, not on an edge.
     - Covered by ``benches/startup.sp``, whose second run ties VC to the ramping VDD through a bench switch that
       opens at the end of the ramp. ``tests/test_channel_benches.py`` runs it on the stand-in channel.
   * - 2
     - A RESET made by dividing SW by four rises with an SW rise, which Q1 misses. The charge then runs one SW
       period late, RESET falls 500 us after it ends, and every input above 0.9 V reads the same 500 us pulse.
     - The port table and the datasheet state that RESET rises while SW is low, at least 0.25 ms before an SW
       rise, and stays high for at least 1.25 ms after the SW fall that ends the charge. These are the timings that
       the benches use, so they are the ones signed off. RESET also stays low long enough for the reset sequence
       (finding C3 below).
     - ``unbuilt:view:datasheet``
   * - 3
     - The shortest bench of the channel is the comparator bench, which forces Vc and exercises neither the V-I
       converter nor the CDM. At ss, -40 C and 2.7 V with low passives, Vc peaks near 1.9 V, the least headroom of
       the allowed range, and no locked corner has that crossing.
     - At each crossing, the transfer bench runs at the seven CI points from 0.5 to 1.1 V (finding C4 below) and is
       held to the slope and INL limits, besides the comparator bench.
     - ``unbuilt:study:crossings``

Review of the changes
---------------------

The rules above and the stacked mirror unit were reviewed as a change of the plan, working cases with ngspice at
the worst corners. The four findings that could be shown are listed here. Their figures come from the review's own
ngspice decks, which the repository does not keep. C2 concerns a built part and is fixed.
The others bind parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - case
     - fix
     - covered by
   * - C1
     - Vc rests on Cp for about 2.2 ms between the end of the reset sequence and the charge. A reset-current
       switch whose far side sits at a rail leaks 0.3 to 0.4 nA at ff, 125 C, 3.6 V, which moves Tpw(0.8 V) by
       3.1 to 3.3 % FS in the temperature sweep of ff_cold against 2.0 % FS, and by 4.6 % FS at the ff, 125 C,
       high-passives crossing. The leakage barely depends on Vc, so slope and INL at the crossing do not show it.
     - The fast-discharge and precharge currents are steered to the dummy node, as Icp and Ims are, so that no
       switch on Vc faces a rail. At the ff, 125 C, high-passives crossing, Tpw(0.8 V) is compared with 27 C at the
       same process and passives and held to the temp_shift limit.
     - Not built yet: ``channel_sky130:spec:temp_shift*`` and ``unbuilt:study:crossings``.
   * - C2
     - The hand sigma of the stacked unit treated all ten devices alike and used an interpolated gm/Id. The
       drain-end device weighs about four times the source-end one, so the unit matched like eight devices, and a
       400-sample Monte Carlo gave 0.47 % (SKY130) and 0.48 % (SG13G2) against 0.38 % and 0.36 % by hand.
     - ``fieldsense/sizing.py`` now weights each device of a stack by the EKV model's sensitivity to its
       threshold, with the model's exact forward current fitted to a long stack as well as a short device, and the
       unit was resized to fourteen devices.
     - ``tests/test_sizing.py`` (``test_stack_weights_against_ngspice``) compares the weights of the source-end
       and drain-end devices and of the whole stack with ngspice at tt. ``doc/design.rst`` gives the new figures.
   * - C3
     - No port rule bounds the RESET low time. From Vc = VDD at ss, 3.6 V and high passives, the fast discharge
       alone takes about 162 us.
     - The datasheet states RESET low of at least 0.2 ms, and the startup bench refuses a run in which Vc at the
       first release lies more than 2 mV from its rest at the third. The supply, temperature, startup and mc
       benches hold RESET low for 0.25 ms.
     - ``benches/startup.sp`` at every corner in both kits; the datasheet is not built yet
       (``unbuilt:view:datasheet``).
   * - C4
     - With three points at a crossing, an error at 1.1 V alone reads as a third of itself in the INL, against
       15/28 with the seven CI points.
     - The crossings run the seven CI points.
     - Not built yet: ``unbuilt:study:crossings``.

The same review found no fault in the bench switch's own charge and leakage, in the window for the longest pulse,
or in the headroom, gate voltage and input-node pole of the mirror unit at ss, -40 C, 2.7 V.

Per-kit units and the cost of a conversion
------------------------------------------

The mirror unit is now sized per kit as the fewest devices in series that meet the ratio target, because the
device count sets the cost of every channel bench. The change was reviewed like the plan, working cases with ngspice
on the extracted mirror at the locked corners, and its cost was measured with the study bench. Figures marked as the
review's come from its own decks, which the repository does not keep.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - case
     - fix
     - covered by
   * - C5
     - With ngspice's default solver the extracted SG13G2 mirror costs 20 s per simulated ms at ss_cold and 18 s at
       ff_cold (1.4 s at tt), because the sparse solver spends most of a cold run refactoring the matrix. The 57 cold
       conversions of one SG13G2 CI run would then take about 190 s each, and SG13G2 alone about 13,000
       core-seconds against 7,200 for both kits on 2 cores. With KLU at the 1 us cap both kits still take 67 minutes
       on 2 cores. No lever brings SG13G2 to R8's 6 s per conversion (fewer input units and a 0.5 % target reach
       7.0 s at 2 us, at the cost of twice the Cp area).
     - Channel benches solve with ``.option klu`` and use the 2 us step cap, which R8 allows. Both kits then take
       37 minutes on 2 cores by estimate. The units stay at the 0.4 % target with 20 input units. The other levers
       are recorded with their figures in ``doc/design.rst``.
     - ``signoff sim signoff/channel_<kit>.toml mirror_cost --corner <corner> --at tmax=2u``
       (``benches/mirror_cost.sp``) at every locked corner. The widths of the transfer bench at 2 us against
       0.1 us at tt, once outside CI (``doc/design.rst``, Cost of a conversion on the schematic).
   * - C6
     - The ratio holds within 0.1 % far above the point where the input cascode leaves saturation, because the
       long stack alone holds it. Judged by the input cascode's own saturation, SG13G2 needs a fixed VCASC of 0.86
       to 0.96 V at every corner (V(IN) is 0.60 V at ff_hot), and the 1.5 V that the plan's first mirror used puts
       that cascode in triode at four of the five corners (review's figures).
     - The reference module derives VCASC from a replica that tracks V(IN), about V(IN) + 0.2 V on SG13G2. On SKY130
       a fixed 1.4 V keeps both cascodes saturated at every corner. ``doc/design.rst`` gives the ratio window as
       well.
     - The ratio window: ``signoff sim signoff/channel_<kit>.toml mirror_vcasc --corner <corner>``. The reference
       module takes VCASC from the top of a two-unit string in the sink's input path, V(IN) + VBG 2/12, and
       ``benches/mirror_window.sp`` measures the sink's output window at every corner (``doc/design.rst``, Channel).
   * - C7
     - Used at the V-I converter's currents, the unit's gate node (11 to 19 pF) settles to 0.01 % in up to 60 us
       after a step from 70 to 10 nA a unit, at ff_hot (review's figures). A current that changes at the start of
       the 0.5 ms charge moves the width by about 4.5 us, 0.75 % FS against the 0.1 % FS INL limit.
     - The V-I current must be settled before the SW rise that starts the charge, so Vsen and the pixel row change
       while RESET is low, at least 80 us before RESET rises (60 us for the mirror and 20 us for the pixel).
     - Not built yet: the transfer bench's INL (``channel_sky130:spec:inl*``) and the datasheet's timing
       (``unbuilt:view:datasheet``).
   * - C8
     - The wider units cost area. The SG13G2 mirror alone takes 0.018 mm2 against the 0.013 mm2 that the
       architecture plans for all mirrors, and the SKY130 channel estimate rises from 0.092 to 0.098 mm2 before the
       bandgap, comparator, logic and rings, or 0.103 mm2 with a second mirror of this unit, against the 0.1 mm2
       stretch row.
     - The area is the price of the cost budget, and the channel area row is a stretch row. Joining the internal
       nodes of the 20 input stacks, so that they extract as parallel devices, would free the unit to be sized for
       area again. Whether signoff's extraction would merge them was not checked, and today's extracted netlist
       lists every device, dummies included.
     - Not built yet: the area table of the hand analysis (``unbuilt:study:hand_analysis``).

The review found these cases held at every locked corner, on the extracted mirror.

- Headroom: with VCASC at 1.4 V (SKY130) or 0.9 V (SG13G2) the ratio holds within 0.1 % down to Vout 0.50 V and
  0.31 V at the worst corner, so at least 0.3 V stays below the falling trip near 0.8 V.
- Range: over 41.7 to 62.5 nA a unit (VBG/R2 with R2 within 20 %) the ratio moves by 0.003 %, and over 10 to 70 nA
  by 0.019 % (SKY130) and 0.012 % (SG13G2).
- Dynamics: the gate node is 11.5 pF (SKY130) and 17 to 19 pF (SG13G2), with time constants of 2.0 and 2.3 us at
  the slowest corner. Start-up from V(IN) = 0 V settles to 0.01 % in 30 us or less, inside the 200 us reset
  sequence.
- A 50 mV step on OUT injects 0.13 to 0.26 fC, about 0.006 mV on Cp, and the current recovers in under 0.1 us.
- Leakage of the output at 125 C is 32 pA (SKY130) and 2.5 pA (SG13G2) at most. Between phases OUT sits on the
  dummy node, so it does not reach Cp.
- Matching: 0.389 % (SKY130) and 0.373 % (SG13G2) over seeds 1 to 200, against 0.394 % and 0.399 % by hand, and
  within the 0.5 % budget of each mirror.

Review of the library and the resized mirror
--------------------------------------------

The mirror unit moved from 50 nA to 10 nA a unit as its sizing point, because the first SKY130 unit missed the
10 nA Monte Carlo row (0.71 % against 0.5 %), and the resistor array, capacitor array and transmission gate were
added. A fresh reviewer, given the locked limits, the architecture and this change, worked cases with ngspice on
the extracted cells at the worst locked corners. It took the V-I converter's PMOS mirror, which is not built yet,
as the same sizing rule applied to phv (11 x 5/20 um on SKY130, 6 x 4/10 um on SG13G2) on the schematic. Figures
are the review's, from decks that the repository does not keep.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - case
     - fix
     - covered by
   * - L1
     - Cost. The NMOS mirror alone costs 8.0 s per conversion on SG13G2 at tt and the 2 us cap (2.0 s on SKY130),
       against R8's 6 s for the whole channel, and a PMOS mirror by the same rule adds about 2.5 s. The 10 nA point
       is not where the channel needs the matching. The Ims sink runs at 50 nA only, and in the charge mirror the
       10 nA error reaches the two-point slope with a weight of 10/60. Over the 30 tt samples the slope-weighted
       error (70 e70 - 10 e10)/60 is 0.243 % (SKY130) and 0.209 % (SG13G2).
     - Serious. The library's ``mirror_1to20`` keeps its 10 nA sizing, because its rows hold the ratio at 10, 50
       and 70 nA to 0.5 % each. The channel's mirrors are sized by the hand analysis: the Ims sink at 50 nA (the
       review measured 4.0 s and 0.73 s per conversion on the schematic for such a sink, with 0.50 % on SKY130 at
       a 0.45 % target, so about 0.40 % is needed there) and the charge mirror on its slope-weighted error.
     - ``fieldsense/channel/hand_analysis.py`` sizes the Ims sink at its 51 nA to 0.40 % and the charge mirror on its
       slope-weighted error to 0.45 % (``tests/test_channel_sizing.py``), and the budget by hand totals 0.78 %
       (SKY130) and 0.77 % (SG13G2). By hand the channel costs 5.3 s and 12.6 s per conversion at the slowest
       corner; the measured cost comes with the transfer bench (``channel_sky130:spec:slope*``).
   * - L2
     - Headroom of the PMOS mirror on SKY130. By the 10 nA rule its 11-deep 5/20 um diode needs 1.567 V of Vsg at
       70 nA a unit at ss_cold. With Vsen at 1.1 V the V-I follower is left with 61 mV of Vds at 2.7 V, and at the
       crossing with low passives the op-amp output meets the rail and Isen falls by 0.37 %, about 4 us of Tpw
       against the 0.6 us of the INL row. SG13G2 keeps 0.58 V.
     - Serious. The sizing of the phv unit gets a bound on Vsg at ss_cold and 2.7 V, for example a 4-deep 10/20 um
       unit (1.335 V at 70 nA, 0.47 % at 70 nA by hand).
     - ``hand_analysis.bounded_unit`` bounds the charge unit's Vsg at 70 nA, ss, -40 C to 1.3 V
       (``tests/test_channel_sizing.py``), and ``benches/vi_dc.sp`` measures the follower's least Vds at every
       corner (``doc/design.rst``, V-I converter). The crossing comes with ``unbuilt:study:crossings``.
   * - L3
     - Settling. After a step from 70 to 10 nA a unit the extracted NMOS takes 98.5 us (SKY130) and 88.5 us
       (SG13G2) to 0.1 % at ss_hot, against 41 and 42 us for the first units. A PMOS mirror by the rule takes
       129 us on SKY130 and leaves 1.94 % at 80 us, which lengthens Tpw(0.5 V) by 63 ns (0.011 % FS).
     - Minor. C7's timing becomes at least 150 us from a change of Vsen or of the pixel row to the SW rise that
       starts the charge (130 us for the mirror and 20 us for the pixel), unless the L2 unit settles faster.
     - ``benches/transfer.sp`` changes Vsen while RESET is low, 1.25 ms before the SW rise, and its INL is within
       the limit at every corner in both kits. No bench runs at the 150 us bound itself. The datasheet's timing
       stays open (``unbuilt:view:datasheet``).
   * - L4
     - Area. mirror_1to20, res_ratio and cap_array take 92,016 um2 on SKY130 and 88,491 um2 on SG13G2, before the
       second mirror, the bandgap, the comparator and the logic, against the 100,000 um2 stretch row. The NMOS
       mirror alone exceeds the architecture's estimate for both mirrors in both kits.
     - Minor. The area row is a stretch row. The 50 nA sizing of L1 halves the sink's gate area (400 against
       855 um2 a unit on SKY130).
     - The area table of ``python -m fieldsense.channel.hand_analysis --kit <kit>`` (``doc/design.rst``, Channel). The channel
       does not meet the stretch row on SKY130 by that estimate.
   * - L5
     - Cp on SKY130 extracts as 47.56 pF at tt (53.70 pF at ss, 41.86 pF at ff) against 45.00 pF by the model, so
       the full-scale swing is 0.757 V and the discharge ramp 1.05 mV/us. About 1.7 pF of it is metal4 over metal3
       that Magic counts under each MIM, where the top plate lies between the two, and the rest is the TOP bus.
     - Minor. We keep Cp sized on the model, because shrinking the unit for a capacitance that the silicon does not
       have would leave the real Cp short. The hand analysis takes the extracted Cp for the swing and the ramp.
     - ``doc/layout.rst`` (capacitor array) gives both figures, and ``hand_analysis.current_table`` the swing on both
       (``doc/design.rst``, Currents over temperature).
   * - L6
     - The SKY130 xhigh_po unit reads 99,995, 99,997 and 99,982 Ohm at -40, 27 and 125 C, although its model card
       gives tc1 of about -2.5e-3/K. R2/R1 does not move, but the simulated currents span less than the silicon's
       would (Ims 43 to 59 nA a unit in simulation, 37 to 75 nA with the card's TC).
     - Minor. The hand analysis carries the card's TC in its current-range table, and the headroom cases are worked
       at the wider range.
     - ``hand_analysis.current_table`` with the card's TC (Icp up to 88 nA and the swing up to 0.98 V at 125 C), against
       the windows of ``benches/mirror_window.sp`` (``doc/design.rst``, Channel).

The review found these cases held, on the extracted cells:

- Headroom of the NMOS mirror: at ss_cold and 2.7 V, with VCASC at V(IN) + 0.2 V, the ratio holds within 0.1 % down
  to Vout 0.25 to 0.31 V (SKY130) and 0.22 to 0.25 V (SG13G2) from 10 to 80 nA a unit.
- Stability and start-up: no ringing, and Iout within 0.01 % 116 to 127 us after a 100 us supply ramp.
- Leakage at ff_hot: the 50 nA ratio moves by 0.001 % at most over Vout 0.8 to 1.6 V, and an off tgate leaks 6.3 pA
  (SKY130) and 8.2 pA (SG13G2).
- Resistor ratio: R2/R1 reads 2.39977 on SKY130 and 2.40000 on SG13G2 at every resistor corner and temperature.
  Over Vsen 0.5 to 1.1 V the SKY130 ratio moves by an amount worth 0.0027 % FS of INL.
- Transmission gate: steering 50 nA injects at most 2.3 fC (SKY130) and 4.0 fC (SG13G2), about 80 ns of width, and
  the on and off events cancel to about 10 %, leaving about 2 ns of INL.
- Monte Carlo: the rows' figures reproduce. At ss_cold the SKY130 10 nA ratio reads 0.58 %, though the row is
  sampled at tt only.

Review of the reference module and the V-I converter
----------------------------------------------------

The channel's first part was reviewed as a change of the plan: R3 = R2 with Ios a copy of the core current, R1 of
four units and k = 1/25, a current-mode bandgap core, the sink's cascode bias from a string in its input path, Ios
into the top of R1, a self-cascoded charge mirror and Vr near 0.8 V. A fresh reviewer, given the locked limits, the
architecture and the change, worked cases with ngspice on the schematics at the locked corners and the crossings,
with 50 fF to 0.5 pF of added wiring capacitance on the high-impedance nodes. The study benches of both blocks
found two more (B6 and B7). Figures marked as the review's come from its own decks, which the repository does not
keep.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - case
     - fix
     - covered by
   * - B1
     - The core can hold a false state. The start-up's killers sat on NB, so the kick let go once the core carried
       a few nanoamperes. There A and B both sit at I R2, far below a Veb, the branches look alike and the
       amplifier's offset alone decides. With +1 mV of offset and a supply ramp of 0.5 ms or slower, SKY130 held
       VBG at 32 to 52 mV at every corner tried, as did three of 30 mismatch samples with no added offset, and
       SG13G2 at 72 mV (review's figures).
     - Serious. The killers' gates move to VBG, so the kick holds until VBG is up.
     - The review's offset cases rerun on the fixed schematics at commit d34628e: with +1 mV of offset and a 1 ms ramp at tt in both kits, a 10 ms ramp at tt on SKY130, and +3 mV with 1 and 10 ms ramps at ss_cold and ff_hot on SKY130, the core starts every time (VBG 1.18 to 1.22 V, K under 7 mV). The SG13G2 cases at +3 mV were not rerun. ``benches/ref_startup.sp`` at every corner.
       The start-up bench of the channel's part 3 (``channel_sky130:spec:startup*``).
   * - B2
     - The core amplifier's offset was sized for a 1 uA tail, but its tail was the start-up's weak pull-up, 67 to
       263 nA. A 30-sample Monte Carlo at tt gave an offset sigma of 0.83 mV (SKY130) and 0.67 mV (SG13G2), and a
       VBG sigma of 0.88 % and 0.75 % against the 0.5 % share (review's figures).
     - Serious. The amplifier has a tail of its own, sized for 2 uA at 3.6 V, and its pair is sized at a quarter
       of that, so SKY130 takes a 106/20 um pair and SG13G2 an 85/10 um pair.
     - ``tests/test_channel_sizing.py``. The Monte Carlo of the slope comes with part 3
       (``channel_sky130:spec:mc_slope*``); the VBG sigma has not been measured again.
   * - B3
     - The V-I loop's margin falls with the capacitance of X, the top of R1, which the wiring between the blocks
       adds. At Vsen 0.5 V on SKY130 it read 59 degrees with none, 36 with 0.5 pF and 19 with 2 pF, with 30 % and
       53 % overshoot on a 10 mV step (review's figures).
     - Minor. The compensation device grows from 10/10 um to 40/10 um of gate.
     - ``benches/vi_loop.sp`` at every corner, and the review's case rerun at commit d34628e: at Vsen 0.5 V on SKY130, 62 and 63 degrees with 0.5 pF on X and 42 and 43 degrees with 2 pF at ff_cold and ss_cold.
   * - B4
     - The V-I amplifier's tail ran out of Vds at Vsen 1.1 V, -40 C and 2.7 V on SKY130 (24 mV over its
       saturation voltage at ss_cold, 31 mV under it with low passives), and the loop gain fell to 37 dB. The
       forcing error then bent Icp by 0.056 % FS at that crossing (review's figures).
     - Minor. The PB unit and the V-I tail grow from 4/10 to 16/10 um, and the pair from 5/2 to 20/2 um, so the
       pair's Vsg falls.
     - ``benches/vi_dc.sp`` at every corner (forcing error and INL). The crossing comes with
       ``unbuilt:study:crossings``.
   * - B5
     - SG13G2 start-up transients stop with "timestep too small" in the PNPs at a 2 us step cap, and a start from
       0 V with uic stops at six of eight corners (review's decks).
     - Minor, a fact of the simulation. The start-up bench of part 3 takes the step cap and the start that
       converge, and the CI estimate counts it.
     - Not covered yet. ``benches/ref_startup.sp`` and ``benches/ref_loop.sp`` still stop on SG13G2 at the 2 us cap,
       and at ss_hot the start-up bench reports the core held in one of its forced states, which has not been
       examined (``channel_sg13g2:spec:startup*``).
   * - B6
     - The self-cascoded charge mirror's output moved by up to 0.76 % between 0.9 V and V(ICP) = V(D) on SG13G2 at
       ff_hot (0.36 % across 0.9 to 1.7 V at Vsen 0.5 V), because the stack kept too little Vds below its W/1 um
       cascode in weak inversion at 125 C.
     - Minor. The cascode is four times the stack's width, which gives the stack about n Ut ln 4 more Vds.
     - ``benches/mirror_window.sp`` at every corner. SKY130 now holds down to 0.1 V; SG13G2 at 125 C does not,
       because there the current that rises at low output voltage is junction leakage, which the wider drain
       adds to (``doc/design.rst``, Block benches by corner). The transfer bench gives 0.0139 % FS of INL at
       ff_hot against 0.0045 % FS or less at the other SG13G2 corners.
   * - B7
     - A DC sweep of the reference on SKY130 needs gmin stepping at each point, and a stray Newton iterate overflows
       the poly resistor's expression, which ngspice reports as an error and signoff counts as a failed run. Sweeps
       have also accepted false points such as V(B) = -1014 V (review's figures).
     - A fact of the simulation. The benches start their operating points without the first Newton pass, step
       their inputs in transient where a DC sweep failed, and refuse a sweep whose points stray from the
       operating point.
     - The benches' own stand-in tests (``tests/test_reference_benches.py``, ``tests/test_vi_benches.py``).

The review found these cases held: the Ims sink within 0.1 % down to 0.35 to 0.47 V (SKY130) and 0.25 to 0.30 V
(SG13G2) and by at most 0.008 % over the Vc window; the Ios source with 1.40 V or more of Vsd at Vsen 1.1 V; the
core's copies with 1.07 V or more over their saturation voltage; the two-point slope at 0.973 to 0.978 us/mV
(SKY130) and 1.008 to 1.018 us/mV (SG13G2) over nine cases; the temperature shift of this part at 0.47 % FS or less
on SKY130 as simulated, 0.80 % FS with the card's TC, and 0.93 % FS on SG13G2; the slope's change with supply at
0.09 % or less; the core loop at 81 to 86 degrees (SKY130) and 47 to 72 degrees (SG13G2) with added wiring; and, with
the card's TC at ff, 125 C, a top of the Vc swing at 2.10 V, inside the charge mirror's window.

Found while building the channel
--------------------------------

These came up while the CDM, comparator and sequencer were joined into ``pwm_channel`` and simulated with the
transfer bench. Each is fixed in the design or the bench, except P2, which binds part 3.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - case
     - fix
     - covered by
   * - P1
     - The Vc swing against the mirrors' windows. A swing that leaves the Ims sink's window at its low end moves
       INL and the short widths with the corner, and one that leaves the charge mirror's window at its high end
       bends the long widths.
     - Vr near 0.8 V, 0.38 V or more above the sink's window at every corner, and the top of the swing at 2.10 V
       or less, 0.28 V or more under the charge mirror's window. On SG13G2 at 125 C the charge mirror's window
       does not reach down to Vc (B6).
     - The hand working in ``doc/design.rst`` (Vr and the Vc swing) against the windows of
       ``benches/mirror_window.sp``, and ``benches/transfer.sp`` at every corner in both kits, with an INL of
       0.0168 % FS or less.
   * - P2
     - One conversion on the schematic costs 66 s on SKY130 and 134 s on SG13G2 at their slowest corners,
       against the 6 s of R8. The channel holds 928 devices, and gear with a tight truncation tolerance takes
       about 4,500 time points a conversion where the ramps alone need 2,000.
     - Not fixed. No looser option held the widths, and the 2 us cap alone would still cost about 11 s (SKY130)
       and 19 s (SG13G2) a conversion, so fewer conversions, a longer cap or fewer devices must bring the cost
       down. The part-3 benches run RESET at 500 Hz and stop 0.2 ms after their last pulse, which takes a
       two-point run from 8 ms to 3.3 ms of simulated time, but make test still exceeds 60 minutes on 2 cores by
       estimate.
     - ``doc/design.rst`` (Cost of a conversion on the schematic, and Levers tried on the transfer bench), and the
       CI time of each run.
   * - P3
     - ngspice folds net names to lower case, so the sequencer's inner net "sw" joined the port SW.
     - ``fieldsense/topology.py`` refuses two nets of a subcircuit that differ only in case.
     - ``tests/test_topology.py``.
   * - P4
     - With the clock's complements as the two phases, both flip-flops were transparent for the clock inverter's
       skew, and Q1's rise ran through to Q2 at the SW rise.
     - Non-overlapping phases from cross-coupled NORs.
     - ``benches/transfer.sp``: one pulse a conversion that starts within 5 us of the SW fall, at every corner.
   * - P5
     - The dummy node's follower rang at about 15 MHz with only the off gates' drains as its load.
     - Five Cp units on the dummy node.
     - ``benches/transfer.sp`` at every corner.
   * - P6
     - At RESET's rise L1 clears just before L2, and PRE pulsed between the two, which moved Vc by 2 mV before
       the charge.
     - PRE is held off while RESET is high.
     - ``benches/transfer.sp`` (slope and INL at every corner).
   * - P7
     - With trapezoidal integration, steps of tens of nanoseconds at the 2 us cap let a latch settle in its other
       state within one step. On SG13G2 at the default reltol the PNPs' step collapsed as the comparator tripped.
       The operating point fails with Vc free, because the comparator, logic and steering close a loop of very
       high gain at DC.
     - The channel benches solve with gear, trtol=1 and reltol=1e-4, and start with Vc set above Vr, from where
       the reset sequence always ends at the falling trip.
     - ``benches/transfer.sp`` and ``benches/comparator.sp`` complete at every corner in both kits.
       ``benches/startup.sp`` starts from Vc at 0 V and at VDD with the supply at 0 V (S2 below for SG13G2).
   * - P8
     - On SG13G2 the transfer widths at the 2 us cap differ from a 0.1 us run by up to 0.21 us at tt, against the
       0.05 us of the architecture. Vc creeps at rest by 0.27 to 0.59 mV/ms in simulation, which moves the start
       of each charge, while an operating point gives 0.05 mV/ms. Cp's 225 ``cap_cmim`` units, each a capacitor
       behind 55 mOhm, creep the same way alone, and the rate follows the solver, not the tolerances.
     - Not fixed. The SG13G2 INL at the 2 us cap reads 0.0042 % FS at tt against 0.0240 % FS at 0.1 us, both
       within the row, and the slope agrees within 0.02 %. A bench setting or a Cp model that holds the charge
       is still to be found.
     - ``doc/design.rst`` (Widths at the 2 us and 0.1 us caps), once outside CI, and
       ``channel_sg13g2:spec:inl``.

Review of the channel
---------------------

The channel of commit e3f32f4 was reviewed by working cases at limits and mode changes through its schematic with
ngspice, from the locked limits and the architecture alone. The review's decks are not kept in the repository. Full
scale is the transfer slope times 600 mV, 583 to 586 us on SKY130 and 606 us on SG13G2 at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - #
     - case
     - severity
     - fix and cover
   * - K1
     - From Vc = 0 V after a 100 us supply ramp, the comparator's output is high before its bias is up, L1 and L2
       are both set while Vc is about 2 mV, PRE never runs, and the first conversion has no pulse (SKY130 tt,
       ss_hot, ff_hot).
     - serious
     - Fixed: the sequence runs again from each SW fall while RESET is low (S1). ``benches/startup.sp`` at every
       corner in both kits.
   * - K2
     - After power-up the sequence ends while the reference is still settling, and Vr then rises above the Vc it
       left: -1.65 % FS at SKY130 ff_cold and -3.21 % FS at SG13G2 tt on the first conversion.
     - serious
     - Fixed as K1. ``benches/startup.sp`` at every corner in both kits.
   * - K3
     - A supply step of 3.3 to 2.7 V while RESET is low, after the sequence has ended, moves Vr down for tens of
       microseconds. DIS follows COMP, so Vc follows Vr down and stays there: -1.59 % FS at SKY130 tt, -2.31 % FS
       at ss, -40 C, and -2.06 % FS at SG13G2 tt on the next conversion, which recovers after it.
     - serious
     - In part. A later SW fall while RESET is low now runs the sequence again and removes the error; a step after
       the last SW fall before the release still leaves it. No locked row holds a supply step, and no bench
       runs this case since the rerun was added.
   * - K4
     - A Vsen step of 0.5 to 1.1 V in 5 us while RESET is low leaves Vc 0.5 us low (-0.089 % FS, SKY130 ss_cold).
     - minor
     - The transfer bench changes Vsen 1 ms into its RESET low phase, and the SW fall 0.75 ms later reruns the
       sequence. Not run again since the rerun was added.
   * - K5
     - A dip to 2.5 V, below the supply range, for 50 us during a conversion: at most -0.197 % FS (SKY130 ss,
       -40 C, 3.3 V); the next conversion recovers.
     - minor
     - No fix. Outside the locked supply range.
   * - K6
     - Vc creeps upward at rest, so a width depends slightly on the RESET low time: +0.13 us after 3.4 ms of RESET
       low at SKY130 ss_cold, 0.39 mV in 2 ms at ff_hot.
     - minor
     - No fix. The benches release RESET at fixed times; SG13G2's creep is P8.
   * - K7
     - Above 1.1 V the charge mirror runs out of headroom at 2.7 V: 1.4 V reads 57.8 us short and 1.65 V 275 us
       short at SKY130 ss_cold.
     - minor
     - No fix. The port range ends at 1.1 V; the datasheet is to state it (``unbuilt:view:datasheet``).
   * - K8
     - RESET falling during the charge and during the discharge.
     - none found
     - GEOUT falls 8.3 ns after RESET, the sequence ends within 28.6 us, and the next width is within 0.13 us
       (SKY130 ss_cold).
   * - K9
     - SW stopped high or low for several RESET periods.
     - none found
     - The first conversion after SW resumes is within 0.03 us (SKY130 ff_cold and ff_hot).
   * - K10
     - Power-up with RESET high, and Vsen at 0.3 V.
     - none found
     - No pulse until the first RESET low, then the right width (SKY130 tt, ss_cold).

The review did not run the SG13G2 cases of RESET falling mid-conversion and of SW stopped, nor the supply,
temperature and Monte Carlo benches, nor a start at the SG13G2 cold corners, which stopped in the supply ramp with
a time step too small in the core's PNP.

Found while building part 3
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - case
     - fix
     - covered by
   * - S1
     - The startup bench from Vc = 0 V refused the run at every SKY130 corner tried, as in K1 and K2. An L2
       clocked by the rise of COMP still took the glitch. It also let PRE run on where the operating point left
       L1 set with COMP already high, which lifted Vc to VDD in the supply bench, so it was dropped.
     - L2 stays a latch. While RESET is low, each SW high phase holds L1 and L2 clear with FAST off, and the
       sequence runs again from the SW fall, so the last run before the release starts the conversion. After
       power-up, SW must run while RESET is held low (``unbuilt:view:datasheet``).
     - ``benches/startup.sp`` at every corner in both kits, and ``benches/transfer.sp``, whose RESET low phases
       hold two SW high phases each.
   * - S2
     - On SG13G2 the startup bench's run from Vc = VDD stops at tt about 21 us into the supply ramp with a time
       step too small in the core's PNP, and at ff_cold its run from Vc = 0 V stops the same way about 27 us in
       (``.ci/run`` at commit 6059d6f). Of reltol 2e-4, gmin 1e-11 or 1e-15, itl4 50 or 100, maxord 2 and rshunt,
       each lets some corners through the first 0.3 ms and stops others. The PNP is only named because it was the
       last device checked before the solution turned to NaN. K in the reference and STARTING in the sequencer
       are pulled up by the weak 13-device stack alone, which carries picoamperes below about 0.9 V, so during the
       ramp K sat at about a tenth of VDD and STARTING at about half. The start-up then fired all at once near
       0.94 V at ff_cold (PBIAS fell 0.9 V in 2 us), and at tt the latches were released mid-rail with VBG at
       0.75 mV. Over eight step caps from 1.5 to 2.2 us, the ramp stopped in 2 to 8 of 8 runs at the SG13G2
       corners, including ss_cold, which passed in CI by the chance of its cap.
     - One Cp unit from K to VDD and one from STARTING to VDD carry both nodes up with the supply. VBG and the
       core current at tt are unchanged to 10 digits in both kits, and no DC path is added.
     - ``benches/startup.sp`` at every corner in both kits (Channel rows by corner, in the design notes). The
       ramp passed at all eight step caps at every SG13G2 corner and at four SKY130 decks, in runs of the first
       0.12 ms not kept in the repository.
   * - S5
     - Found with S2: at SG13G2 ff_cold the core loop is unstable at its operating point. A 1 nA, 1 us current
       pulse into PBIAS grows to VBG swings of 0.40 V at about 385 kHz, and the start-up bench ran out of
       signoff's 30 minutes on the 1 ps steps it forced. The other corners damp the same pulse. PBIAS was loaded
       by the copies' gates alone.
     - Four Cp units, about 0.8 pF, from PBIAS to VDD set the loop's dominant pole there. With 0.2 pF the pulse
       already dies away at ff_cold.
     - A study deck of the reference module alone with the pulse, at every corner of both kits (not kept in the
       repository): the ringing is gone within 40 us everywhere. ``benches/startup.sp`` gives a figure at SG13G2
       ff_cold. The core loop's AC margin on SG13G2 is still not measured, because ``benches/ref_loop.sp`` finds
       no operating point there (B5).
   * - S6
     - On SKY130, 7 of 630 Monte Carlo samples (seeds 1 to 20 and CI's) print an error at the operating point and
       are voided: gmin stepping stalls near 3e-7 S, where the V-I loop has two states, and the Newton pass that
       follows throws the node between two xhigh_po segments past 1e180 V, where the resistor's expression
       overflows. SG13G2 showed none in 630 samples.
     - ``gshunt=1e-15`` in the option line of every channel bench keeps that pass finite. Dropping noopiter,
       nodesets of VBG and VR, itl2 of 20 or 50 and source stepping were tried and each left a failing sample in
       one kit.
     - The operating points of the 1,260 samples again with the shunt (no error), and the mc bench's 100 samples
       of seeds 7 and 14 in both kits (Short form of the channel benches, in the design notes).
   * - S7
     - The weak pull-up of K and STARTING draws 0.38 uA at 3.6 V and SG13G2 ff_cold, against the 0.3 uA bound
       to which the hand analysis stacks it.
     - Not fixed. It is 2 % of the channel's supply current.
     - Listed under ``unbuilt:study:hand_analysis``.
   * - S4
     - On SG13G2 at ss_cold, the temperature bench's first run, at 27 C with the corner's ss process, 2.7 V and
       high passives, stops at its operating point with a time step too small in the core's PNP, with Vc set to
       0.9 or 1.2 V, and with or without a reset after the temperature is set. The transfer bench's operating
       point at the same corner, at -40 C, converges. Operating points of the whole channel at ss, 2.7 V and high
       passives stop the same way at 20, 27 and 40 C, with typical resistors or typical PNPs too, and with a
       ``.nodeset`` of the reference's nodes from the -40 C solution. They converge at 3.3 V and 27 C, for the
       reference module alone at 2.7 V and 27 C, and along ``dc temp -40 27 1`` of the whole channel, which
       reaches VBG = 1.1851 V at 27 C. So a solution exists, and ngspice does not find it from its own start.
     - Below 3.3 V, the temperature bench solves each run's operating point at 3.3 V and lets the supply fall to
       the corner's in the first 10 us, before Ims brings Vc to the falling trip. At SKY130 ss_cold, Vc then rests
       within 0.023 mV of where the bench leaves it with the operating point at 2.7 V. A rise to 3.6 V over 50 us
       left Vc 1.9 mV lower at SKY130 ff_cold, and one over 10 us 17 mV lower at SG13G2 ff_cold, so the supply is
       not moved above 3.3 V. The SG13G2 ss_cold run's -40 and 125 C widths at 0.8 V agree with the transfer bench's
       at ss_cold and ss_hot within 0.03 us.
     - ``benches/temperature.sp`` at tt, ss_cold and ff_cold in both kits (Channel rows by corner, in the design
       notes).
   * - S3
     - The slope's change over supply by hand from VBG's line regulation alone misses the supply bench: +0.057 %
       at 2.7 V against +0.009 % simulated at SKY130 tt, because the mirrors and the V-I converter follow VDD too.
       On SG13G2 at tt it agrees, +0.048 against +0.048 %.
     - Listed as a miss of the hand analysis; ``make check-hand`` prints it without failing.
     - ``fieldsense/hand.py`` (LISTED) and ``tests/test_hand.py``.

Found while making the short forms
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - case
     - fix
     - covered by
   * - T1
     - The Monte Carlo slope from the currents alone, Tch (Icp(1.1 V) - Icp(0.5 V)) / (0.6 V Ims) with VC held,
       read 0.058 % above the transient slope at SKY130 tt. The charge current also charges the nodes that the
       steering joins to VC, and the discharge current discharges other ones, so a width goes as C_off / C_on
       (45.049 and 45.067 pF at SKY130 tt).
     - The short form ramps VC at 1 mV/us in each state and takes both capacitances from the current that goes
       into them.
     - ``benches/mc.sp`` and ``benches/supply.sp`` against ``benches/full/mc.sp`` in 10 samples in both kits
       (design notes, Short form of the channel benches).
   * - T2
     - With VC held at 1 V for both points, the short form still read 0.019 % above the transient slope in every
       one of 10 SKY130 samples. Icp and Ims move with VC by 15 to 25 pA/V, and a conversion at 1.1 V swings Vc
       well above 1 V.
     - VC is held at the middle of each point's swing, 0.86 V at 0.5 V and 1.2 V at 1.1 V, and Ims is taken at
       both. The 10 samples then agree within 0.0017 % on SKY130 and 0.034 % on SG13G2.
     - As T1.
   * - T3
     - A window of its own for every conversion did not save time on the supply and temperature benches, which
       already ran at 500 Hz: 255 against 240 CPU s (supply, SKY130 tt) and 240 against 214 CPU s (temperature,
       SG13G2 tt). Every conversion pays for its logic and comparator events whatever its length.
     - The supply bench takes its slopes as the mc bench does. The temperature bench keeps its one form.
     - The CPU times in the design notes.
   * - T4
     - A run paused at the first point past the GEOUT rise printed "doAnalyses: Too many iterations without
       convergence" there, since the logic is switching at that point. The run went on and its widths agreed with
       the full form.
     - Each run pauses 30 us after the SW fall instead, where nothing switches, and then at the GEOUT fall.
     - ``benches/transfer.sp``, ``benches/comparator.sp`` and ``benches/startup.sp``.
   * - T5
     - One conversion window at SKY130 tt (Vsen 0.8 V) takes 2,480 accepted time points. Each SW or RESET edge
       takes about 230 of them within 1 to 2 us, and the comparator's trips 150 to 450 each, against 500 for the
       1 ms of quiet charge and discharge at the 2 us cap.
     - Not fixed. The edges are where the latches need the tight truncation tolerance (P7), so a logic whose
       phases hold a wider margin is the lever after this one.
     - The CPU times in the design notes.

Review of the change to the sequencer
-------------------------------------

The change of S1 was reviewed as a change of the plan, from the locked limits, the architecture and the change,
with ngspice at SKY130 tt only. It reviewed the change with L2 clocked by COMP, which S1 then dropped; its cases of
the rerun hold for the latch as well, and the one of the flip-flop (D3) is the glitch that S1 names. The review's
decks are not kept in the repository. Full scale is 600 us.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - #
     - case
     - severity
     - fix and cover
   * - D1
     - RESET released within a few microseconds of an SW fall cuts the rerun while Ims is still discharging:
       +0.556 % FS at 0.5 us and +0.140 % FS at 3 us after the fall, 0 from 5 us on. After a charge cut by RESET,
       the rerun ends 20 to 25 us after the SW fall, and a release 20 us after it reads +0.27 % FS.
     - minor
     - The datasheet is to ask for the release at least 50 us after the last SW fall (``unbuilt:view:datasheet``).
       Every bench releases 0.25 ms after an SW fall.
   * - D2
     - A RESET low phase that lies wholly inside an SW high phase does nothing, so Cp is not reset: after power-up
       with SW stopped high, no pulse from Vc = 0 V and a pulse cut at 1750 us from Vc = VDD.
     - serious
     - Not fixed in the circuit. The datasheet is to ask for SW running and at least 0.2 ms of SW low before the
       release, which the benches keep (``unbuilt:view:datasheet``).
   * - D3
     - After power-up with SW stopped low, a false COMP high of 0.13 us at VDD = 1.49 V sets L2, so PRE (or FAST
       from Vc = VDD) is skipped: no pulse from 0 V, +44.5 % FS from VDD. The design before the change does the
       same.
     - serious
     - Only the rerun from an SW fall repairs it, as in S1; the datasheet is to ask for SW running while RESET is
       held low after power-up. ``benches/startup.sp`` runs SW from the start.
   * - D4
     - RESET falling 5 us before an SW rise during a discharge and low for 250 us: FAST runs for 5 us before the
       SW high phase stops it, and the next width reads +12.2 % FS. Falling 20 us before the rise, the sequence
       ends in time (+0.011 % FS).
     - serious
     - As D2: the release must follow at least 0.2 ms of SW low.
   * - D5
     - RESET falling 100 us into a discharge, or during a charge with the release 250 us after the SW fall.
     - none found
     - The next conversion starts 0.39 mV under Vr, at the trip.
   * - D6
     - COMP rising within 20 ns of an SW rise, slow COMP edges, and COMP chatter of 5 to 200 mV at 1 MHz.
     - none found
     - Pulses on L2 and DIS end within 2.1 ns, and L2 sets once and holds.

The review ran no corner but tt, nothing on SG13G2, no supply ramp but 100 us, and none of the channel's benches
with the new sequencer beyond the start-up bench's log.

Layout
======

We place and route every cell on laygo2 grids in ``fieldsense/layout.py``. Device cells come from the kits' own
generators and are read back as abstracts (outline, diffusion and the terminals s, d and g on metal 1), which laygo2
places as native instances. Wires are routed on routing grids. The horizontal tracks of a grid lie at the terminals of
the placed devices, and its vertical tracks carry the buses. Tap rings and tap bars are drawn as shapes on the same
canvas.

.. list-table::
   :header-rows: 1

   * - kit
     - devices
     - written by
   * - SKY130
     - ``magic::gencell`` for nfet_g5v0d10v5 and pfet_g5v0d10v5 in batch Magic, one finger, gate contact on top,
       flattened into a cell named ``fs_<kind>_w<w>_l<l>``
     - laygo2's Magic export, then Magic's ``gds write``
   * - SG13G2
     - the SG13_dev PCells nmosHV and pmosHV in ``klayout -zz``, flattened, with a gate contact added on top and
       both diffusion ends widened by 40 nm
     - klayout.db in batch KLayout, from the laygo2 design

The SG13G2 PCells place their contacts 70 nm from a diffusion end but 110 nm from the gate, so two devices abutted
at the source/drain pitch would overlap their contacts by 40 nm. We widen the diffusion ends, together with the
implant, well and thick-oxide layers around them, and the contacts of abutted devices then coincide.

Primitives
----------

``current_mirror`` puts one unit in each row. A unit is a series stack of devices on one diffusion, with its cascode
device at the drain end, so the stack needs no metal between its devices. The rows are interdigitated from the bottom
with a dummy row at each end. Tap bars cut the rows into blocks so that every diffusion lies within the kit's
latch-up reach of a tap (15 um on SKY130, 20 um on SG13G2). Sources run left to the ring and gates run to a bus on
the left. Drains and cascode gates run to buses on the right.

``cc_pair`` lays the two devices of a differential pair as ABBA over BAAB, with a dummy at each row end, inside an
n-tap ring for a PMOS pair. Each row has horizontal tracks for TAIL, DA and DB across the devices and two gate
tracks above them. The dummies are tied to the ring through metal 1 columns at the row ends.

We cover the dummies with metal 1 so that all their terminals sit on the rail. Signoff's LVS then drops them as
shorted dummies, in the schematic as well as in the layout.

``guard_ring`` draws a closed tap ring, strapped on metal 1 and contacted along each side. On SG13G2 the contacts
stop 0.6 um short of each bar end, so that crossing bars never crowd their contacts, and the ring corners carry
none.

``ring_cell`` is the test cell of the ring (``ring_p``). It holds one 2/1 um NMOS device in the middle of a substrate
ring. The source is routed on metal 1 to the ring, and the drain and gate are labelled as the ports D and G. The
body is the substrate, so the ring's net VSS is also the source and body of the device, and LVS has a device to
match. Signoff's LVS cannot match a ring with no device inside at all.

Transmission gate
~~~~~~~~~~~~~~~~~

``switches.transmission_gate`` places one nhv and one phv device in parallel between A and B. EN drives the NMOS
gate and ENB the PMOS gate, and the bodies go to VSS and VDD. The NMOS sits in a substrate ring on VSS, and the PMOS
sits above it in an n-tap ring on VDD inside the ring's n-well, 1 um clear of the substrate ring. The PMOS source
is placed straight above the NMOS source, so A and B each run up one metal 2 column from the NMOS terminals to the
PMOS terminals, across the metal 1 straps of both rings. The test cell ``tgate`` is the gate alone.

.. list-table::
   :header-rows: 1

   * - port
     - labelled on
     - function
   * - A, B
     - metal 2, between the rings
     - the two sides of the switch
   * - EN
     - metal 1, NMOS gate contact
     - high closes the switch
   * - ENB
     - metal 1, PMOS gate contact
     - the complement of EN
   * - VSS, VDD
     - metal 1, left side of each ring
     - substrate ring and n-tap ring

Both devices are 1/0.5 um in both kits. The switches steer the charge current and the Ims sink between Cp and a
dummy node held near Vc, and both currents flow all the time, so a switch carries tens of nA across well under a
millivolt and its on-resistance hardly matters. What matters is the charge that a device injects when it switches,
which grows with its gate area, and the off leakage at 125 C into the 45 pF node, which grows with its diffusions.
We therefore keep both devices close to the smallest that the kits allow. The length is the minimum on SKY130
(0.5 um for both kinds) and within 0.1 um of it on SG13G2 (0.45 um for nhv by Gat.a3, 0.4 um for phv by Gat.a4), so
both kits keep one size. The width of 1 um is above W_MIN (0.42 um and 0.30 um). We keep the NMOS and PMOS equal
because their channel charges are of opposite sign at a switching edge and partly cancel. The leakage and
on-resistance that the design notes give asked for no change. The kit modules give the minimum length as ``L_MIN``,
and every MOS device that a kit generates is checked against it, against W_MIN and against the models' L_MAX.

The cell table has no ring entry for ``tgate``, because no single ring encloses both gates. Each device has a ring
of its own, of the other tap type. ``make check-rings`` therefore skips the cell, and ``tests/test_tgate.py`` runs
the ring check on each ring alone, on the layout clipped around it.

Signoff gives ``tgate.area_um2`` as 71.6 um2 on SKY130 and 90.1 um2 on SG13G2, from
``signoff run signoff/channel_<kit>.toml --only drc,lvs,pex`` at commit 55171d4.

Resistor array
~~~~~~~~~~~~~~

``resistor_array`` stands series strings of one unit resistor side by side in one row, inside a substrate ring. Its
test cell ``res_ratio`` holds strings R1, R2 and R3 of 5, 12 and 15 units of 100 kOhm and shows the array's
matching. The channel itself uses R1 = 4 units and R2 = 12 units, with R3 = R2 (design notes, Channel: hand
analysis, Ratios). The unit is res_xhigh_po 2.85 um wide from Magic's generator on SKY130, and a straight rppd
0.5 um wide from the SG13_dev PCell on SG13G2. ``fieldsense/sizing.py`` works out its length at
tt from the kit's model equations and rounds it to 10 nm on SKY130, where the generator centres the body, and to
5 nm on SG13G2.

.. list-table::
   :header-rows: 1

   * - kit
     - unit l
     - hand model
     - ngspice at tt
     - pitch
     - area
   * - SKY130
     - 139.63 um
     - 99,997 ohm
     - 99,997 ohm
     - 3.33 um
     - 17,348 um2
   * - SG13G2
     - 196.645 um
     - 99,999 ohm
     - 99,999 ohm
     - 0.68 um
     - 5,454 um2

The resistances come from ``tests/test_resistor_unit.py`` (one unit at 0.1 V, 27 C) and the areas from
``signoff run signoff/channel_<kit>.toml --only drc,lvs,pex``, both at commit f0f767f.

The SG13G2 body simulates 0.012 um wider than drawn, not 0.006 um. The rppd subcircuit adds 0.006 um to w and
passes it to an r3_cmc card whose xw adds another 0.006 um. With 0.006 um alone the hand model reads 1.2 % high.

``primitives.interdigitate`` orders the 32 units about the middle of the row, with one dummy at each end whose
heads are both tied to the ring. A string of odd count cannot be centred exactly in a row of even length. R1 sits
0.1 pitch left of the middle and R3 0.033 pitch right of it, the least that 5 and 15 units allow, and R2 is exact.

Consecutive units of a string are joined head to head, alternately at the top and the bottom, on metal 2 tracks
with a via down to each head. The left-edge rule assigns the joins of each side to tracks, and takes three a side,
which is the most joins over any one point. On SKY130 the heads are 2 um tall and carry all three tracks. On
SG13G2 one track lies on the heads and the others below or above them, reached by metal 1 stubs. Each string end
runs on metal 1 past the tracks to a metal 2 pad, which carries its port label.

Bodies are 480 nm apart on SKY130, the generator's own res_spacing, and Magic fills the implant gaps between
neighbours when it writes the GDS. On SG13G2 they are 180 nm apart, the PCell's least poly space, and the pSD,
SalBlock and EXTBlock of neighbours overlap.

Magic extracts a 2.85 um wide xhigh_po body as ``sky130_fd_pr__res_xhigh_po_2p85``, which takes l alone, so the
SKY130 kit netlist writes that name with no w. The kit declares the fixed width with the device, and the netlist
writer refuses any other. Signoff's LVS does not compare resistor bodies, so we read the sizes in
``build/extracted/res_ratio.spice`` after ``signoff extract``. Every unit came out at the schematic's l (and w on
SG13G2).

Capacitor array
~~~~~~~~~~~~~~~

``cap_array`` (``fieldsense/capacitors.py``) is Cp of the channel, rows and columns of square MIM units of about
10 um in a ring of dummy units. The unit is Magic's ``sky130_fd_pr__cap_mim_m3_1`` on SKY130 and the SG13_dev PCell ``cmim``
(model ``cap_cmim``) on SG13G2.
Its abstract carries the top plate, the bottom plate and, on SKY130, the via3 column on the unit's right that brings
the bottom plate up to metal4.

- The MIM's lower metal (metal3, Metal5) is one plate under the whole array. It is BOT, which the channel grounds.
- The top plates of each column are joined on the metal above the MIM (metal4, TopMetal1). One bus on that metal
  crosses a middle row gap, joins the columns and leaves the ring on both sides. TOP is labelled at its left end.
- Every dummy has its top plate tied to BOT, so LVS drops it as a shorted device. On SKY130 the tie is a metal4
  bridge to the unit's own via3 column. On SG13G2 it is a TopVia1 outside the ring, 1 um off the top plate, which
  keeps it 1.4 um from the nearest MIM contact (Magic's rules ask for 1.17 um).
- The row gap of the bus is wider than the others, so that the bus keeps its space to the dummies' top metal where
  it passes through the ring (m4.5ab, TM1.b).

The kit-neutral netlist holds one unit count for both kits, so the count and the unit are sized in two steps.
``sizing.cap_array`` first picks the near-square array (as many columns as rows, or one more) of a 10 x 10 um trial
unit whose capacitance at tt lies nearest 45 pF, in each kit, and the smaller of the two arrays is taken, 15 x 15.
``sizing.cap_unit`` then sizes each kit's square unit, on a 50 nm grid, so that 225 units hold 45 pF. A unit is
2 fF/um2 on (w + 0.15 um)(l + 0.15 um) on SKY130, and 1.5 fF/um2 on wl plus 40 aF/um of perimeter on SG13G2. ngspice
gives the same unit capacitance to five digits (``tests/test_capacitors.py``).

.. list-table::
   :header-rows: 1

   * - figure
     - SKY130
     - SG13G2
   * - trial array of 10 um units for 45 pF
     - 15 x 15
     - 17 x 17
   * - unit
     - 9.85 x 9.85 um, 200.0 fF
     - 11.5 x 11.5 um, 200.2 fF
   * - unit outline and pitch
     - 11.71 x 10.25 um, 12.91 x 11.45 um
     - 12.70 x 12.70 um, 13.30 x 13.30 um
   * - active and dummy units
     - 225 and 64
     - 225 and 64
   * - Cp by hand and extracted
     - 45.00 and 47.56 pF
     - 45.05 and 45.58 pF
   * - cap_array.area_um2
     - 42,329 um2
     - 52,658 um2

The extracted figures are ngspice's at 1 MHz and tt on the netlist of ``signoff extract signoff/channel_<kit>.toml
cap_array``, through ``benches/cap_value.sp``, and the areas come from ``signoff run signoff/channel_<kit>.toml --only
drc,lvs,pex``, both at commit 94df0a6. Until that commit the unit was 10 x 10 um in both kits, and the SG13G2 test
cell held 225 of the 289 units that its Cp needed (34.1 pF).

The SKY130 extraction holds about 2.6 pF of wiring from TOP to BOT. About 1.7 pF of it is metal4 over metal3 inside
the MIMs (84 aF/um2 in Magic's rules, on 92 um2 a unit), although the MIM's top plate lies between the two. The
extracted Cp is therefore about 6 % above the model's. The channel's slope does not depend on Cp, only the swing of
Vc does.

We timed the full Cp array of each kit alone with the 10 um unit, at commit 1e3973f. Build is the one-off build of the cell with its
device. Each check is ``signoff run`` of a configuration that lists only cap_array, ``--only`` that check, wall time
with the tool's start. The 8-core machine was shared, and repeated runs differed by up to a quarter.

.. list-table::
   :header-rows: 1

   * - step
     - SKY130, 15 x 15
     - SG13G2, 17 x 17
   * - build
     - 2.3 s
     - 4.8 s
   * - drc
     - 15.3 s
     - 7.8 s
   * - lvs
     - 4.0 s
     - 1.2 s
   * - pex
     - 3.6 s
     - 1.1 s

With the test cell, ``signoff run signoff/channel_<kit>.toml --only drc,lvs,pex`` took 16.6 s against 6.2 s without
it on SKY130, and 6.5 s against 6.3 s on SG13G2. The full arrays add seconds, not minutes, to a kit's run, so time
did not set the size of the test cell. Parasitics stay "c", so Magic extracts no resistance on this cell.

Guard-ring check
----------------

Signoff cannot tell a cell with its guard ring from one without, so we check every ring of the test cells after each
build with ``fieldsense/checks/rings.py`` (``make check-rings``). The ring's net, its tap type and the number of gates
are taken from the cell table in ``fieldsense/cells.py`` and the cell's committed netlist, not from the layout. A cell
passes when all of the following hold:

- A closed tap ring exists, and every gate (diffusion under poly) lies wholly inside one.
- The layout holds exactly the expected number of gates.
- A p ring lies wholly in the p implant and touches neither the n implant nor the n-well.
- An n ring lies wholly in its n-well and touches no p implant. On SKY130 it also lies wholly in the n implant,
  which SG13G2 does not draw.
- On each cut layer of the tap's contact stack, no stretch of the ring lies farther than 1.5 um from a contact.
- Each strap layer covers the ring except for a margin at its edges. The margin is 115 nm for li and 100 nm for
  met1 on SKY130, and 100 nm for Metal1 on SG13G2.
- The metal strap carries a label of the ring's net and no label of another net.

When the layout lacks a layer that the check needs, the check stops with ``RINGS ERROR``, so a layer moved to another
datatype never reads as empty. Layers that must not touch the ring (the other implant, a p ring's well) may be
absent. ``tests/cases/drawn.py`` draws one failing layout of each kind for both kits, and
``tests/test_rings.py`` runs the check on each.

On SG13G2 the tap and the device diffusion are both Activ, so a gate drawn across the ring's inner edge merges into
the ring. The check still fails such a gate, as an open strap and as a gate that is not wholly inside, but the case
cannot tell "not inside" from "outside". The SKY130 case can.

Cells not placed by laygo2
--------------------------

None. We place and route every cell of both kits through laygo2. On SG13G2 we write the laygo2 design out with
klayout.db, which is the kit's planned path and not a fallback.

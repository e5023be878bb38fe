Layout
======

Every cell is placed and routed on laygo2 grids in ``fieldsense/layout.py``. Device cells come from the kits' own
generators and are read back as abstracts (outline, diffusion and the terminals s, d and g on metal 1), which laygo2
places as native instances. Wires are routed on routing grids whose horizontal tracks lie at the terminals of the
placed devices and whose vertical tracks carry the buses. Tap rings and tap bars are drawn as shapes on the same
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

The PCells place their contacts 70 nm from a diffusion end but 110 nm from the gate, so two devices abutted at the
source/drain pitch would overlap their contacts by 40 nm. Widening the diffusion ends, with the implant, well and
thick-oxide layers around them, makes the contacts of abutted devices coincide.

Primitives
----------

``current_mirror`` puts one unit in each row. A unit is a series stack of devices on one diffusion, with its cascode
device at the drain end, so the stack needs no metal between its devices. The rows are interdigitated from the bottom
with a dummy row at each end, and tap bars cut the rows into blocks so that every diffusion lies within the kit's
latch-up reach of a tap (15 um on SKY130, 20 um on SG13G2). Sources run left to the ring, gates to a bus on the left,
and drains and cascode gates to buses on the right.

``cc_pair`` lays the two devices of a differential pair as ABBA over BAAB, with a dummy at each row end, inside an
n-tap ring for a PMOS pair. Each row has horizontal tracks for TAIL, DA and DB across the devices and two gate
tracks above them. The dummies are tied to the ring through metal 1 columns at the row ends.

Dummies are covered by metal 1 so that all their terminals sit on the rail, and signoff's LVS drops them as shorted
dummies, in the schematic as well.

``guard_ring`` draws a closed tap ring, strapped on metal 1 and contacted along each side. On SG13G2 the contacts
stop 0.6 um short of each bar end, so that crossing bars never crowd their contacts, and the ring corners carry
none.

``ring_cell`` is the ring's own test cell (``ring_p``). It holds one 2/1 um NMOS device in the middle of a substrate
ring, with its source routed on metal 1 to the ring and its drain and gate labelled as the ports D and G. The body
is the substrate, so the ring's net VSS is also the device's source and body, and LVS has a device to match. A ring
with no device inside cannot be matched by signoff's LVS at all.

Guard-ring check
----------------

signoff cannot tell a cell with its guard ring from one without, so ``fieldsense/checks/rings.py`` checks every
ring of the test cells after each build (``make check-rings``). The ring's net, its tap type and the number of gates
come from the cell table in ``fieldsense/cells.py`` and the cell's committed netlist, not from the layout. A cell
passes when all of the following hold:

- a closed tap ring exists, and every gate (diffusion under poly) lies wholly inside one;
- the layout holds exactly the expected number of gates;
- a p ring lies wholly in the p implant and touches neither the n implant nor the n-well, and an n ring lies wholly
  in its n-well (and in the n implant on SKY130, since SG13G2 draws none) and touches no p implant;
- no stretch of the ring lies farther than 1.5 um from a contact, on each cut layer of the tap's contact stack;
- each strap layer covers the ring but a margin at its edges (SKY130 li 115 nm, met1 100 nm; SG13G2 Metal1 100 nm);
- the metal strap carries a label of the ring's net and no label of another net.

A layer that the check needs and that the layout lacks stops the check with ``RINGS ERROR``, so a layer moved to
another datatype never reads as empty. Layers that must not touch the ring (the other implant, a p ring's well) may
be absent. The drawn cases in ``tests/test_rings.py`` hold one failing layout of each kind for both kits.

On SG13G2 the tap and the device diffusion are both Activ, so a gate drawn across the ring's inner edge merges
into the ring. The check still fails it, as an open strap and a gate that is not wholly inside, but such a case
cannot tell "not inside" from "outside". The SKY130 case can.

Cells not placed by laygo2
--------------------------

None. Every cell of both kits is placed and routed through laygo2. On SG13G2 the laygo2 design is written out with
klayout.db, which is the kit's planned path, not a fallback.

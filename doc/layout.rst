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

``current_mirror`` puts one unit in each row. A unit is a series stack of devices on one diffusion, with its cascode device at the drain end, so the stack needs no metal between its devices. The rows
are interdigitated from the bottom with a dummy row at each end, and tap bars cut the rows into blocks so that
every diffusion lies within the kit's latch-up reach of a tap (15 um on SKY130, 20 um on SG13G2). Sources run left
to the ring, gates to a bus on the left, and drains and cascode gates to buses on the right.

``cc_pair`` lays the two devices of a differential pair as ABBA over BAAB, with a dummy at each row end, inside an
n-tap ring for a PMOS pair. Each row has horizontal tracks for TAIL, DA and DB across the devices and two gate
tracks above them. The dummies are tied to the ring through metal 1 columns at the row ends.

``guard_ring`` draws a closed tap ring, strapped on metal 1 and contacted along each side. On SG13G2 the contacts
stop 0.6 um short of each bar end, so that crossing bars never crowd their contacts, and the ring corners carry
none. Dummies are covered
by metal 1 so that all their terminals sit on the rail, and signoff's LVS drops them as shorted dummies, in the
schematic as well.

Cells not placed by laygo2
--------------------------

None. Every cell of both kits is placed and routed through laygo2. On SG13G2 the laygo2 design is written out with
klayout.db, which is the kit's planned path, not a fallback.

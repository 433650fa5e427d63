.. ==========================================================================
   layout.rst   drawing conventions of the analog cells
   ==========================================================================

==========================
Analog layout conventions
==========================

The comparator ``comp``, the bias cell ``bias`` and the CSA and logic cells of
the pixel are drawn by the analog row generator
(``kospixelsizer/layout/analog.py``) from the netlists that ``kospixelsizer
netlist`` writes, so a change of the sizes file reaches the schematic and the
layout together. The priority cell keeps its own gate-row generator. The pixel
(Section 5) stacks these cells and adds the electrode and the lines of the
column. The comparator is drawn once, as the pixel needs it, and the same
cell is signed off on its own.


1 Row
=====

Every device is a 3.3 V device of the kit under ThickGateOx. A cell is one
row, described from the bottom up in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Band
     - Content
   * - VSS rail
     - p+ tap (Activ in pSD) along the whole cell, under a 0.5 um Metal1 rail
   * - NMOS band
     - every sg13_hv_nmos, bottom-aligned 0.65 um above the tap, bodies on VSS
   * - Gate gap
     - 1.3 um, holding the poly contacts of both bands
   * - PMOS band
     - every sg13_hv_pmos in one NWell, top-aligned, bodies on AVDD
   * - AVDD rail
     - n+ tap in the NWell, under a 0.5 um Metal1 rail

Both taps run the full width of the cell, so no device is more than the
height of its band from a tap (LU.a and LU.b allow 20 um). A device is a strip
of fingers with source and drain columns alternating from the left, a source
first unless the floorplan flips it. A wide device is split into fingers no
wider than the floorplan allows, with the finger width on the 5 nm grid, and
its two-finger form shares the drain column, which halves the drain
junction. A bank of equal narrow devices that must keep its width, such as
the four copies of the CSA load in the VBP master, is drawn as one finger over
one Activ island per device, the islands 0.3 um apart under one gate, so that
the bank takes the length of one device. A column on the supply of its band runs on Metal1 straight into the
rail. Every other column and every gate reaches its net through a via stack.


2 Routing
=========

Each net other than the supplies has one horizontal Metal3 track, and the
tracks lie on a 0.5 um pitch between the rails. The layers are used as given
below.

.. list-table::
   :header-rows: 1
   :widths: 14 50

   * - Layer
     - Use
   * - Metal1
     - contact columns, poly contact pads, the two rails
   * - Metal2
     - one vertical stub from each contact column or poly contact to its track
   * - Metal3
     - the horizontal tracks, one net each
   * - Metal4
     - vertical drops from MIM plates to their tracks or rails, and the
       lines that leave the cell at its top edge
   * - Metal5
     - bottom plates of the MIMs, and the landings of their top plates
   * - TopMetal1
     - top plates of the MIMs, one sheet for the MIMs of one row that share a
       net
   * - TopMetal2
     - kept free for the electrode and the ring of the pixel

Tracks are assigned by a search that takes next the net with the fewest free
tracks, and a net is refused a track where its span or one of its stubs would
come closer than 0.21 um to another net. A cell whose nets do not fit stops
the layout with the cell's name, and nothing is written for it.


3 MIMs
======

Every cap_cmim is the kit's cmim PCell, loaded with the klayout module from the
kit's ``libs.tech/klayout/python``. The MIMs are placed on a grid over the row.
The bottom plate (Metal5) reaches its net through a Metal4 drop anywhere
under the plate. The top plate (TopMetal1) is strapped to a TopVia1 on a
Metal5 landing beside the plate, 0.6 um from it, and drops from there on
Metal4. Neighbouring MIMs of one grid row whose top plates share a net share
one TopMetal1 sheet and one landing. The bias cell connects the supply to
the top plate of each decoupling MIM, so that its MIMs on AVDD share their
landings, and the lines stay on Metal5.


4 Ports and column lines
========================

Every port is labelled in the top cell with a pin shape and a text on the same
metal: the supplies on their Metal1 rails, a port inside the cell on its
Metal3 track, and a column line on Metal4 at the top edge. The column lines
run vertically at a 1 um pitch, in the order of the table below, which the
pixel must keep. Their x is measured from the origin of the cell, which is
the left edge of the pixel pitch. The first device strip of a generated cell
starts at that origin, so its NWell, pSD and ThickGateOx reach 0.62 um past
it on the left.

.. list-table::
   :header-rows: 1
   :widths: 12 10 40

   * - Line
     - x (um)
     - Use in the pixel
   * - VBP
     - 0.5
     - gate of the CSA load
   * - VCAS
     - 1.5
     - gate of the cascode
   * - VFB
     - 2.5
     - Mf gate between hits, through the starve device
   * - VBR
     - 3.5
     - gate of the starve device
   * - VRST
     - 4.5
     - Mf gate during a reset
   * - VBN
     - 5.5
     - comparator tail and second-stage source
   * - VBPU
     - 6.5
     - none, it feeds the bus pull-ups between row 63 and the bias cell

The lines are 0.3 um wide on Metal4.

VFB and VBR are high-impedance lines, about 6.7 MOhm and 7.9 MOhm at their
nanoampere references on 0.5 pF of column line. By hand, each millivolt on
them allows only about 0.15 fF of coupling to a line that swings the full
supply, and a full-swing neighbour over the 3.2 mm of the column would move
them by about 0.5 V. Their neighbours in the table are therefore quiet lines (VCAS,
VBR, VRST), and no switching line may run beside VFB or VBR in the pixel or
the column. The coupling from every switching net to them is to be checked
in the extraction of the column.

The supplies of a generated cell are its two Metal1 rails. In the pixel they
reach the vertical supply lines of Section 5.


5 Pixel
=======

The pixel generator (``kospixelsizer/layout/pixel.py``) draws one row of the
column inside the 50 um pitch from the sizes file and a row number. It places
a pull-down for every address bit of the row that is 0, so the column can
draw every row with it. Row 0 is the cell ``pixel``, and row N is
``pixel_N``. Four cells are stacked on the left, 1.6 um apart, from the bottom
up as in the table below. Each is drawn by the generators of Sections 1 to 4
without labels, because the pixel names the nets.

.. list-table::
   :header-rows: 1
   :widths: 14 16 50

   * - Cell
     - Supplies
     - Content
   * - ``prio``
     - DVDD, DVSS
     - the priority cell, the same cell as its own sign-off cell
   * - ``logic_N``
     - DVDD, DVSS
     - the selector gates (HITB, CSA_RSTB, S_HOLD, S_FB) and the address
       pull-downs of row N
   * - ``csa``
     - AVDD, VSS
     - M1, M2, M3, Mf, the Mf gate switches, Cf and CL
   * - ``comp``
     - AVDD, VSS
     - the comparator, the same cell as its own sign-off cell

The priority cell and the logic stand on a substrate of their own under a
DigiBnd (16/0) marker, whose taps are DVSS. The kit's Magic extraction, which
the sign-off LVS uses, reads the digital substrate from that layer, while the
kit's KLayout deck reads DigiSub (60/0), which the generator does not draw.
DVSS and VSS therefore meet only outside the pixel, as Section 2.6 of the
architecture asks. The CSA and the comparator return on VSS.

Every line is a vertical Metal4 wire 0.3 um wide. A cell reaches a line with
its own Metal3 track, which the cell's router extends to the line's x and
ends in a Via3 and a Metal4 pad. Three groups are used, given below with their
x from the left edge of the pitch.

.. list-table::
   :header-rows: 1
   :widths: 18 22 46

   * - Group
     - x (um)
     - Lines
   * - Bias
     - 0.5 to 5.5
     - VBP VCAS VFB VBR VRST VBN at the x of Section 4, full height
   * - Between cells
     - 7.10 to 9.85
     - S_FB, S_HOLD, CSA_RST, OUT and HIT on one x (their cells never overlap),
       ADDREN, CSA_RSTB, each from its lowest to its highest track
   * - Band
     - 30.17 to 40.62
     - VTH, an empty slot, COMP, MASK, FREEZE, PFI (PFO on the same x),
       COL_RST, AB0 to AB6 with an empty slot between every two, full height
       except PFI and PFO

The band starts 0.8 um right of the comparator's row, the widest cell. VTH
stands beside the quiet VSS column, with an empty slot between it and COMP,
because VTH is driven from outside the column. Address lines one slot apart
coupled by about 0.7 pF over the 64 rows of the column, which let a line held
high dip under 30 % of DVDD when both its neighbours fell, so every two
address lines have an empty slot between them. COL_RST, which rests while a
hit takes the bus, stands between the priority chain and AB0, because the
rising PFO segments of a ripple held AB0 up beside them (column datasheet).
PFI
enters from the top edge and ends at the PFI track of the priority cell, and
PFO leaves that cell at a lower track and runs to the bottom edge on the same
x, so that a stack of rows forms the chain. A cell crossed by a line that it
does not use keeps its own Metal4 off that x.

The supplies run the full height on 1 um Metal4 columns: VSS at 29.12 um,
AVDD at 41.78 um, DVDD at 45.08 um and DVSS at 48.38 um. The Metal1 rails of
the cells are extended to their column and joined with two via stacks each.
AVDD, DVDD and DVSS have a 1.64 um TopMetal1 strap over their columns, joined
to them at five points. VSS is the TopMetal1 shield.

The electrode is a 20 um TopMetal2 square centred at (23, 25) um, with a
15.8 um passivation opening (Pas.c asks for 2.1 um of TopMetal2 round it). The
ring is a 2.5 um TopMetal2 frame 2.5 um from the electrode, with 2.5 um arms to
all four edges at the electrode's centre, so that the ring of a column, and of
an array of columns, joins into one grid by abutment. The shield is one
TopMetal1 sheet from x = 10.0 um to 39.3 um over the full height, so that the
shields of a column join into one VSS rail 29.3 um wide, over the cells and
the band. Its right edge keeps the 1.64 um TopMetal1 space to the AVDD strap.

Cf stands at the electrode's left edge, mostly under the gap between the
electrode and the ring (x 11.3 um to 13.15 um, with the electrode from 13 um).
Its top plate is IN, and a TopMetal1 rectangle over the Cf PCell, its strap and
a 2 um pad carries one TopVia2, under the electrode, up to it. The shield has a hole 1.7 um round that rectangle. CL has its top
plate on VSS, so it sits under the shield and joins it, and its Metal5
bottom plate is OUT, as is that of Cf. The input device and Mf stand at the
right end of the CSA, under Cf, so that the IN track is 7 um long.

The nets that swing at a reset (CSA_RST, CSA_RSTB, S_HOLD, S_FB) are kept at
least two tracks from IN and from OUT where their spans overlap, and the
comparator keeps INP and INN two tracks from its switching nodes b, COMP and h
and from each other. The benches probe OUT and G, which are labelled as text
in the top cell. The extracted coupling of these nets is given in the pixel
datasheet.

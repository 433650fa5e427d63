.. ==========================================================================
   layout.rst   drawing conventions of the analog cells
   ==========================================================================

==========================
Analog layout conventions
==========================

The comparator ``comp`` and the bias cell ``bias`` are drawn by the analog row
generator (``kospixelsizer/layout/analog.py``) from the netlists that
``kospixelsizer netlist`` writes, so a change of the sizes file reaches the
schematic and the layout together. The priority cell keeps its own gate-row
generator. The pixel and the column reuse the conventions below.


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

The supplies of a generated cell are its two Metal1 rails. How the vertical
supply lines of the column reach them is set by the column floorplan, which
is not drawn yet.

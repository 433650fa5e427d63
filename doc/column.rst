.. ==========================================================================
   column.rst   datasheet of the 64-row column
   ==========================================================================

===========
Column
===========

The column (cell ``column``) stacks 64 pixels at the 50 um pitch, row 0 at
the top and row 63 at the bottom. The priority chain runs down from row 0,
whose PFI is tied to DVSS, to the PFO port under row 63. Below row 63 stand
the bus end with the seven address pull-ups and, at the bottom edge, the bias
cell. Every row is drawn by the pixel generator with its own address
pull-downs, so the column is generated from the sizes file alone
(``kospixelsizer layout column``, ``kospixelsizer/layout/column.py``).


1 Floor plan
============

The regions of the column are listed below from the bottom edge up, with
their y in um, as drawn from the committed sizes file.

.. list-table::
   :header-rows: 1
   :widths: 22 20 50

   * - Region
     - y (um)
     - Content
   * - Bias cell
     - 0 to 36.90
     - the cell ``bias`` of the bias datasheet, lines leaving its top edge
   * - Jogs
     - 37.90 to 44.50
     - the twelve lines of the band turn right on Metal5, one every 0.6 um
   * - Bus end
     - 45.50 to 54.02
     - cell ``busend``: the seven pull-ups on VBPU, under DigiBnd
   * - Rows 63 to 0
     - 54.82 to 3254.82
     - row N at 54.82 + (63 - N) x 50
   * - Chain start
     - 3254.82 to 3255.72
     - PFI of row 0 turned to the DVSS column on Metal4

The column is 50 um wide. The bias cell's NWell reaches 0.62 um past the
left edge, so the drawn box is 50.62 x 3255.72 um.

The band of the pixel (VTH, MASK, FREEZE, COL_RST, PFO and AB0 to AB6 at x
30.17 to 37.32 um) lies over the MIMs of the bias cell. Under row 63 each of
these lines therefore turns right on Metal5 and runs down at x 42.70 to
48.75 um, on a 0.55 um pitch, where the bias cell has no metal above Metal3,
to the bottom edge. The bias lines VBP, VCAS, VFB, VBR, VRST and VBN leave the
top edge of the bias cell at the x of the pixel (0.5 to 5.5 um) and run
straight up through every row. VBPU (6.5 um) ends at the pull-ups.

The pull-ups are PMOS current sources of 4.0/1.0 um on DVDD, one for each
address line, with their gates on VBPU, whose master is in the bias cell. They
stand on the digital substrate with the logic of the rows, so their taps are
DVSS.


2 Ports
=======

Every port is labelled on metal in the top cell, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 44

   * - Port
     - Layer
     - Place
   * - AB0 to AB6, PFO, COL_RST, FREEZE, MASK, VTH
     - Metal4
     - bottom edge, x 42.70 to 48.75 um
   * - GRING
     - TopMetal2
     - bottom edge, the ring arm of row 63 carried down over the bias cell
   * - IN0 to IN63
     - TopMetal2
     - the electrode of each row
   * - VBP, VCAS, VFB, VBR, VRST, VBN, VBPU
     - Metal4
     - the top edge of the bias cell, where the bias lines leave it
   * - VREP
     - Metal3
     - the VREP track inside the bias cell, which has no line of the column
   * - AVDD, DVDD, DVSS
     - TopMetal1
     - bottom edge, the straps of the rows carried down over the bias cell
   * - VSS
     - TopMetal1
     - the bottom of the VSS rail, in the strip under row 63

The bias line ports take the reference currents of the bias DAC, as the pixel
benches do with ideal sources (bias datasheet).


3 Supplies
==========

AVDD, DVDD and DVSS run on the 1.64 um TopMetal1 straps and 1 um Metal4
columns of the rows, and the straps go on over the bias cell to the bottom
edge. AVDD reaches the upper rail of the bias cell through a via stack at x
41.78 um. The pull-ups take DVDD and DVSS from the Metal4 columns of row 63.

The VSS shields of the rows abut into one TopMetal1 rail 29.3 um wide from row
0 to the strip under row 63, which holds the VSS port. A Metal4 strap at x
38.40 um takes VSS down to the lower rail of the bias cell. The logic, the
priority cells, the pull-downs and the pull-ups return on DVSS, and DVSS and
VSS meet only outside the column.


4 Layout
========

The figure below shows the bottom 106 um of the column: the bias cell with
its MIMs, the jogs, the bus end and the lowest rows. It was made by
``$PYTHON_EXE scripts/layout_picture.py build/gds/column.gds
doc/figures/column_busend.png -1 -1 51 106 700`` from the layout of commit
2b06456.

.. image:: figures/column_busend.png
   :width: 60 %


5 Sign-off checks
=================

The figures below are from ``signoff run signoff/column.toml --only
drc,lvs,pex -v`` at commit e5cbb38 on this machine, which took 29 s with
the five cells checked in parallel.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (28 s for all five cells)
   * - lvs
     - 4488 devices and 89 ports match, flattened (26 s)
   * - pex
     - 23291 fF of wiring capacitance, no resistor (27 s)
   * - size
     - 1.648e5 um2 (area_um2), 50.62 x 3255.72 um

The column is extracted with capacitance only. With the resistance extraction
(parasitics "rc") Magic joins DVSS and VSS, which DigiBnd keeps apart in the
capacitance extraction, and the sign-off refuses the changed circuit (2080
nets against 2081 in the schematic). The item stays open on the pending list
with a reason starting 'tool:', and the resistances of the rails and lines
are given by hand in Section 6.

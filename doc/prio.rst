.. ==========================================================================
   prio.rst   priority cell datasheet
   ==========================================================================

======================
Priority cell ``prio``
======================

The priority cell holds the mask gate G0 and the priority logic of one pixel.
It is static CMOS of sg13_hv_nmos and sg13_hv_pmos on DVDD and has no static
current. A hit of the comparator (COMP) with MASK high raises HIT. The hit row
nearest row 0 takes the address bus with ADDREN, and the PFO output tells every
row below it that the bus is taken. The column readout unit answers with
COL_RST, which resets the CSA of the row that holds the bus.


1 Function
==========

The logic follows Fig. 3 of "Detailed study of the column-based priority logic
readout of Topmetal-II- CMOS pixel direct charge sensor", with one change. The
column line FREEZE replaces COL_RST in the hold term of ADDREN. The readout unit
asserts FREEZE when AB6 falls, before its four-cycle wait, and releases it after
COL_RST. A row that is hit while FREEZE is high therefore waits for the next
readout, and is never reset unread. The equations are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 50

   * - Output
     - Equation
   * - HIT
     - COMP and MASK
   * - ADDREN
     - HIT and not PFI and (not FREEZE or ADDREN)
   * - PFO
     - PFI or ADDREN
   * - CSA_RST
     - ADDREN and COL_RST


2 Ports
=======

The ports are listed below in the order of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 40

   * - Port
     - Direction
     - Layer
     - Meaning
   * - COMP
     - input
     - Metal3
     - comparator output of the pixel
   * - MASK
     - input
     - Metal3
     - 1 enables hits, one line for the column
   * - PFI
     - input
     - Metal3
     - priority in, from the row above (row 0 ties it to VSS)
   * - FREEZE
     - input
     - Metal3
     - no new row may take the bus while it is 1
   * - COL_RST
     - input
     - Metal3
     - column reset from the readout unit
   * - HIT
     - output
     - Metal3
     - drives the Mf gate selector
   * - ADDREN
     - output
     - Metal3
     - gates the address pull-downs of the row
   * - PFO
     - output
     - Metal3
     - priority out, to the row below
   * - CSA_RST
     - output
     - Metal3
     - selects VRST on the Mf gate
   * - DVDD
     - supply
     - Metal1
     - 3.3 V digital supply, top rail
   * - VSS
     - supply
     - Metal1
     - ground, bottom rail


3 Circuit
=========

Each gate is an NMOS and a PMOS diffusion strip under shared poly, and every
transistor has L = 0.45 um. The gate list in ``kospixelsizer/cells/prio.py``
and the widths of ``designs/pixel.sizes.toml`` feed both the netlist and the
layout generator, so an edit of either changes schematic and layout together.
The gates are listed below in their order from left to right.

.. list-table::
   :header-rows: 1
   :widths: 10 40 8 8

   * - Gate
     - Function
     - Wn (um)
     - Wp (um)
   * - mask
     - HITB = not (COMP and MASK), the mask gate G0
     - 0.8
     - 0.6
   * - hit
     - HIT = not HITB
     - 0.6
     - 1.2
   * - pfib
     - PFIB = not PFI
     - 1.0
     - 1.6
   * - freezeb
     - FREEZEB = not FREEZE
     - 0.3
     - 0.6
   * - hold
     - ADDRENB = not (HIT and PFIB and (FREEZEB or ADDREN))
     - 0.6
     - 0.6
   * - addren
     - ADDREN = not ADDRENB
     - 0.6
     - 1.2
   * - pfo
     - PFO = not (PFIB and ADDRENB)
     - 1.6
     - 2.0
   * - rstb
     - CSA_RSTB = not (ADDREN and COL_RST)
     - 0.8
     - 0.6
   * - rst
     - CSA_RST = not CSA_RSTB
     - 0.6
     - 1.2

The hold gate and the ADDREN inverter form the hold loop. The path from PFI to
PFO is two gates (pfib and pfo), because a static CMOS gate inverts and PFO
must follow PFI with the same sense. Its widths were chosen for the ripple
through 63 rows, and the hold gate was made small to take load off PFIB.


4 Layout
========

The cell is drawn by the gdstk row generator in
``kospixelsizer/layout/row.py``. NMOS strips sit above a ptap under the VSS
rail and PMOS strips below an ntap under the DVDD rail, so the wells are tied
inside the cell. Every signal net runs on one horizontal Metal3 track, reached
from the contacts by upright Metal2 stubs, and each port is labelled on its
track (pin on datatype 2, text on datatype 25). The figures below come from
the sign-off run described in Section 5.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10

   * - Figure
     - Value
     - Unit
   * - Width
     - 21.34
     - um
   * - Height
     - 7.82
     - um
   * - Area (prio.area_um2)
     - 166.88
     - um²
   * - Wiring capacitance (prio.wiring_fF)
     - 21.37
     - fF
   * - Devices matched by LVS
     - 30
     -

The width and height are printed by ``kospixelsizer layout``. The cell fits
the 50 um pixel with 42 um of its height left for the CSA, comparator and
electrode.


5 Verification
==============

The bench ``benches/prio.sp`` drives one cell through every row of COMP, MASK,
PFI, FREEZE, COL_RST and the held ADDREN (64 rows). Each row takes three
20 ns steps: the held value is set with FREEZE low, then FREEZE and COL_RST
take their row values, then COMP, MASK and PFI. The steps come from
``benches/prio_truth.vec``, written by ``kospixelsizer vectors``. A second pair
of cells chained through PFO repeats the late-hit case of row 5 and row 58:
row 58 holds the bus and is latched, row 5 is hit before COL_RST, and both
must be read exactly once. The post script ``benches/prio_check.py`` samples
every output at the end of each step. A level at or below 10 % of DVDD is a 0,
one at or above 90 % is a 1, and anything between counts as wrong. The bench
``benches/priodelay.sp`` chains four cells, each PFO loaded with 8 fF for
50 um of chain wire, and measures the ripple per row and the time from MASK to
ADDREN.

The figures below were printed by the sign-off run of ``make`` on the
extracted netlist (parasitics "c"), on 2026-12-20 at commit 54e23ab.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 10 10

   * - Row (figure)
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Unit
   * - truth_rows (prio.rows_checked)
     - at least 32
     - 64
     - 64
     - 64
     -
   * - truth_errors (prio.rows_wrong)
     - at most 0
     - 0
     - 0
     - 0
     -
   * - late_hit (prio.race_errors)
     - at most 0
     - 0
     - 0
     - 0
     -
   * - row_ripple, stretch (priodelay.ripple_rise_ns)
     - at most 0.31
     - 0.189
     - 0.269
     - 0.135
     - ns
   * - row_ripple_fall, stretch (priodelay.ripple_fall_ns)
     - at most 0.31
     - 0.188
     - 0.268
     - 0.133
     - ns
   * - hit_to_addren, stretch (priodelay.hit_addren_ns)
     - none
     - 0.619
     - 0.881
     - 0.431
     - ns

The rows late_hit, row_ripple, row_ripple_fall and hit_to_addren belong to the
project's own configuration. The limit of row_ripple is the chain_ripple limit
of 20 ns shared over 63 rows. At ss_hot, 63 rows at 0.269 ns give 17 ns, which
the column's own bus bench must confirm with the real chain wire.

In the same run, the planted fault two_bus_drivers (ADDREN no longer depends
on PFI) was caught by truth_errors with 7 wrong rows at each corner. The gate
list is also evaluated at switch level by the unit tests, which find no wrong
row of the 64 for the clean cell and wrong rows for the patched one.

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
     - 38.90 to 45.50
     - the twelve lines of the band turn right on Metal5, one every 0.6 um
   * - Bus end
     - 46.50 to 55.02
     - cell ``busend``: the seven pull-ups on VBPU, under DigiBnd
   * - Rows 63 to 0
     - 55.82 to 3255.82
     - row N at 55.82 + (63 - N) x 50
   * - Chain start
     - 3255.82 to 3256.72
     - PFI of row 0 turned to the DVSS column on Metal4

The column is 50 um wide. The bias cell's NWell reaches 0.62 um past the
left edge, so the drawn box is 50.62 x 3256.72 um.

The band of the pixel (VTH, MASK, FREEZE, PFO, COL_RST and AB0 to AB6 at x
30.17 to 40.62 um) lies over the MIMs of the bias cell. Under row 63 each of
these lines therefore turns right on Metal5 and runs down at x 42.70 to
48.75 um, on a 0.55 um pitch, where the bias cell has no metal above Metal3,
to the bottom edge. The bias lines VBP, VCAS, VFB, VBR, VRST and VBN leave the
top edge of the bias cell at the x of the pixel (0.5 to 5.5 um) and run
straight up through every row. VBPU (6.5 um) ends at the pull-ups.

The pull-ups are PMOS current sources on AVDD, one for each address line,
with their gates on VBPU, whose 4.0/1.0 um master in the bias cell takes
20 uA. They stand on AVDD with their master, so that a difference of the two
supplies does not enter their gate drive (design review table, finding 36). Each pull-up is three masters wide (12.0/1.0 um, 60 uA). Neighbouring
address lines lie 0.25 um apart over 3.2 mm and couple by about 0.7 pF (pex
of the column), against about 0.15 pF from a line to the supplies. A line
that stays high between two falling ones, as AB5 does for row 32, therefore
dips to about 0.5 V. With pull-ups of one master width it came back to 70 %
of DVDD (2.32 V) only 160 ns after the MASK edge, when the readout unit
samples the address (hand run of the extracted column at tt, commit
e5cbb38). The pull-ups stand on the digital substrate with the logic of the
rows, so their taps are DVSS.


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
41.78 um. The pull-ups take AVDD and DVSS from the Metal4 columns of row 63.

The VSS shields of the rows abut into one TopMetal1 rail 29.3 um wide from row
0 to the strip under row 63, which holds the VSS port. A Metal4 strap at x
38.40 um, joined to that rail by a TopVia1 just above the bias cell, takes VSS
down to the lower rail of the bias cell. The logic, the
priority cells, the pull-downs and the pull-ups return on DVSS. DVSS and VSS
meet in metal only outside the column, while the substrate joins them in
every row (Section 6).


4 Layout
========

The figure below shows the bottom 106 um of the column: the bias cell with
its MIMs, the jogs, the bus end and the lowest rows. It was made by
``$PYTHON_EXE scripts/layout_picture.py build/gds/column.gds
doc/figures/column_busend.png -1 -1 51 106 700`` from the layout of commit
a672f0b.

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


6 Supplies and grounds
======================

AVDD, DVDD, DVSS and VSS run the full height of the column on TopMetal1,
each over a Metal4 column 1 um wide, and reach their ports under row 63.
The resistance of each rail is given from its port to the top edge of row 0,
the far end. The hand figures integrate the drawn width of each layer over
its length in the layout of the committed sizes file, with TopMetal1 and
Metal4 in parallel at every height. A joint of the two layers (Via4, Metal5
and TopVia1) has about 11 Ohm, and the joints stand 8.3 um (VSS) and 10 um
(straps) apart, so the layers share the current within about 35 um, which
is short against the 3.2 mm of the rails. The sheet resistances come from
the kit's Magic extraction rules: TopMetal1 18, 21 and 15 mOhm/sq and
Metal4 88, 103 and 73 mOhm/sq (typ, wcs, bcs), where wcs and bcs are the
high- and low-resistance variants (hrhc, lrlc).

The rails are listed below. The VSS width is that of the shield, which is
21.76 um wide over the 5.4 um of the hole round IN in every row. The
extracted figures come from Magic's resistance extraction described below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 10 11 11 11 11

   * - Rail
     - TopMetal1 width (um)
     - TopMetal1 squares
     - Metal4 squares
     - Hand typ (Ohm)
     - Hand wcs (Ohm)
     - Extracted typ (Ohm)
     - Extracted wcs (Ohm)
   * - VSS
     - 29.30
     - 113.4
     - 3200
     - 2.03
     - 2.36
     - 2.05
     - 2.39
   * - DVSS
     - 1.64
     - 1984
     - 3199
     - 31.8
     - 37.1
     - 32.2
     - 37.6
   * - DVDD
     - 1.64
     - 1984
     - 3202
     - 31.8
     - 37.1
     - 32.2
     - 37.6
   * - AVDD
     - 1.64
     - 1984
     - 3229
     - 31.8
     - 37.1
     - 32.2
     - 37.5

At bcs the hand figures are 1.69 Ohm for VSS and 26.5 Ohm for the straps.
The VSS rail meets the 4 Ohm of kospixelsizer architecture, Section 2.6, at
every corner. The DVSS rail is 37.1 Ohm at wcs, above the 30 Ohm return
with which the pull-down was sized at every corner (pixel front end
datasheet, Section 4.1).

The extraction was run with Magic 8.3.629, the kit's magicrc and the
project's own script (``scripts/rails.tcl``), on a cut of the column that
holds its wiring only (Metal1 to TopMetal1 with their vias). The whole
column extracts in about 50 s, but its resistance network joins VSS and
DVSS through the pwell sheet, as described below, so the rails are
compared on the cut. A port gives its net a node where its label stands.
The row end of each rail gets its node from a small cap_cmim under a
TopMetal1 stub on the top edge of row 0, which the cut adds. Two labels of
one name give two nodes of the same name, and extresist stopped with a
segmentation fault both on a second label of another name and on a metal
resistor marker. The resistance between the two nodes is solved from the
resistor network of the .res.ext file. The extracted figures lie 1.1 % to
1.3 % above the hand figures at both corners.

The rail figures of this section come from ``.venv/bin/python
scripts/rails.py --extract --pulldown --substrate`` at commit c618474, after
``make netlist layout`` at that commit (about 95 s). The pull-down current
and the VSS rise of Sections 6.1 and 6.2 come from ``scripts/rails.py
--pulldown --substrate`` on the sizes of commit fc21a5a (0.56 um pull-down,
60 uA pull-ups); that run gave 1.01 kOhm of substrate for each row and the
same rail figures.

6.1 Pull-down current in DVSS
-----------------------------

Row 0 has a pull-down on every address line, so a hit in row 0 discharges
all seven lines into DVSS at once. The current was taken from a transient
run of ngspice with the kit's models. The deck holds seven sg13_hv_nmos of
W 0.56 um and L 0.45 um (the sizes file), each discharging 0.6 pF from
DVDD against a 60 uA pull-up, with the gates stepped to DVDD in 0.2 ns and
the sources joined through the hand DVSS resistance of the corner (typ at
tt, wcs at ss_hot, bcs at ff_cold). The peak comes at the gate step. The
ideal step makes it an upper bound, since the logic drives the gates more
slowly. The results are listed below, where the fall time runs from the
gate step to half of DVDD on a line.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 18 16

   * - Corner
     - DVSS (Ohm)
     - Peak current (mA)
     - DVSS rise in row 0 (mV)
     - Line fall (ns)
   * - tt
     - 31.8
     - 2.12
     - 67.4
     - 4.84
   * - ss_hot
     - 37.1
     - 1.47
     - 54.4
     - 7.44
   * - ff_cold
     - 26.5
     - 2.97
     - 78.7
     - 3.42

6.2 Substrate between DVSS and VSS
----------------------------------

DigiBnd marks the substrate of the logic, the pull-downs and the pull-ups
for the extraction only. In silicon one p-substrate lies under both
grounds, which therefore meet in every row (design review table, finding
25). The ptap strips (Activ in pSD outside NWell) of rows 0 and 1 that face
a strip of the other ground are listed below, with y from the bottom edge
of row 0. Each pair is taken as a straight path across the pwell sheet of
3 kOhm/sq that the kit's Magic extraction rules give, over the length the
two strips face each other.

.. list-table::
   :header-rows: 1
   :widths: 30 30 12 12 12

   * - DVSS strip, y (um)
     - VSS strip, y (um)
     - Gap (um)
     - Facing length (um)
     - Resistance (kOhm)
   * - logic, 10.62 to 10.92
     - CSA, 18.57 to 18.88
     - 7.65
     - 15.93
     - 1.44
   * - priority cell, 1.20 to 1.50
     - comparator of row 1, -21.02 to -20.72
     - 21.92
     - 20.10
     - 3.27

The two pairs in parallel give 1.00 kOhm for one row, and the 64 rows
15.6 Ohm. The estimate leaves out the NWells between the strips (the logic
PMOS at y 13.05 to 16.44 um and the comparator PMOS at 31.28 to 35.87 um),
which lengthen the path, and the deeper substrate. The substrate
resistivity is 50 Ohm cm (37.5 to 62.5, SG13G2 Process Specification
Rev. 1.2, Section 2.13), which gives 65 kOhm and 68 kOhm for the two pairs
by the two-strip formula of the design review table (Section 7, finding
25) and would lower the row figure by about 3 %.

Magic's resistance extraction of the whole column (all layers, typ, with
the probes of the rails cut on VSS and DVSS) joins the two grounds through
the same pwell sheet, and its network gives 26.5 Ohm from the VSS port to
the DVSS port. A ladder of 64 rows with the hand rails gives that figure
with 1.04 kOhm for each row, 4 % above the hand estimate. In that network
the VSS rail measures 2.03 Ohm from its port to row 0, and with both ports
at 0 V a current into DVSS in row 0 raises VSS in row 0 by 3.2 % of the
DVSS rise there.

The rise of VSS in the unhit rows was solved on the ladder, with both
ports at 0 V, the hand rails of the corner, 1.00 kOhm for each row and the
peak current of Section 6.1 drawn into DVSS in the hit row. The results are
listed below. The hit in row 32 stands for the case that shows a ground
fault, where every row above the hit is unhit. The DVSS rise is lower than
in Section 6.1, because the substrate and the VSS rail carry part of the
current to the VSS port.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 34

   * - Corner
     - Hit row
     - DVSS rise in the hit row (mV)
     - Largest VSS rise of an unhit row (mV)
   * - tt
     - 0
     - 42.5
     - 1.58 (row 1)
   * - tt
     - 32
     - 21.4
     - 1.06 (row 0)
   * - ss_hot
     - 0
     - 32.6
     - 1.38 (row 1)
   * - ss_hot
     - 32
     - 16.4
     - 0.92 (row 0)
   * - ff_cold
     - 0
     - 52.5
     - 1.67 (row 1)
   * - ff_cold
     - 32
     - 26.4
     - 1.12 (row 0)

The largest rise, 1.67 mV at ff_cold, is 84 % of the 2 mV that equals the
0.2 fC threshold (kospixelsizer architecture, Section 2.6). With the link
fitted to Magic's network it is 1.64 mV. These are static figures from the
peak current. The rise lasts about the line fall time (4 ns to 7 ns), and
the response of the CSA to so short a step, the substrate under the CSA
devices, and the substrate shared with other columns of a chip were not
estimated. Finding 25 therefore stays open, and the busread bench must
carry a link of about 1 kOhm per row between DVSS and VSS, or the logic an
isolated well (Section 7.2).


7 Benches
=========

Both column benches run on the column as extracted by the sign-off, with the
reference currents on the bias line ports, 100 fF from every electrode to the
bench ground (a detector returns outside the chip's rails) and 10 fF on every
bus line at the bus end in place of the readout unit's input. VTH is driven
through 1 kOhm, the output of a buffered bias DAC, because MASK and COMP of
every row couple into the VTH line (design review table, findings 28 and
40). Through 10 kOhm the MASK edge lifted VTH by 164 mV, with a time constant
of about 15 ns, so the column needs VTH from a source of 1 kOhm or less. The benches include a
first guess of the operating point (``build/spice/column_nodeset.inc``),
because ngspice does not reach the operating point of 64 rows from zero:
gmin stepping, source stepping and the transient operating point all failed
with 32 rows and more, with VTH out of reach as well, while 16 rows
converged. Every time is measured from a port.

7.1 Bus bench
-------------

The bus bench (``benches/bus.sp``) puts 1 fC into IN0 with MASK low, so that
only the comparator of row 0 fires, and raises MASK at the column port 70 ns
later. VTH stands at 20 mV over the baseline replica VREP, which is 0.2 fC at
the lowest gain that the specification allows (100 mV/fC). address_valid runs
from MASK crossing DVDD/2 to the last bus line crossing 30 % of DVDD at the
bus end, chain_ripple from the same edge to PFO crossing DVDD/2. A line that
has not crossed by the end of the 40 ns window counts as the whole window,
which is past the limit, so that a weak pull-down fails with a value; the
bench prints how many lines or outputs were counted so (capped).

The figures below come from ``signoff sim signoff/column.toml bus --corner
ss_hot,tt,ff_cold -j 1`` at commit 533f9ad, whose benches are those of
47755cc, on the column extracted with capacitance only, and from ``signoff
sim signoff/column.toml bus --schematic --corner tt,ss_hot,ff_cold -j 2`` at
commit 23c2b95, where VTH still came through 10 kOhm. chain_ripple is a
stretch row.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 8

   * - Row (figure), netlist
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Unit
   * - address_valid (bus.valid_ns), extracted
     - at most 20
     - 8.51
     - 13.62
     - 5.81
     - ns
   * - chain_ripple (bus.ripple_ns), extracted
     - at most 20
     - 21.55
     - 31.26
     - 15.06
     - ns
   * - address_valid (bus.valid_ns), schematic
     - at most 20
     - 1.10
     - 1.77
     - 0.75
     - ns
   * - chain_ripple (bus.ripple_ns), schematic
     - at most 20
     - 10.40
     - 14.62
     - 7.52
     - ns

No line was counted as the whole window (capped is 0 in every run). AB0 is
the last line at every corner, 13.6 ns after the MASK edge at ss_hot, and AB6
the next at 9.0 ns. The other five lines cross 30 % of DVDD 4.8 ns to 5.7 ns
after the edge. A pulled line settles at about 0.25 V against its pull-up.
The schematic has no wiring, so its address time is only that of the logic
and the pull-down on its own drains.

chain_ripple misses its stretch limit at tt and ss_hot on the extracted
column. It starts at the MASK edge, so it holds the hit path of row 0 and
the MASK wire to it besides the 63 rows of the chain. At ss_hot, 31.3 ns is
0.50 ns a row against the 0.31 ns that the project row row_ripple leaves to
one priority cell, and the extracted wiring adds 16.6 ns to the schematic's
14.6 ns. The ripple does not enter the address time of a single hit, but it
sets how long a lower hit row drives the bus beside a higher one, as rows 5
and 58 do in the busread bench.

The figure below shows the seven lines, MASK and PFO at the bus end at
ss_hot, drawn by ``.venv/bin/python scripts/bus_plot.py BUS_TXT
doc/figures/bus_lines_ss_hot.png TITLE`` from the bus.txt of the ss_hot run
of commit 533f9ad.

.. image:: figures/bus_lines_ss_hot.png
   :width: 80 %

One corner of the extracted bus bench took 250 s (ss_hot) to 287 s (tt) on
this machine, shared with other work, against the 3 minutes of the plan. A
copy of the ss_hot run with ngspice's resource count spent 12 s reading the
netlists, 74 s on the operating point and 110 s on the 120 ns transient (438
time points, 114 of them rejected). Nearly all of the operating point is
matrix loading while the first guess holds the nodes (41 iterations against
45 ms an iteration in the transient), so fewer nodes in the first guess
would shorten it most.

7.2 Busread bench
-----------------

The busread bench (``benches/busread.sp``) answers the hits with a model of
the readout unit: FREEZE follows AB6 low at once, COL_RST comes after the
four-cycle wait of 25 MHz (160 ns) and lasts its minimum width of 240 ns, and
FREEZE drops 40 ns after COL_RST. It runs three cases in one transient, each
starting with MASK low and the charge, and raising MASK afterwards: row 0
alone, row 32 alone with every row above it unhit, and rows 5 and 58
together. VTH is set in the run from the response of row 0 to its charge:
the baseline is IN0 before the charge (IN equals OUT at the operating point),
the response is OUT of row 0 90 ns after the charge, and VTH ramps from out
of reach to the baseline plus 0.2 fC times the gain before the MASK edge of
the first case. A readout is a rising COL_RST, and the address of each
readout is read at that edge. A row that a readout disturbs would take the
bus when the unit drops FREEZE, so the first two cases run on 150 ns past
that. The third case ends once row 5 has been read.

The sign-off extraction holds no resistance, so the bench runs as a command
(``benches/busread_rails.py``) on the extracted column with its rails added:
every row has its own VSS, DVSS, AVDD and DVDD node on a resistor ladder with
the hand resistances of Section 6 at the corner's resistance entry, and VSS
and DVSS of every row are joined by 1.01 kOhm of substrate
(``benches/rail_model.py``).

On the extracted column the bench does not complete yet. Hand runs of the
sign-off deck of the bench at tt (run decks of commits fc21a5a and 9b7f1de,
ngspice 45 with KLU) gave the results below, with the window of case a cut
to 600 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Integration
     - Result
   * - gear, 10 ns largest step (the bench)
     - stopped with a time step too small about 55 ns after COL_RST rose (at
       303 ns and 392 ns in two timings of the cases)
   * - gear, readout unit of analog sources in place of the XSPICE gates
     - ran to 600 ns, bus not released
   * - trapezoidal, 10 ns and 1 ns largest step
     - ran to 600 ns; the comparator of row 0 stays with COMP at 1.36 V to
       1.84 V and its node b at 1.64 V from about 50 ns after COL_RST on,
       HIT stays high and the bus is never released

At the held state the devices on node b drive 0.5 uA into it and the output
inverter 16 uA into COMP, and only gates and capacitors load both nodes
(ngspice operating point of those devices with the nodes held at the
values of the run). The held state is therefore no solution of the
circuit. The comparator as extracted alone falls 54 ns after the same input
step (OUT from 0.766 V to 0.565 V against VTH at 0.591 V), and the hit bench
counts one readout on the extracted pixel. The busread rows stay open in
``signoff/pending``, with a reason that starts 'tool:'.

7.3 Hand runs of the address lines and the rail model
------------------------------------------------------

Two hand runs of the extracted column at tt with row 32 hit (layout of
commit b8602cd: 60 uA pull-ups, 0.56 um pull-down, the band before the
empty slots) show the coupling of the address lines and the rails. AB5,
which row 32 holds high between AB4 and AB6, dipped to 0.90 V and was back
above 70 % of DVDD 48.5 ns after the MASK edge. With pull-ups of one
master width (20 uA) it had dipped to 0.47 V and stood at 2.32 V 160 ns
after the edge. OUT of the unhit rows 0 and 31 moved by at most 3.2 mV in
450 ns with ideal rails, and by 6.1 mV on the rail model of
``benches/rail_model.py`` (Section 7.2), against the 27 mV of the threshold.


8 Rows
======

The rows that the column benches print are listed below with the
clean-clone CI run of commit 46fd437 (``bash .ci/run``, extracted column,
capacitance only). The busread rows were not measured in that run (Section
7.2) and stand open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 12

   * - Row (figure)
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Verdict
   * - address_valid (bus.valid_ns)
     - at most 20 ns
     - 8.51
     - 13.62
     - 5.81
     - met
   * - chain_ripple (bus.ripple_ns)
     - at most 20 ns, stretch
     - 21.55
     - 31.26
     - 15.06
     - missed
   * - column_single_hit (busread.readouts)
     - exactly 1
     - --
     - --
     - --
     - open
   * - middle_single_hit (busread.middle_readouts)
     - exactly 1
     - --
     - --
     - --
     - open
   * - bus_address_errors (busread.address_errors)
     - at most 0
     - --
     - --
     - --
     - open
   * - two_hit_valid (busread.two_hit_ns)
     - at most 100 ns, stretch
     - --
     - --
     - --
     - open
   * - bus_release (busread.release_ns)
     - at most 100 ns, stretch
     - --
     - --
     - --
     - open
   * - bus_disturb (busread.disturb_mv)
     - stretch, no limit
     - --
     - --
     - --
     - open

In the tt run of that CI the bench read the first two cases before it
stopped: one readout of row 0 (COL_RST at 336.9 ns, the lines back over
70 % of DVDD 66 ns to 83 ns later) and one of row 32 (COL_RST at 1037.5 ns),
with AB5 back over 70 % of DVDD 18 ns after the MASK edge of case b. The
addresses read as undecided, because the post script read them at the
COL_RST crossing, where the rising COL_RST lifts AB0 beside it. It now
reads them 5 ns earlier (commit 76d7da1).

In the clean-clone CI run of commit 76d7da1, with 5 ns edges from the
readout unit model, ngspice stopped at 1.79 us at tt (57 ns after the
COL_RST of case c) and at 386 ns at ff_cold. The post script on the tt
record up to that point gives: one readout in each case, the addresses 0, 32
and 5 read right, two_hit_ns 155.5 ns (AB0 and AB2 back over 70 % of DVDD
only after row 58 let go), release_ns 241.8 ns, disturb_mv 10.7 mV and
vth_kick_mv 83.8 mV. The release figure holds a dip of AB0 under 70 % of
DVDD when COL_RST falls beside it at 580 ns; the lines themselves were back
over 70 % 66 ns to 83 ns after COL_RST rose.

At ss_hot the same run went through all three cases, but the post script
refused the record, because two time points of the waveform file printed
alike at seven digits, and the figures were left unmeasured. With that one
point dropped, the post script gives one readout in each case, the
addresses right, two_hit_ns 164.4 ns, release_ns 248.5 ns (with the same
dip of AB0), disturb_mv 9.4 mV and vth_kick_mv 81.8 mV.

The planted fault narrowed_bus_pulldown (0.3/0.965 um) gave 39.5 ns, the
whole window, at tt (two lines did not reach 30 % of DVDD) and at ss_hot
(none did), and 29.05 ns at ff_cold, in the clean-clone CI run of commit
76d7da1, where the sign-off counted it caught (faults 3 of 3).

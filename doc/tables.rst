.. ==========================================================================
   tables.rst   device tables datasheet
   ==========================================================================

=============
Device tables
=============

The device tables hold the DC operating points of the 3.3 V devices
sg13_hv_nmos and sg13_hv_pmos, swept by batch ngspice with the kit's PSP
models. The sizing reads them by interpolation, so a transistor can be sized
for a gm/ID or a bias without a simulator run. There is one table per device
and corner, built by ``kospixelsizer tables``. The tables are the device data
of kospixelsizer architecture, Section 3.1.


1 Sweep
=======

Every deck holds one transistor of W = 10 um per length, all on the same
nodes, and sweeps them over a grid of gate, drain and bulk voltages. The PMOS
is driven with the signs reversed, and its voltages are given and stored as
magnitudes (VSG, VSD, VBS). The swept points are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 40 40

   * - Axis
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - L (um)
     - 0.45, 0.475, 0.5, 0.55, 0.6, 0.6676, 0.7, 0.7772, 0.9, 1, 1.5, 2,
       3, 5, 7, 10
     - 0.4, 0.45, 0.4772, 0.525, 0.6, 0.8, 1, 1.5, 2, 3, 5, 7, 10
   * - W (um)
     - 10, one finger
     - 10, one finger
   * - VGS, VSG (V)
     - 0 to 3.6 in steps of 0.025 (145 points)
     - 0 to 3.6 in steps of 0.025 (145 points)
   * - VDS, VSD (V)
     - 0.05 to 0.25 in steps of 0.025, 0.25 to 0.8 in steps of 0.05, 0.8 to
       1.5 in steps of 0.1, 1.65, 1.8, 2 to 3.6 in steps of 0.2 (38 points)
     - as sg13_hv_nmos
   * - VSB, VBS (V)
     - 0, 0.5, 1, 1.5, 2.2
     - 0, 0.5, 1, 1.5, 2.2
   * - Points per table
     - 440 800
     - 358 150

The PSP cards of both devices have a step in the slope of ID, gm or cgg
against L at a few lengths (the break lengths 0.6676 um and 0.7772 um of
sg13_hv_nmos and 0.4772 um of sg13_hv_pmos). Each break length is a sweep
point, so that the lookup can keep to one side of it (Section 4). The steps
are found by a scan in 5 nm steps across each break at every corner. In that
scan the second difference of ln ID (sg13_hv_nmos at 0.6676 um) or of ln cgg
(the other two) at VGS 1.2 V and VDS 1.5 V is 0.20e-3 to 1.4e-3 next to the
break, against at most 31e-6 elsewhere. These figures were printed by the
test ``test_length_breaks_are_slope_steps`` in the run named in Section 8.
The VDS points are closest at the bottom of the range, where the channel of
a long device pinches off at low overdrive.

Each device and corner is one ngspice deck, run in batch mode with one thread
(``.option num_threads=1`` and ``OMP_NUM_THREADS=1``) in its own run folder.
Each sweep is written as a binary rawfile, read and then deleted. The decks
run in parallel on ``--jobs`` workers, by default one per core that the
process may run on (``os.sched_getaffinity``), so that a cpuset or
``taskset`` limits them.


2 Recorded quantities
=====================

Every point records the quantities below, taken from the operating point of
the PSP model. The capacitances include the overlap and junction parts, so
they are the loads seen at the terminals. The stored values belong to the
10 um device. The PMOS current and threshold are reported by PSP as
magnitudes.

.. list-table::
   :header-rows: 1
   :widths: 8 36 10 30

   * - Key
     - Quantity
     - Unit
     - From the PSP operating point
   * - id
     - drain current
     - A
     - ids
   * - gm
     - gate transconductance
     - S
     - gm
   * - gds
     - output conductance
     - S
     - gds
   * - gmb
     - bulk transconductance
     - S
     - gmb
   * - cgg
     - total gate capacitance
     - F
     - cgg + cgsol + cgdol
   * - cgs
     - gate-source capacitance
     - F
     - cgs + cgsol
   * - cgd
     - gate-drain capacitance
     - F
     - cgd + cgdol
   * - cdb
     - drain-bulk capacitance
     - F
     - cdb + cjd
   * - cdd
     - load of the drain node, the other terminals held still
     - F
     - cdd + cgdol + cjd
   * - sth
     - thermal noise density of the drain current
     - A²/Hz
     - sid
   * - sfl
     - flicker noise density of the drain current at 1 kHz
     - A²/Hz
     - sfl / 1000 (PSP gives it at 1 Hz, and EF = 1 for these models)
   * - vth
     - threshold voltage
     - V
     - vth
   * - fug
     - unity-gain frequency of the model
     - Hz
     - fug (not used by the sizing, see Section 4)


3 Files and metadata
====================

The tables are written to ``build/tables/{device}_{corner}.npz`` (for example
``build/tables/pmos_ss_hot.npz``) as compressed numpy archives of about
43 MB (sg13_hv_nmos) and 35 MB (sg13_hv_pmos). Each quantity is an array
indexed by L, VSB, VDS and VGS in that order. The run folder
``build/tables/run/{device}_{corner}`` keeps the deck and the ngspice log. An
archive also carries the metadata listed below, so that a table can be traced
to the simulator and model files that made it.

.. list-table::
   :header-rows: 1
   :widths: 14 50

   * - Key
     - Content
   * - device
     - nmos or pmos
   * - corner
     - corner name, as in the corner file
   * - process
     - process of the corner, which selects the section ``mos_{process}`` of
       ``cornerMOShv.lib``
   * - temp
     - simulation temperature (°C)
   * - ngspice
     - ngspice version, as printed by ``ngspice -v``
   * - models
     - path and first 16 hex digits of the sha256 of ``cornerMOShv.lib``,
       ``sg13g2_moshv_mod.lib``, ``sg13g2_moshv_parm.lib`` and ``psp103.osdi``
   * - width_um, length_um, vgs, vds, vsb
     - the swept grid
   * - length_breaks_um
     - the break lengths of Section 1
   * - flicker_hz
     - frequency of sfl (1000 Hz)


4 Lookup
========

``kospixelsizer.lookup.Table`` loads one table and returns every quantity per
um of W, together with fT, gm/ID and gm/gds. Along each axis the lookup
interpolates with a cubic Hermite polynomial between the two neighbouring
grid points. The slope at a grid point is that of the parabola through it and
its two neighbours, and at an end of an axis or at a break length the
parabola takes the next two points inward. A cubic therefore never reaches
across a break length. The weights of the four axes multiply, so a lookup
weighs up to 256 grid points. At a grid point the lookup returns the stored
values.

Each quantity is interpolated in the form in which it varies most smoothly, as
listed below. The capacitances grow about linearly with L and are
interpolated in L, every other quantity in log L. ID grows as VDS at the
bottom of the VDS range, so log(ID/VDS) is interpolated across the VDS
points, and log VDS of the request is added back.

.. list-table::
   :header-rows: 1
   :widths: 24 40

   * - Quantities
     - Interpolated as
   * - id, sth, sfl
     - logarithm of the value per um of W
   * - gm, gmb
     - ratio to ID, multiplied by the interpolated ID afterwards
   * - gds
     - logarithm of the ratio to ID, because gds falls by decades with VDS in
       weak inversion
   * - cgg, cgs, cgd, cdb, cdd
     - value per um of W
   * - fug
     - logarithm of the value
   * - vth
     - value

The fT of the tool is gm / (2π cgg), from the interpolated gm and the
interpolated cgg, which includes the overlap capacitances. The stored fug is
the unity-gain frequency of the PSP model. It equals gm / (2π cgg) of the
same operating point (Section 8 compares the two), and between grid points
the lookup follows it within the figures of Section 9. fug falls about as
1/L², so a straight line in log L between two lengths, as the lookup drew
up to commit b1e64c9, lies above it, which made fug read high. fug is
returned for reference only, and no hand equation uses it.

A lookup is made at a given VGS (``at_vgs``), at a given gm/ID
(``at_gm_id``) or at a given drain current density (``at_id``). For a gm/ID
request, VGS is found on the falling part of the gm/ID curve of each
neighbouring grid node, from the weak-inversion peak up to the first VGS where
gm/ID stops falling, and for a current request on the rising part of ID
above the leakage floor. Points with ID/W below 1e-12 A/um are left out of
that search, because PSP gives the PMOS a small negative gm in deep
subthreshold, and the leakage would otherwise show a false peak at VSG = 0.
On each node VGS is found on the same cubic that interpolates the curve, and
the nodes are then combined at the requested gm/ID or current. Near the top
of the gm/ID range an outer node of a cubic can peak below a request that
the two nodes either side still reach, and the lookup then uses only those
two nodes in every axis, linearly.

Nothing is extrapolated. A request outside the swept range raises
``RangeError`` with the device, the corner, the quantity and the range. The
messages below were printed on 2026-12-20 by ``at_vgs(1.0, 3.7, 1.5)`` of
sg13_hv_nmos and by ``at_vgs(12, 1.0, 1.5)`` and ``at_gm_id(30, 1.0, 3.6)``
of sg13_hv_pmos, at tt, in the tables of ``kospixelsizer tables`` at commit
21b7c60.

.. code-block:: text

   nmos at tt: VGS (V) = 3.7 is outside the swept range 0 to 3.6
   pmos at tt: L (um) = 12 is outside the swept range 0.4 to 10
   pmos at tt: gm/ID (1/V) = 30 is outside the swept range 0.559543 to 25.2399


5 Corners
=========

The corners are read from ``signoff/column.limits.toml``, so the tables always
cover the corners that the sign-off judges. Only the name, the process and the
temperature of a corner enter a table. The corners of the limits file are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16

   * - Corner
     - Process
     - Temperature (°C)
   * - tt
     - tt
     - 27
   * - ss_hot
     - ss
     - 85
   * - ff_cold
     - ff
     - -40

The corner crossings of ``designs/crossings.toml`` (ss_cold, ff_hot_low,
ss_bcs, ff_wcs, sf, fs) are built as well when ``--crossings`` is given. They
are run outside CI. Single corners of either file can be built with
``--corner NAME``, which may be repeated.


6 Design charts
===============

The charts below are drawn from the tt tables at VDS (VSD) = 1.5 V and
VSB = 0, with one curve per L. Panel (a) gives gm/ID against ID/W, panel (b)
fT against gm/ID and panel (c) gm/gds against gm/ID. Each curve starts at the
weak-inversion peak of gm/ID and runs up in VGS as long as gm/ID falls. Points
with ID/W below 1e-12 A/um are left out, so that leakage at cut-off is not
drawn. The charts are made by ``kospixelsizer charts`` (options ``--tables``
and ``--out``, default ``build/tables`` and ``doc/figures``). The PNG metadata
holds the command, the table file, the ngspice version and the sha256
prefixes of the model files, and no date, so a rerun on the same tables gives
the same bytes.

The charts below were drawn from the tables of commit e316cff, whose L sweep
was the nine (NMOS) and ten (PMOS) lengths from 0.45 um (0.4 um) to 10 um,
and they were not drawn again for the sweep of Section 1. Drawn from the
present tables, they would hold one curve per swept length, 16 for
sg13_hv_nmos and 13 for sg13_hv_pmos.

.. figure:: figures/nmos_tt_gm_id.png
   :width: 100%

   sg13_hv_nmos at tt. Made by ``kospixelsizer charts`` on 2026-12-20 from
   the tables of ``kospixelsizer tables`` (ngspice-45), working tree on commit
   e316cff. The same bytes were obtained from a separate
   ``kospixelsizer tables --corner tt`` build.

.. figure:: figures/pmos_tt_gm_id.png
   :width: 100%

   sg13_hv_pmos at tt, with magnitudes of the PMOS voltages and current. Made
   by ``kospixelsizer charts`` on 2026-12-20 from the tables of
   ``kospixelsizer tables`` (ngspice-45), working tree on commit e316cff. The
   same bytes were obtained from a separate ``kospixelsizer tables --corner
   tt`` build.


7 Build time
============

The script ``scripts/bench_tables.py`` builds the six tables of the three
corners into a temporary folder with 1 worker, 2 workers and one worker per
core available to the process, prints the wall time of each build, and fails
if a build fails or if the job counts give different tables. The CI budget of
the plan, 6 minutes for tables, netlists and layouts, is stated for two
cores, so the two-worker build is the one to compare with it. The two-worker
build must stay under about 2 minutes.

The figures below come from three consecutive runs of
``taskset -c 0-2 .venv/bin/python scripts/bench_tables.py`` on 2026-12-20,
started at 21:20:22, 21:23:35 and 21:27:12 UTC, with the working tree on
commit 2c41ce8. The machine was a Linux 6.18.44 virtual machine with an
Intel Xeon processor at 2.00 GHz (model name as reported by
``/proc/cpuinfo``) and 8 cores reported by ``os.cpu_count()``. Other jobs
shared the machine, so ``taskset`` held each run to three cores, and the
load average was 2.6 to 3.1 at the start of each run.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12

   * - Workers
     - Run 1 (s)
     - Run 2 (s)
     - Run 3 (s)
   * - 1
     - 90.6
     - 108.1
     - 117.8
   * - 2
     - 53.4
     - 60.0
     - 65.0
   * - 3
     - 37.9
     - 38.7
     - 50.4

Every run found the tables of all job counts identical. In run 1 a single
table took 13.3 to 16.7 s with one worker and 15.0 to 18.7 s with two tables
running at once. The ngspice runs take most of that time. The run time grew
with the load of the other jobs from run to run. These figures hold for this
machine only, and the CI machine must be timed on its own.


8 One-point comparison with ngspice
===================================

The unit test test_tables.py looks up each device at gm/ID = 12 /V, L = 1 um,
VDS (VSD) = 1.2 V and VSB = 0 at tt, and compares the table values with a fresh
ngspice operating point of one 10 um device at the VGS found. L and VDS are
sweep points, and the VGS found lies between two. The test fails beyond 2 % on
gm/ID, ID/W and fT, and beyond 5 % on the noise, which is compared with a
``.noise`` run of the drain current at 1 kHz. The figures below were printed
by ``taskset -c 0-2 .venv/bin/python -m pytest tests/test_tables.py -k "fresh
or noise_matches or off_grid or random or breaks" -s`` on 2026-12-20 at
commit 21b7c60, in the tables that the test session builds. The test prints
four digits, so a deviation below about 0.02 % shows as 0.00.

.. list-table::
   :header-rows: 1
   :widths: 10 30 14 14 12

   * - Device
     - Quantity
     - Table
     - ngspice
     - Deviation (%)
   * - nmos
     - VGS found (V)
     - 0.7325
     -
     -
   * - nmos
     - gm/ID (1/V)
     - 12.00
     - 12.00
     - 0.00
   * - nmos
     - ID/W (A/um)
     - 9.327e-07
     - 9.326e-07
     - +0.01
   * - nmos
     - fT, against fug (Hz)
     - 5.504e+08
     - 5.504e+08
     - 0.00
   * - nmos
     - sth + sfl at 1 kHz (A²/Hz per um)
     - 5.294e-23
     - 5.293e-23
     - +0.02
   * - pmos
     - VSG found (V)
     - 0.7456
     -
     -
   * - pmos
     - gm/ID (1/V)
     - 12.00
     - 12.00
     - 0.00
   * - pmos
     - ID/W (A/um)
     - 2.673e-07
     - 2.673e-07
     - 0.00
   * - pmos
     - fT, against fug (Hz)
     - 1.671e+08
     - 1.671e+08
     - 0.00

At 1 kHz the flicker term is nearly all of the noise, so the noise row mainly
checks the flicker density taken from the model.


9 Accuracy between grid points
==============================

Every lookup between grid points at VSB = 0 must be within 1 % of a fresh
ngspice operating point in gm/ID, ID/W, cgg and fT. Three points, each between
grid points in L, VGS and VDS, are held to this limit by the test
``test_off_grid_point_matches_fresh_op``, which compares ``at_vgs`` with one
10 um device in a fresh ngspice run. A random score adds 20 points per device
at tt, drawn with a fixed seed (L from the swept range on a log scale, VGS
from 0.4 V to 3.6 V, VDS from the swept range), and prints the worst
deviation of each quantity without judging it. The score is run again with
VSB drawn from 0 to 2.2 V, and it also seeks every point by its current with
``at_id`` and prints how far the VGS found lies from the VGS of the point.
All figures of this section were printed by the run named in Section 8.

The deviations at the three points are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10

   * - Point (W 10 um, VSB 0)
     - gm/ID (%)
     - ID/W (%)
     - cgg (%)
     - fT (%)
     - fug (%)
   * - pmos, tt, L 0.7217 um, VSG 1.2196 V, VSD 1.1667 V
     - +0.0023
     - -0.0064
     - -0.0005
     - -0.0035
     - -0.0072
   * - nmos, ff_cold, L 5.1644 um, VGS 2.1087 V, VDS 0.7249 V
     - +0.0031
     - +0.0023
     - -0.0011
     - +0.0065
     - +0.0081
   * - pmos, tt, L 0.7076 um, VSG 1.4621 V, VSD 0.7856 V
     - +0.0011
     - -0.0084
     - +0.0028
     - -0.0101
     - -0.0130

The worst deviations of the random score (seed 20261220) are listed below.
At VSB = 0 every point lay above the leakage floor of 1e-12 A/um. With VSB
drawn, one NMOS and four PMOS points lay below it and were left out. A few
points lay outside the current range of ``at_id`` (two NMOS and one PMOS
point in each case) and enter only the ``at_vgs`` rows.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Quantity
     - nmos, VSB 0
     - pmos, VSB 0
     - nmos, VSB drawn
     - pmos, VSB drawn
   * - gm/ID by ``at_vgs`` (%)
     - +0.031
     - +0.018
     - -1.90
     - +4.70
   * - ID/W by ``at_vgs`` (%)
     - +0.023
     - -0.044
     - +13.3
     - +17.3
   * - cgg by ``at_vgs`` (%)
     - -0.014
     - -0.017
     - +9.05
     - +9.33
   * - fT by ``at_vgs`` (%)
     - +0.039
     - -0.033
     - -3.90
     - +7.38
   * - VGS found by ``at_id`` (mV)
     - -0.99
     - +81.1
     - -1.12
     - +53.3
   * - gm/ID by ``at_id`` (%)
     - +0.071
     - +1.87
     - -0.045
     - +1.44
   * - cgg by ``at_id`` (%)
     - -0.016
     - -0.060
     - -0.070
     - -0.066

At VSB = 0 the lookup at a given VGS keeps well inside the 1 % limit. Two
cases are not held to it. Between VSB points a lookup at a given VGS is up to
17 % off in ID/W. The body effect moves the threshold by 0.1 V to 0.2 V
from one VSB point to the next (vth of the tt tables of commit 21b7c60 at
L = 1 um), and a cubic through four such points misses the current of weak
and moderate inversion by more than a few millivolts of VGS would. A lookup
by current (``at_id``) between VSB points stays close, because it combines
the points at the same current. The other case is deep triode. The worst
``at_id`` rows at VSB = 0 come from one PMOS point at VSG 2.83 V and
VSD 0.11 V, where ID hardly changes with VSG, so a small error in ID moves
the VGS found by tens of millivolts. A bias between VSB points is therefore
best looked up by current, and a bias in deep triode at a given VGS.

The tables hold a 10 um device, and every figure of this section holds for
that width. A device of another width is the 10 um device scaled, and its
narrow-width effects are neither in the tables nor measured here.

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
     - 0.45, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10
     - 0.4, 0.45, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10
   * - W (um)
     - 10, one finger
     - 10, one finger
   * - VGS, VSG (V)
     - 0 to 3.6 in steps of 0.025 (145 points)
     - 0 to 3.6 in steps of 0.025 (145 points)
   * - VDS, VSD (V)
     - 0.05, 0.1, 0.2, 0.4, 0.7, 1, 1.5, 2, 2.5, 3, 3.6
     - 0.05, 0.1, 0.2, 0.4, 0.7, 1, 1.5, 2, 2.5, 3, 3.6
   * - VSB, VBS (V)
     - 0, 0.5, 1, 1.5, 2.2
     - 0, 0.5, 1, 1.5, 2.2
   * - Points per table
     - 71 775
     - 79 750

Each device and corner is one ngspice deck, run in batch mode with one thread
(``.option num_threads=1`` and ``OMP_NUM_THREADS=1``) in its own run folder.
The decks run in parallel on ``--jobs`` workers, by default one per core
reported by ``os.cpu_count()``.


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
     - unity-gain frequency
     - Hz
     - fug


3 Files and metadata
====================

The tables are written to ``build/tables/{device}_{corner}.npz`` (for example
``build/tables/pmos_ss_hot.npz``) as compressed numpy archives. Each quantity
is an array indexed by L, VSB, VDS and VGS in that order. The run folder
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
   * - flicker_hz
     - frequency of sfl (1000 Hz)


4 Lookup
========

``kospixelsizer.lookup.Table`` loads one table and returns every quantity per
um of W, together with fT = gm / (2π cgg), gm/ID and gm/gds. The interpolation
is multilinear in log L, VSB, VDS and VGS between the neighbouring grid
points. Each quantity is interpolated in the form in which it varies most
smoothly, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 40

   * - Quantities
     - Interpolated as
   * - id, sth, sfl
     - logarithm of the value per um of W
   * - gm, gds, gmb
     - ratio to ID, multiplied by the interpolated ID afterwards
   * - cgg, cgs, cgd, cdb, cdd
     - value per um of W
   * - vth, fug
     - value

A lookup is made at a given VGS (``at_vgs``), at a given gm/ID
(``at_gm_id``) or at a given drain current density (``at_id``). For a gm/ID request, VGS is found on the falling part of the
gm/ID curve of each neighbouring grid node, from the weak-inversion peak up to
the first VGS where gm/ID stops falling. Points with ID/W below 1e-12 A/um are
left out of that search, because PSP gives the PMOS a small negative gm in
deep subthreshold, and the leakage would otherwise show a false peak at
VSG = 0.

Nothing is extrapolated. A request outside the swept range raises
``RangeError`` with the device, the corner, the quantity and the range. The
messages below were printed on 2026-12-20 by lookups at tt in tables built
with ``kospixelsizer tables --corner tt``.

.. code-block:: text

   nmos at tt: VGS (V) = 3.7 is outside the swept range 0 to 3.6
   pmos at tt: L (um) = 12 is outside the swept range 0.4 to 10
   pmos at tt: gm/ID (1/V) = 30 is outside the swept range 0.41618 to 25.1413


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
core, prints the wall time of each build, and fails if a build fails or if the
job counts give different tables. The CI budget of the plan, 6 minutes for
tables, netlists and layouts, is stated for two cores, so the two-worker build
is the one to compare with it.

The figures below come from three consecutive runs of
``.venv/bin/python scripts/bench_tables.py`` on 2026-12-20, started at
17:03:45, 17:04:26 and 17:05:05 UTC, with the working tree on commit e316cff.
The machine was a Linux 6.18.44 virtual machine with an AMD EPYC processor
(model name as reported by ``/proc/cpuinfo``), 8 cores reported by ``nproc``
and ``os.cpu_count()`` with one thread per core, and ngspice-45. The load
average was 2.4 to 2.7 at the start of each run, partly from the run before.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12

   * - Workers
     - Run 1 (s)
     - Run 2 (s)
     - Run 3 (s)
   * - 1
     - 19.9
     - 20.7
     - 24.5
   * - 2
     - 12.2
     - 11.5
     - 13.2
   * - 8
     - 5.1
     - 5.4
     - 5.8

Every run found the tables of all job counts identical. In run 1 a single
table took 2.9 to 3.7 s with one worker and 5.0 to 5.1 s with six tables
running at once. There are only six tables, so more than six workers gain
nothing. These figures hold for this machine only, and the CI machine must be
timed on its own.


8 One-point comparison with ngspice
===================================

The unit test test_tables.py looks up each device at gm/ID = 12 /V, L = 1 um,
VDS (VSD) = 1.2 V and VSB = 0 at tt, and compares the table values with a fresh
ngspice operating point of one 10 um device at the VGS found. It fails beyond
2 % on gm/ID, ID/W and fT, and beyond 5 % on the noise, which is compared with
a ``.noise`` run of the drain current at 1 kHz. The figures below were printed
by ``.venv/bin/python -m pytest tests/test_tables.py -k "fresh or
noise_matches" -s`` on 2026-12-20 at commit 97d4eb3.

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
     - 0.7330
     -
     -
   * - nmos
     - gm/ID (1/V)
     - 12.00
     - 11.98
     - +0.17
   * - nmos
     - ID/W (A/um)
     - 9.342e-07
     - 9.380e-07
     - -0.41
   * - nmos
     - fT, against fug (Hz)
     - 5.513e+08
     - 5.522e+08
     - -0.16
   * - nmos
     - sth + sfl at 1 kHz (A²/Hz per um)
     - 5.301e-23
     - 5.335e-23
     - -0.64
   * - pmos
     - VSG found (V)
     - 0.7458
     -
     -
   * - pmos
     - gm/ID (1/V)
     - 12.00
     - 11.99
     - +0.08
   * - pmos
     - ID/W (A/um)
     - 2.675e-07
     - 2.681e-07
     - -0.22
   * - pmos
     - fT, against fug (Hz)
     - 1.672e+08
     - 1.673e+08
     - -0.06

At 1 kHz the flicker term is nearly all of the noise, so the noise row mainly
checks the flicker density taken from the model.

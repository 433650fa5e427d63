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
     - 0.4, 0.425, 0.45, 0.4772, 0.525, 0.6, 0.8, 1, 1.5, 2, 3, 5, 7, 10
   * - W (um)
     - 10, one finger
     - 10, one finger
   * - VGS, VSG (V)
     - 0 to 4 in steps of 0.025 (161 points), looked up from 0 to 3.6
     - 0 to 4 in steps of 0.025 (161 points), looked up from 0 to 3.6
   * - VDS, VSD (V)
     - 0.05 to 0.25 in steps of 0.025, 0.25 to 0.8 in steps of 0.05, 0.8 to
       1.5 in steps of 0.1, 1.65, 1.8, 2 to 3.6 in steps of 0.2 (38 points)
     - as sg13_hv_nmos
   * - VSB, VBS (V)
     - 0, 0.25, 0.5, 1, 1.5, 2.2
     - 0, 0.25, 0.5, 1, 1.5, 2.2
   * - Points per table
     - 587 328
     - 513 912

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
a long device pinches off at low overdrive. The PMOS length 0.425 um was
added because at VBS near 2.2 V the lookup between 0.4 um and 0.45 um missed
fT by up to 1.9 % near threshold (ff_cold, L 0.4253 um, VSG 1.171 V, VSD
2.494 V, VBS 2.139 V), in a draw of 400 points with VBS drawn on the working
tree of commit 169b1a3 before that length was added. The gate sweep runs 0.4 V past the top of
the lookup's range, because a lookup between VSB points reads each point at
a gate voltage raised by its threshold step (Section 4).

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
     - fug (stored for reference and not looked up, see Section 4)


3 Files and metadata
====================

The tables are written to ``build/tables/{device}_{corner}.npz`` (for example
``build/tables/pmos_ss_hot.npz``) as compressed numpy archives of about
57 MB (sg13_hv_nmos) and 50 MB (sg13_hv_pmos). Each quantity is an array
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
   * - source
     - first 16 hex digits of the sha256 of ``kospixelsizer/tables.py``
   * - width_um, length_um, vgs, vds, vsb
     - the swept grid
   * - vgs_top
     - top of the VGS range of the lookup (3.6 V)
   * - length_breaks_um
     - the break lengths of Section 1
   * - flicker_hz
     - frequency of sfl (1000 Hz)

The unit tests use the tables in ``build/tables`` when every table there
holds exactly the metadata above that a build would give it now, and build
their own otherwise. A table written by an older ``tables.py``, ngspice or
model file is therefore never used by the tests.


4 Lookup
========

``kospixelsizer.lookup.Table`` loads one table and returns every quantity per
um of W, together with fT, gm/ID and gm/gds. Along each axis the lookup
interpolates with a cubic Hermite polynomial between the two neighbouring
grid points. The slope at a grid point is that of the parabola through it and
its two neighbours, and at an end of an axis or at a break length the
parabola takes the next two points inward. A cubic therefore never reaches
across a break length. At a grid point the lookup returns the stored values.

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
   * - vth
     - value

A lookup first interpolates in L and VDS, which gives one curve of every
quantity against VGS at each VSB point of its cubic. The VSB points are then
combined at equal overdrive rather than at equal VGS. The threshold rises by
up to 0.2 V from one VSB point to the next, so at equal VGS the points would
lie in different regions of operation. Each VSB point is therefore read
at the asked VGS plus its own threshold less the interpolated threshold. The
VSB axis is interpolated in the coordinate sqrt(0.7 V + VSB), along which the
threshold rises nearly linearly. The raised gate voltage of a VSB point is at
most 0.39 V above the asked one (sg13_hv_pmos at ss_hot), which the sweep to
4 V covers, and the test ``test_sweep_reaches_every_threshold_shift`` checks
this margin at every corner.

A lookup is made at a given VGS (``at_vgs``), at a given gm/ID
(``at_gm_id``) or at a given drain current density (``at_id``). A search for
gm/ID or current runs on the one curve at the asked L, VDS and VSB, from 0 V
to the top of the VGS range. gm/ID is sought on the falling part of the
curve, from its weak-inversion peak up to the first VGS where it stops
falling, and the current on the rising part above the leakage floor. Points
with ID/W below 1e-12 A/um are left out of that search, because PSP gives the
PMOS a small negative gm in deep subthreshold, and the leakage would
otherwise show a false peak at VSG = 0. Every cubic in VGS that reaches a
point above that floor keeps to grid points of positive gm, which the test
``test_cubics_above_the_floor_keep_to_positive_gm`` checks in every table.
VGS is found on the cubic of the
curve, and the quantities there are those of ``at_vgs`` at that VGS, with the
asked gm/ID or current. The three requests therefore agree, and between VSB
points the VGS found by ``at_id`` for the current of ``at_vgs`` lies within
0.1 mV of the asked VGS (test ``test_requests_agree_between_vsb_nodes``).

The fT of the tool is gm / (2π cgg), from the interpolated gm and the
interpolated cgg, which includes the overlap capacitances. It equals the fug
of the PSP model at the same operating point (Section 8). The stored fug is
not looked up, because PSP gives the PMOS a fug of zero or below at cut-off,
whose logarithm spoils every cubic that reaches it.

Nothing is extrapolated. A request outside the swept range raises
``RangeError`` with the device, the corner, the quantity and the range. The
messages below were printed on 2026-12-20 by ``at_vgs(1.0, 3.7, 1.5)`` of
sg13_hv_nmos, by ``at_vgs(12, 1.0, 1.5)`` and ``at_gm_id(30, 1.0, 3.6)`` of
sg13_hv_pmos and by ``at_id(1e-3, 1.0, 1.5)`` of sg13_hv_nmos, at tt, in the
tables of ``kospixelsizer tables`` at commit 09ae91f.

.. code-block:: text

   nmos at tt: VGS (V) = 3.7 is outside the swept range 0 to 3.6
   pmos at tt: L (um) = 12 is outside the swept range 0.4 to 10
   pmos at tt: gm/ID (1/V) = 30 is outside the swept range 0.559543 to 25.2399
   nmos at tt: ID/W (A/um) = 0.001 is outside the swept range 1.46553e-12 to 0.000315904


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

The charts end at VGS 3.6 V, the top of the lookup's range. The charts below
were drawn from the tables of commit e316cff, whose L sweep was the nine
(NMOS) and ten (PMOS) lengths from 0.45 um (0.4 um) to 10 um, and they were
not drawn again for the sweep of Section 1. Drawn from the present tables,
they would hold one curve per swept length, 16 for sg13_hv_nmos and 14 for
sg13_hv_pmos.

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

The figures below come from one run of
``taskset -c 0-1 .venv/bin/python scripts/bench_tables.py`` on 2026-12-20,
started at 22:39:24 UTC, with the working tree on commit c34802d. The machine
was a Linux 6.18.44 virtual machine with an Intel Xeon processor at 2.00 GHz
(model name as reported by ``/proc/cpuinfo``) and 8 cores reported by
``os.cpu_count()``, of which ``taskset`` gave the run two. Other jobs shared
the machine, and the load average was 1.85 at the start of the run.

.. list-table::
   :header-rows: 1
   :widths: 16 16

   * - Workers
     - Wall time (s)
   * - 1
     - 130.5
   * - 2
     - 64.7

Both builds gave identical tables. With one worker a table took 18.8 s to
23.5 s. The sweep of Section 1 holds 1.33 times the points of the sweep of
commit 25e393d (1.43 times for sg13_hv_pmos), whose two-worker build took
53.4 s to 65.0 s in the three runs of commit 2c41ce8 on three cores of the
same machine. These
figures hold for this machine only, and the CI machine must be timed on its
own.


8 One-point comparison with ngspice
===================================

The unit test test_tables.py looks up each device at gm/ID = 12 /V, L = 1 um,
VDS (VSD) = 1.2 V and VSB = 0 at tt, and compares the table values with a fresh
ngspice operating point of one 10 um device at the VGS found. L and VDS are
sweep points, and the VGS found lies between two. The test fails beyond 2 % on
gm/ID, ID/W and fT, and beyond 5 % on the noise, which is compared with a
``.noise`` run of the drain current at 1 kHz. The figures below were printed
by ``taskset -c 2 .venv/bin/python -m pytest tests/test_tables.py -k "fresh
or noise_matches or off_grid or random or breaks or found_off or near_peak or
threshold_shift" -s`` on 2026-12-20 at commit 5deac2e, in the tables of
``make tables`` at that commit, which the test session used. The test prints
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

Every lookup between grid points must be within 1 % of a fresh ngspice
operating point in gm/ID, ID/W, cgg and fT, wherever ID/W is above the
leakage floor of 1e-12 A/um at VSB = 0 and at least 1e-9 A/um with VSB
drawn. The unit tests hold the lookup to this limit in the ways listed below.
Every figure of this section was printed by the run named in Section 8.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Test
     - Checks against a fresh ngspice run
   * - ``test_off_grid_point_matches_fresh_op``
     - three points between grid points at VSB = 0 by ``at_vgs``
   * - ``test_biases_found_off_match_fresh_op``
     - six biases at which the lookup of commit 25e393d was off or refused,
       by ``at_vgs`` and by ``at_id`` at the fresh current, also in gds and
       cgd
   * - ``test_gm_id_near_the_peak_matches_fresh_op``
     - three ``at_gm_id`` requests next to the weak-inversion peak, gm/ID
       and ID/W at the VGS found
   * - ``test_random_off_grid_score``
     - three random scores at every corner of the limits file, by ``at_vgs``
       and by ``at_id``

The three points between grid points at VSB = 0 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11

   * - Point (W 10 um, VSB 0)
     - gm/ID (%)
     - ID/W (%)
     - cgg (%)
     - fT (%)
   * - pmos, tt, L 0.7217 um, VSG 1.2196 V, VSD 1.1667 V
     - +0.0023
     - -0.0064
     - -0.0005
     - -0.0035
   * - nmos, ff_cold, L 5.1644 um, VGS 2.1087 V, VDS 0.7249 V
     - +0.0031
     - +0.0023
     - -0.0011
     - +0.0065
   * - pmos, tt, L 0.7076 um, VSG 1.4621 V, VSD 0.7856 V
     - +0.0011
     - -0.0084
     - +0.0028
     - -0.0101

The six biases at which the lookup of commit 25e393d was off or refused are
listed below with what it gave and the largest deviation now, all at tt.
The first four were sought by current, which sought the same current on
every L and VDS point around the bias although their currents differ by up
to 3.3 times in triode. The last two were looked up at a given VGS between
VSB points, which were combined at equal VGS. In the last one, at VBS
0.1471 V, ID/W is 3.8e-12 A/um.

.. list-table::
   :header-rows: 1
   :widths: 36 22 22

   * - Bias (W 10 um)
     - Commit 25e393d
     - Now, largest of all compared
   * - nmos, L 4 um, VGS 2.5 V, VDS 0.3 V, VSB 0
     - ``at_id`` VGS 174 mV off
     - VGS -0.03 mV, 0.009 % (cgd)
   * - pmos, L 4 um, VSG 2.5 V, VSD 0.3 V, VBS 0
     - ``at_id`` VGS 105 mV off, gm/ID +6.1 %
     - VGS +0.01 mV, 0.001 %
   * - nmos, L 3.851 um, VGS 2.959 V, VDS 3.316 V, VSB 0.5 V
     - ``at_id`` VGS 27.7 mV off, gds +17 %
     - VGS -0.19 mV, 0.081 % (gds)
   * - nmos, L 3.096 um, VGS 2.373 V, VDS 0.1856 V, VSB 0
     - ``at_id`` refused
     - VGS +0.001 mV, 0.007 % (gds)
   * - pmos, L 7.3985 um, VSG 0.9074 V, VSD 0.1751 V, VBS 0.6541 V
     - ``at_vgs`` cgd -121 %
     - 0.061 % (gds)
   * - pmos, L 5.2037 um, VSG 0.41 V, VSD 3.3444 V, VBS 0.1471 V
     - ``at_vgs`` gm/ID +800 %, fug +971179 %
     - 0.087 % (fT)

Next to the weak-inversion peak of gm/ID the lookup of commit 25e393d fell
back to linear interpolation, which jumped by 15.7 % in ID/W at gm/ID 28 for
sg13_hv_nmos at L 0.45 um, VDS 0.35 V and VSB 0.25 V. A search now reads the
one curve at the asked bias, whose peak is the top of the gm/ID range. At
the requests below the fresh gm/ID at the VGS found is within 0.025 % of the
request.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14

   * - Request (nmos, tt, VDS 0.35 V)
     - VGS found (V)
     - gm/ID (%)
     - ID/W (%)
   * - L 0.45 um, VSB 0.25 V, gm/ID 28.0
     - 0.6033
     - -0.010
     - -0.017
   * - L 0.4625 um, VSB 0.25 V, gm/ID 28.3
     - 0.6023
     - -0.025
     - +0.141
   * - L 0.4625 um, VSB 0.3 V, gm/ID 28.3
     - 0.6172
     - -0.014
     - +0.136

The random scores draw their points with the fixed seed 20261220, L from the
swept range on a log scale, in the ranges listed below. Every point above the
least ID/W of its score is looked up at its VGS (``at_vgs``) and sought by
its fresh current (``at_id``). The VGS found by ``at_id`` is judged as the
share of ID that its error stands for, the error times gm/ID. The fresh
points of one score and corner are one ngspice run with both devices, which
took 0.85 s to 0.95 s for the VSB = 0 score.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 14 16

   * - Score
     - Points per device
     - VGS (V)
     - VDS (V)
     - VSB (V)
     - Judged from ID/W (A/um)
   * - VSB 0
     - 104
     - 0.4 to 3.6
     - 0.05 to 3.6
     - 0
     - 1e-12
   * - VSB drawn
     - 150
     - 0.4 to 3.6
     - 0.05 to 3.6
     - 0 to 2.2
     - 1e-9
   * - triode
     - 100
     - 1 to 3.6
     - 0.05 to 0.4
     - 0
     - 1e-12

Every point was judged at VSB = 0 and in triode, and 118 to 135 points per
device and corner with VSB drawn. No point was refused by ``at_id``. The
worst deviations over the three corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 10 10 10

   * - Quantity (%)
     - nmos, VSB 0
     - pmos, VSB 0
     - nmos, VSB drawn
     - pmos, VSB drawn
     - nmos, triode
     - pmos, triode
   * - gm/ID by ``at_vgs``
     - +0.085
     - -0.056
     - +0.184
     - +0.048
     - +0.033
     - -0.070
   * - ID/W by ``at_vgs``
     - -0.376
     - -0.234
     - -0.222
     - +0.284
     - -0.027
     - +0.024
   * - cgg by ``at_vgs``
     - -0.103
     - +0.052
     - -0.115
     - +0.092
     - +0.014
     - +0.067
   * - fT by ``at_vgs``
     - -0.347
     - -0.240
     - -0.305
     - +0.251
     - -0.028
     - -0.123
   * - VGS by ``at_id``, as ID
     - +0.378
     - +0.234
     - -0.231
     - -0.278
     - +0.027
     - -0.024
   * - gm/ID by ``at_id``
     - +0.099
     - -0.052
     - +0.183
     - +0.056
     - +0.093
     - -0.061
   * - cgg by ``at_id``
     - +0.055
     - +0.043
     - -0.104
     - +0.104
     - +0.015
     - +0.065
   * - fT by ``at_id``
     - +0.098
     - -0.095
     - +0.269
     - -0.159
     - +0.093
     - -0.126

gds and cgd are printed by the scores but are not held to the limit. gds
stays within 1.4 % (sg13_hv_pmos at VSB = 0 and ff_cold, L 5.958 um, VSG
0.9155 V, VSD 0.319 V). cgd of sg13_hv_pmos is off by up to -5.8 % near
threshold at low VSD (ss_hot, same bias), -1.7 % with VSB drawn and +1.7 %
in triode, and cgd of sg13_hv_nmos by up to -1.2 %.

The limit is not claimed below the least ID/W of each score. Between VSB
points at a VGS below the threshold step of the VSB points (about 0.2 V),
the VSB point with the lowest threshold is read at VGS = 0, so a lookup there
reads a current that is slightly high. Such points lie far below 1e-9 A/um.

The tables hold a 10 um device, and every figure of this section holds for
that width. A device of another width is the 10 um device scaled, and its
narrow-width effects are neither in the tables nor measured here.

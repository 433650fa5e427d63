.. ==========================================================================
   crossings.rst   figures at the corner crossings, outside CI
   ==========================================================================

=================
Corner crossings
=================

The corners of the specification pair slow devices with a hot die and fast
devices with a cold one, so process and temperature partly cancel. The
crossings below take them apart. Each block's shortest bench is run once at
every crossing outside CI, and a block that leaves a row there is mended or
listed as open. The crossings are those of kospixelsizer architecture,
Section 4.6.


1 Crossings
===========

The crossings are listed below. They are kept in ``designs/crossings.toml``,
which ``kospixelsizer tables --crossings`` and the configuration
``signoff/crossings.toml`` both read. That configuration includes
``signoff/column.toml``, so the benches and rows are those of CI.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 8 8 12

   * - Name
     - Crossing
     - Process
     - VDD
     - Temp
     - Capacitors
   * - ss_cold
     - slow and cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - ff_hot_low
     - fast and hot at low supply
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ss_bcs
     - passives against transistors
     - ss
     - 3.3 V
     - 27 C
     - bcs
   * - ff_wcs
     - passives against transistors
     - ff
     - 3.3 V
     - 27 C
     - wcs
   * - sf
     - skewed
     - sf
     - 3.3 V
     - 27 C
     - typ
   * - fs
     - skewed
     - fs
     - 3.3 V
     - 27 C
     - typ


2 Bias lines
============

The biaslines bench runs the bias cell alone with the line loads of a
64-row column and ramps the supplies and references over 2 us (bias cell
datasheet, Section 3). The figures below were printed on the extracted bias
cell at commit fa5ea4d by the commands below.

.. code-block:: text

   signoff sim signoff/crossings.toml biaslines --corner ss_cold,ff_hot_low,ss_bcs -j 3
   signoff sim signoff/crossings.toml biaslines --corner ff_wcs,sf,fs -j 3

Settling times run from the end of the supply ramp to the last time a line
is more than 10 mV off its operating point at full supply. The ranges are
those of the rows of the project in ``signoff/column.toml``. The same
commands run the bench at the slower ramps of the row bias_startup as well,
whose worst line is given in the last rows.

.. list-table::
   :header-rows: 1
   :widths: 20 11 10 10 10 10 10 10

   * - Figure (range)
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - sf
     - fs
     - Unit
   * - VFB settling
     - 6.58
     - 9.94
     - 8.20
     - 8.49
     - 8.44
     - 8.24
     - us
   * - VBR settling
     - 8.49
     - 13.43
     - 10.79
     - 11.18
     - 11.04
     - 10.89
     - us
   * - settle_us, worst line (at most 20)
     - 8.49
     - 13.43
     - 10.79
     - 11.18
     - 11.04
     - 10.89
     - us
   * - AVDD - VBN (0.5 to 1.55)
     - 1.070
     - 0.893
     - 1.042
     - 0.926
     - 0.954
     - 1.013
     - V
   * - AVDD - VBP (1.0 to 1.6)
     - 1.462
     - 1.379
     - 1.494
     - 1.360
     - 1.393
     - 1.460
     - V
   * - AVDD - VBPU (0.5 to 1.7)
     - 1.280
     - 1.144
     - 1.282
     - 1.150
     - 1.183
     - 1.249
     - V
   * - X set by VCAS (0.12 to 0.25)
     - 0.146
     - 0.218
     - 0.173
     - 0.198
     - 0.179
     - 0.192
     - V
   * - VREP (0.45 to 0.75)
     - 0.694
     - 0.454
     - 0.644
     - 0.506
     - 0.610
     - 0.541
     - V
   * - VFB - VREP (0.1 to 0.8)
     - 0.619
     - 0.240
     - 0.512
     - 0.347
     - 0.471
     - 0.388
     - V
   * - VBR - VFB (0.3 to 1.0)
     - 0.866
     - 0.478
     - 0.778
     - 0.572
     - 0.727
     - 0.624
     - V
   * - VRST - VREP (0.9 to 2.2)
     - 1.664
     - 1.070
     - 1.548
     - 1.193
     - 1.459
     - 1.282
     - V
   * - Current beyond the references
     - 4.62
     - 3.67
     - 4.52
     - 5.25
     - 4.70
     - 5.06
     - nA
   * - settle_us after a 20 us ramp
     - 6.75
     - 6.46
     - 6.84
     - 4.63
     - 6.56
     - 4.92
     - us
   * - settle_us after a 50 us ramp
     - 3.85
     - 0
     - 0
     - 0
     - 0
     - 0
     - us
   * - settle_us after 100 us and 1 ms ramps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - us

Every line stays inside its range at every crossing, and the worst line
settles within 13.43 us (ff_hot_low), against 13.93 us at ss_hot. The
closest figures are at ff_hot_low, where VREP lies 3.8 mV above its 0.45 V
floor and leaves the cascode 0.236 V between the baseline and X. The
replicas move VFB by 0.62 V and VBR by 1.01 V over the crossings, which is
how they keep the Mf current density and the release current. The watch of
the start-up path lets the timer go when AVDD passes 1.78 V (ff_hot_low) to
2.70 V (ss_cold), 0.31 V under the 3.0 V supply of ss_cold (bias cell
datasheet, Section 2). Beyond its references the cell draws 3.7 nA to
5.3 nA, the current of the watch into VREP. The cell of commit 60fe13d,
without the watch, drew at most 48 pA beyond its references.

The hit bench was also run at the six crossings on the schematic pixel and
the extracted bias cell, with ``signoff sim signoff/crossings.toml hit`` at
commit fa5ea4d, three crossings a call. It gave one readout at every
crossing, OUT 0.8 mV (ff_hot_low) to 4.6 mV (ss_cold) above its baseline when
MASK rose, startup_us of at most 0.18 us and gate_us of 6.6 us to 10.0 us.
The pixel figures there stay open, as Section 4 says.


3 Comparator
============

The comp bench runs the extracted comparator alone with its threshold at
0.75 V (comparator datasheet). The figures below were printed at commit
8155e38 on 2026-12-20 by the commands below, without mismatch samples.

.. code-block:: text

   signoff sim signoff/crossings.toml comp --corner ss_cold,ff_hot_low,ss_bcs --samples 0 -j 3
   signoff sim signoff/crossings.toml comp --corner ff_wcs,sf,fs --samples 0 -j 3

.. list-table::
   :header-rows: 1
   :widths: 20 11 10 10 10 10 10 10

   * - Figure (range)
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - sf
     - fs
     - Unit
   * - delay_ns (stretch, at most 20)
     - 19.7
     - 18.5
     - 21.7
     - 17.7
     - 19.8
     - 18.8
     - ns
   * - hysteresis_mv
     - 4.84
     - 5.04
     - 5.04
     - 4.79
     - 4.88
     - 4.99
     - mV
   * - offset_mv, no mismatch
     - -4.15
     - -6.45
     - -4.80
     - -5.52
     - -4.88
     - -5.37
     - mV
   * - supply_ua (stretch, at most 1.2)
     - 2.066
     - 2.059
     - 2.063
     - 2.064
     - 2.064
     - 2.063
     - uA
   * - supply_high_ua (stretch, at most 2.7)
     - 2.510
     - 2.530
     - 2.544
     - 2.555
     - 2.553
     - 2.547
     - uA

The comparator works at every crossing with a hysteresis of 4.8 mV to
5.0 mV. Its delay misses the stretch row comp_delay at ss_bcs (21.7 ns), as
it does at ss_hot (22.8 ns), and its current misses the stretch row
comp_current everywhere, as the comparator datasheet explains. The other
figures of the table did not change from the layout of commit 60fe13d, whose
delay at sf was 20.4 ns.


4 Pixel
=======

The csa, current, hit and couple benches were run at every crossing on the
extracted pixel of commit c8df89c, with ``signoff sim signoff/crossings.toml
BENCH --corner ss_cold,ff_hot_low,ss_bcs`` and ``--corner ff_wcs,sf,fs``. The
figures are given below, the mismatch rows at 30 samples over the crossings.
In that run the hit bench read the pedestal 6 us after the charge, before the
Mf gate had settled (design review, finding 26), so its figures are those of
the earlier window.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 8 8 8 6

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - sf
     - fs
     - Unit
   * - gain_mv_fc (at least 100)
     - 127.34
     - 141.82
     - 145.62
     - 125.75
     - 135.34
     - 134.84
     - mV/fC
   * - rise_ns (at most 50)
     - 27.28
     - 42.27
     - 35.78
     - 33.91
     - 34.90
     - 34.66
     - ns
   * - enc_e (at most 100)
     - 68.7
     - 85.4
     - 77.1
     - 79.9
     - 78.6
     - 78.5
     - e-
   * - baseline_mv
     - 683.6
     - 442.3
     - 636.5
     - 493.7
     - 600.9
     - 529.5
     - mV
   * - tauf_us
     - 316.6
     - 48.7
     - 178.8
     - 67.4
     - 140.2
     - 85.1
     - us
   * - cinj_ff
     - 4.200
     - 4.235
     - 4.203
     - 4.203
     - 4.202
     - 4.203
     - fF
   * - pixel_ua (at most 5)
     - 3.848
     - 3.805
     - 3.818
     - 3.830
     - 3.827
     - 3.821
     - uA
   * - count (exactly 1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 
   * - pedestal_fc (at most 0.1)
     - 0.0422
     - 0.0415
     - 0.0296
     - 0.0272
     - 0.0189
     - 0.0133
     - fC
   * - gate_us (stretch, at most 20)
     - 6.99
     - 10.23
     - 8.56
     - 8.73
     - 8.77
     - 8.50
     - us
   * - coupling_fc (at most 0.05)
     - 0.0101
     - 0.0098
     - 0.0111
     - 0.0111
     - 0.0139
     - 0.0111
     - fC

Every binding row of the pixel holds at every crossing. The gain is lowest
at ff_wcs (125.7 mV/fC), where the capacitors are largest, and charge_gain_mc
reaches 112.5 mV/fC at ss_cold. The pedestal is largest at the cold and the
low-supply crossings (0.042 fC), four to ten times its value at the corners
of the specification, and still under its limit. The feedback time
constant spans 49 us (ff_hot_low) to 317 us (ss_cold).

The bus and busread benches wait for the column layout, so the item stays
on the pending list of the project (planned:study:crossings), narrowed to
them.

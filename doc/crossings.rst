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
64-row column and ramps the supplies and references over 2 us (pixel front
end datasheet, Section 2). The figures below were printed on the schematic
netlists of commit 33bae56 on 2026-12-20 by the two commands

   signoff sim signoff/crossings.toml biaslines --schematic --corner ss_cold,ff_hot_low,ss_bcs -j 3

   signoff sim signoff/crossings.toml biaslines --schematic --corner ff_wcs,sf,fs -j 3

Settling times run from the end of the supply ramp to the last time a line
is more than 10 mV off its operating point at full supply. The ranges are
those of the rows of the project in ``signoff/column.toml``.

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
     - 5.77
     - 9.93
     - 7.72
     - 8.44
     - 8.16
     - 7.99
     - us
   * - VBR settling
     - 7.40
     - 12.89
     - 9.90
     - 10.72
     - 10.36
     - 10.24
     - us
   * - settle_us, worst line (at most 20)
     - 7.40
     - 12.89
     - 9.90
     - 10.72
     - 10.36
     - 10.24
     - us
   * - AVDD - VBN (0.5 to 2.1)
     - 0.908
     - 0.689
     - 0.853
     - 0.745
     - 0.772
     - 0.826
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
     - 0.624
     - 0.245
     - 0.517
     - 0.352
     - 0.476
     - 0.393
     - V
   * - VBR - VFB (0.3 to 1.0)
     - 0.866
     - 0.478
     - 0.779
     - 0.573
     - 0.727
     - 0.625
     - V
   * - VRST - VREP (0.9 to 2.2)
     - 1.664
     - 1.070
     - 1.548
     - 1.194
     - 1.460
     - 1.282
     - V
   * - Current beyond the references
     - 0.01
     - 49
     - 0.04
     - 2.2
     - 0.5
     - 0.2
     - pA

Every line stays inside its range at every crossing, and the worst line
settles within 12.89 us (ff_hot_low), against 13.02 us at ss_hot. The
closest figures are at ff_hot_low, where VREP lies 4 mV above its 0.45 V
floor and leaves the cascode 0.236 V between the baseline and X. The
replicas move VFB by 0.62 V and VBR by 1.01 V over the crossings, which is
how they keep the Mf current density and the release current. The cell
draws at most 49 pA beyond its references once the start-up path is off.


3 Not run yet
=============

Only the biaslines bench has been run at the crossings. The csa, current,
comp and hit benches of the pixel, which Design review of the plan names in
findings 1 and 3, are still to be run, and the item stays on the pending
list of the project (planned:study:crossings).

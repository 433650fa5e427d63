.. ==========================================================================
   comp.rst   pixel comparator datasheet
   ==========================================================================

============================
Pixel comparator ``comp``
============================

The comparator compares the CSA output OUT (INP) with the global threshold
VTH (INN) and drives COMP, which enters the priority cell. A PMOS input pair
suits the low common mode near the CSA baseline of 0.56 V to 0.6 V. It is
followed by an NMOS common-source stage and an inverter. A current switched
by COMP into the first-stage output gives about 5 mV of hysteresis, which
keeps noise near the threshold from making a burst of hits. Every device is
a 3.3 V device of the kit, biased from VBN of the bias cell.


1 Circuit
=========

The input pair sits on a PMOS tail and loads an NMOS mirror. Its output a2
drives the second stage M6, whose PMOS source M7 shares VBN with the tail.
A long PMOS MH1 on VBN gives a hysteresis current of about 60 nA into node h.
While COMP is high an NMOS switch MH2 connects h to a2, which moves the
falling threshold below VTH, and while COMP is low a PMOS MH3 carries the
current into VSS. The tail takes 2.0 uA, and the second stage another
0.49 uA while COMP is high. The devices and the reasons for their sizes are
given in Section 3.


2 Ports
=======

The ports are listed below in the order of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 40

   * - Port
     - Direction
     - Layer
     - Meaning
   * - INP
     - input
     - Metal3
     - CSA output OUT
   * - INN
     - input
     - Metal3
     - threshold VTH
   * - VBN
     - input
     - Metal3
     - bias of the tail, the second-stage source and the hysteresis source
   * - COMP
     - output
     - Metal3
     - high while INP is above the threshold
   * - AVDD
     - supply
     - Metal1
     - 3.3 V analog supply, upper rail
   * - VSS
     - supply
     - Metal1
     - analog ground, lower rail


3 Delay attempt
===============

The stretch row comp_delay asks for at most 20 ns from a step of INP from
VTH - 100 mV to VTH + 10 mV until COMP crosses half the supply. The comparator
of commit a64c683, with a 0.5 uA tail, took 46 ns to 66 ns. One attempt was
made to meet the row while the whole pixel, with COMP high, stays at or under
4 uA. Beside the 1.27 uA of the CSA this leaves about 2.7 uA for the
comparator, which the stretch row comp_current_high holds. The attempt met the
row at every corner on the schematic and was kept (commit 2cb0103). After
extraction it meets the row at tt and ff_cold and misses it at ss_hot by
2.8 ns (Section 4).

3.1 Sizes
---------

The delay is set by the first-stage output a2, which must rise from near VSS
to the gate voltage at which M6 carries the second-stage current. The tail
current sets the current that charges a2, and the mirror length sets both the
settling of the mirror and the mismatch that the mirror adds to the offset. In
strong inversion that share of the offset falls with the mirror length and
with the square root of the mirror current, so the fourfold tail allows a
mirror of half the length for a moderate rise of the offset. The second-stage
source was made narrower to keep the comparator within its share with COMP
high. The input pair is unchanged, so OUT sees the same gate area. The devices
of both designs are listed below, with W / L in um.

.. list-table::
   :header-rows: 1
   :widths: 12 14 22 22 30

   * - Device
     - Kind
     - a64c683
     - 2cb0103
     - Role
   * - MT
     - sg13_hv_pmos
     - 2.4 / 2, 0.5 uA
     - 2.4 / 2, 2.0 uA
     - tail, gate VBN
   * - M1, M2
     - sg13_hv_pmos
     - 3.8 / 1
     - 3.8 / 1
     - input pair
   * - M3, M4
     - sg13_hv_nmos
     - 0.3 / 7
     - 0.3 / 3.5
     - mirror load
   * - M6
     - sg13_hv_nmos
     - 0.3 / 0.45
     - 0.3 / 0.45
     - second stage
   * - M7
     - sg13_hv_pmos
     - 2.4 / 2, 0.5 uA
     - 0.5 / 2, 0.49 uA
     - second-stage source, gate VBN
   * - MH1
     - sg13_hv_pmos
     - 0.3 / 10
     - 0.3 / 10
     - hysteresis source, gate VBN
   * - MH2
     - sg13_hv_pmos, now sg13_hv_nmos
     - 0.3 / 10
     - 0.3 / 0.45
     - switch into a2, gate COMPB before and COMP now
   * - MH3
     - sg13_hv_pmos
     -
     - 0.3 / 0.45
     - switch into VSS on COMP, new
   * - I1
     - inverter
     - 0.3 + 0.6 / 0.45
     - 0.3 + 0.6 / 0.45
     - output inverter, NMOS + PMOS width
   * - I2
     - inverter
     - 0.3 + 0.6 / 0.45
     -
     - made COMPB for MH2, removed

The hysteresis switch changed for two reasons. With the new sizes and the
earlier PMOS switch on COMPB, the switch pulled a2 down as COMP rose, and COMP
crossed half the supply three times at the rising edge in a hand-run
ngspice deck built like the comp bench at tt (not kept). An NMOS gated by COMP
injects its charge the other way and gives one clean edge. With only the NMOS
(commit ef1c7eb), h floated up to AVDD while COMP was low, its charge threw a2
up by about 0.9 V at the edge, and mismatch sample 10 of the comp bench at tt
stopped with a time step too small. MH3 carries the current into VSS while
COMP is low, h stays at about 1.3 V, and all 20 samples now run.

3.2 Hand equation
-----------------

The delay is taken as the sum of three terms. The first is the time constant
of the mirror, whose gate node a1 must settle before a2 sees the full current.
The second is the slewing of a2 from its level before the step, V0, to V6, the
gate voltage at which M6 carries the second-stage current I2, by the current
gm1 Vod. The third is the discharge of the second-stage output b to half the
supply while the M6 current grows exponentially under the ramp of a2, with the
time constant tau.

.. code-block:: text

   t_d = C_a1 / gm3 + C1 (V6 - V0) / (gm1 Vod) + tau ln(C_b VDD / (2 I2 tau))
   tau = C1 / (gm1 Vod) x (ID / gm of M6 at I2)

Here gm1 belongs to one input device at half the tail current, gm3 to the
mirror diode, C_a1 is the load of a1 (the gates of M3 and M4, the drain of
M1), C1 the load of a2 with M6 off and M4 saturated (drains of M2 and M4, the
a2 side of MH2, the gate of M6), and C_b the load of b (drains of M6 and M7,
the gate of I1). The inputs below were read from PSP operating points of the
comp bench netlists at tt, with INP at VTH for the small-signal terms and at
VTH - 100 mV for C1 and V0. V6 comes from a DC sweep of M6 alone at a VDS of
1.65 V. These ngspice runs were made by hand on commits a64c683 and 2cb0103.
The inputs and terms are listed below.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 10

   * - Quantity
     - a64c683
     - 2cb0103
     - Unit
   * - gm1
     - 4.73
     - 12.1
     - uS
   * - gm3
     - 1.41
     - 4.37
     - uS
   * - C_a1
     - 13.0
     - 7.55
     - fF
   * - C1
     - 2.15
     - 2.24
     - fF
   * - V0
     - 0.024
     - 0.070
     - V
   * - V6
     - 0.665
     - 0.663
     - V
   * - I2
     - 0.505
     - 0.488
     - uA
   * - ID / gm of M6 at I2
     - 59.6
     - 58.8
     - mV
   * - C_b
     - 2.82
     - 1.82
     - fF
   * - mirror term C_a1 / gm3
     - 9.2
     - 1.7
     - ns
   * - slewing term
     - 29.2
     - 11.0
     - ns
   * - output term
     - 3.3
     - 1.9
     - ns
   * - t_d, sum of the terms
     - 41.8
     - 14.6
     - ns
   * - delay_ns of the comp bench at tt
     - 55.6
     - 13.8
     - ns

For the new comparator the equation gives 14.6 ns against 13.8 ns, 6 % high
and within the factor of 1.5. For the earlier one it gives 41.8 ns against
55.6 ns, 25 % low. The equation leaves out the channel of M4 while a2 is near
VSS and M4 is in triode, which adds 3.1 fF at a2 with the 7 um mirror and
1.5 fF with the 3.5 um one, so it reads low for the long mirror. The slewing
term dominates, and each 0.1 fF of wiring that the layout adds at a2 costs
about 0.5 ns.

3.3 Figures on the schematic
----------------------------

The figures below come from the comp bench on the schematic, with the
commands below run on commit a64c683 for the earlier comparator and on commit
2cb0103 for the new one, on 2026-12-20. The offset spread is the sigma of
offset_mv over 20 mismatch samples at tt, and the supplies are those of the
comparator alone, with COMP low (supply_ua) and high (supply_high_ua).

.. code-block:: text

   signoff sim signoff/column.toml comp --schematic --corner tt,ss_hot,ff_cold --samples 0 -j 2
   signoff sim signoff/column.toml comp --schematic --corner tt --samples 20 -j 2

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10

   * - Figure
     - a64c683 tt
     - ss_hot
     - ff_cold
     - 2cb0103 tt
     - ss_hot
     - ff_cold
   * - delay_ns (ns), at most 20
     - 55.6
     - 66.3
     - 45.6
     - 13.8
     - 15.8
     - 11.4
   * - hysteresis_mv (mV)
     - 3.44
     - 3.65
     - 3.25
     - 4.98
     - 5.34
     - 4.72
   * - offset_mv sigma (mV)
     - 4.40
     -
     -
     - 5.36
     -
     -
   * - supply_ua (uA), at most 1.2
     - 0.502
     - 0.501
     - 0.502
     - 2.064
     - 2.057
     - 2.072
   * - supply_high_ua (uA), at most 2.7
     - 1.023
     - 1.020
     - 1.028
     - 2.550
     - 2.520
     - 2.595

The new comparator meets comp_delay at every corner with at least 4.1 ns to
spare, and misses comp_current by its 2.0 uA tail. Its offset spread grew by
a fifth and its hysteresis by about 1.5 mV. In copies of the current bench
with VTH at 0.3 V and MASK held low, run by hand with ngspice on the netlists
of commit 2cb0103, the whole pixel took 3.82 uA (tt), 3.79 uA (ss_hot) and
3.87 uA (ff_cold) with COMP high, within the 4 uA of the attempt. With COMP
low the current bench gives 3.33 uA to 3.35 uA (pixel front end datasheet, Section 3). Every binding row
of the csa, current and hit benches still holds on the schematic.

The bench steps its transient by at most 1 ns, which places the faster edge
to about 0.6 ns only.


4 Figures after extraction
==========================

The comparator rows run on the extracted comparator at every corner. The
table below sets each against the schematic, with the extracted figures from
``signoff run signoff/column.toml -v`` at commit 8155e38 and the schematic
figures from the runs of Section 3.3 at commit 2cb0103, both on 2026-12-20.
The comparator netlist is the same at both commits. The offset spread is the
sigma of offset_mv over 20 mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10

   * - Row (figure)
     - Schematic tt
     - ss_hot
     - ff_cold
     - Extracted tt
     - ss_hot
     - ff_cold
   * - comp_delay, stretch, at most 20 ns (comp.delay_ns)
     - 13.8
     - 15.8
     - 11.4
     - 19.7
     - 22.8
     - 15.8
   * - comp_offset_sigma, stretch (comp.offset_mv), mV
     - 5.36
     -
     -
     - 4.48
     -
     -
   * - comp_current, stretch, at most 1.2 uA (comp.supply_ua)
     - 2.064
     - 2.057
     - 2.072
     - 2.064
     - 2.057
     - 2.072
   * - comp_current_high, stretch, at most 2.7 uA (comp.supply_high_ua)
     - 2.550
     - 2.520
     - 2.595
     - 2.550
     - 2.520
     - 2.595
   * - comp_hysteresis, stretch (comp.hysteresis_mv), mV
     - 4.98
     - 5.34
     - 4.72
     - 4.89
     - 5.29
     - 4.64

The extracted comparator is 39 % to 44 % slower than the schematic and misses
comp_delay at ss_hot by 2.8 ns, so the attempt meets the row at tt and
ff_cold only. The netlist that ``kospixelsizer netlist`` writes gives no
diffusion areas, so the schematic leaves out every junction, while the
extracted a2 carries the shared drain of the pair (0.76 um2 in two halves),
the drains of M4 and MH2 (0.105 um2 each) and 1.67 fF of wiring. Under the
slewing term of the hand equation this load adds about as much again to C1.
The supply currents agree to the last digit, as they should, and the
hysteresis falls by about 0.1 mV. The offset spread of 20 samples moves
between runs whose mismatch draws differ: the sign-off run at commit 60fe13d,
with fewer devices in the bias cell ahead of the comparator, gave 6.41 mV on
the same comparator layout but for two tracks.


5 Layout
========

The comparator is drawn by the analog row generator from its netlist
(analog layout conventions). Its floorplan keeps a2 short, because every
0.1 fF there costs about half a nanosecond. The pair is drawn as two fingers
of 1.9 um with the drain column shared between them, and its drain stands
above the mirror output M4, the hysteresis switch MH2 and the gate of M6.
The tracks of b and COMP are kept apart, because their coupling is Miller
capacitance across the output inverter. That took it from 2.95 fF to
0.86 fF and the delay at ss_hot from 23.1 ns to 22.8 ns. A first floorplan
in netlist order, with the pair in one finger and the hysteresis devices at
the far end of the row, put 7.7 fF of wiring on a2. With the earlier
comparator of 0.5 uA it gave 146.5 ns at tt in a run of ``signoff sim
signoff/column.toml comp --corner tt`` at commit c8f9af1, against 55.6 ns on
the schematic. The figures below come from ``signoff run
signoff/column.toml -v`` at commit 8155e38.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Figure
     - Value
   * - Size (bounding box)
     - 27.74 um x 6.92 um
   * - Area (comp.area_um2)
     - 191.96 um2
   * - Wiring capacitance (comp.wiring_fF)
     - 25.5 fF, 1.67 fF of it on a2
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 12 devices and 6 ports match
   * - PEX
     - parasitics "c", 0 resistors

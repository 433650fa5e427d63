.. ==========================================================================
   bias.rst   column bias cell datasheet
   ==========================================================================

=========================
Column bias cell ``bias``
=========================

The bias cell sits at the bus end of the column, under row 63, and makes
every bias line of the pixels from reference currents on its ports, which a
chip takes from its bias DAC. VBN, VBP and VBPU are PMOS masters, VCAS and
VREP replicas of the CSA cascode and input device, VFB and VBR replicas of
the Mf feedback device and of the starve device of the Mf gate selector, and
VRST a stack of diodes. A start-up path brings the nanoampere lines VFB and
VBR to their values within microseconds of power-up and then turns off.


1 Lines
=======

The lines of the bias cell are listed below. The reference enters each line
at its port, and the benches supply it as an ideal source.

.. list-table::
   :header-rows: 1
   :widths: 10 50 16

   * - Line
     - Source
     - Reference
   * - VBN
     - PMOS diode equal to the comparator tail
     - 2.0 uA out
   * - VBP
     - PMOS diode equal to the CSA load
     - 1.27 uA out
   * - VBPU
     - PMOS diode for the bus pull-ups
     - 20 uA out
   * - VCAS
     - diode equal to M2 over a triode NMOS (0.3 / 1.6 um)
     - 1.27 uA in
   * - VREP
     - diode equal to M1, the replica of the baseline
     - 1.27 uA in
   * - VFB
     - five Mf replicas above VREP, each of 100 times the width of Mf
     - 5 nA in
   * - VBR
     - five copies of the starve device over ten Mf replicas of their own
     - 10 nA in
   * - VRST
     - three stacked NMOS diodes (4 / 0.45 um)
     - 0.2 uA in

Every Mf replica carries 1 nA and every copy of the starve device 2 nA, the
current of the starve device in the pixel, so the replicas run at the
current density of the pixel devices. VFB and VBR follow the baseline
through the replicas, so the feedback time constant and the release current
track process and temperature. VBN, VBP, VBPU and VCAS carry a 10 um by
10 um cap_cmim for decoupling. VFB and VBR have none, because the column
line (0.3 pF to 0.5 pF) holds them and a MIM would slow their start-up.

The ports are listed below. Each line leaves the top edge of the cell on
Metal4 at the x of the column line plan (analog layout conventions,
Section 4), so that the pixels above take it without a jog.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 40

   * - Port
     - Layer
     - x (um)
     - Meaning
   * - VBP
     - Metal4, top
     - 0.5
     - CSA load bias, reference 1.27 uA out
   * - VCAS
     - Metal4, top
     - 1.5
     - cascode bias, reference 1.27 uA in
   * - VFB
     - Metal4, top
     - 2.5
     - Mf gate between hits, reference 5 nA in
   * - VBR
     - Metal4, top
     - 3.5
     - starve device gate, reference 10 nA in
   * - VRST
     - Metal4, top
     - 4.5
     - Mf gate in reset, reference 0.2 uA in
   * - VBN
     - Metal4, top
     - 5.5
     - comparator bias, reference 2.0 uA out
   * - VBPU
     - Metal4, top
     - 6.5
     - bus pull-up bias, reference 20 uA out
   * - VREP
     - Metal3
     -
     - baseline replica, reference 1.27 uA in
   * - AVDD
     - Metal1
     -
     - 3.3 V analog supply, upper rail
   * - VSS
     - Metal1
     -
     - analog ground, lower rail


2 Start-up
==========

The references ramp up with the supplies. A line fed from a nanoampere
reference would charge its capacitance from below, which took 0.6 ms to
0.7 ms for VFB and VBR with 0.5 pF of column line, and the CSA has no
feedback until VFB and VBR have arrived. The bias cell therefore holds VFB
and VBR at AVDD through two PMOS switches until a power-on timer ends. The
lines then fall from above, where the current of their diode-connected
replicas grows exponentially with the excess voltage.

The start-up path is listed below. Every device is a 3.3 V device of the
kit, and the sizes are those of the sizes file.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 40

   * - Device
     - Kind
     - W / L (um)
     - Role
   * - MTIMER
     - sg13_hv_pmos
     - 0.3 / 24
     - gate on VBPU, charges the timer MIM with about 60 nA
   * - CTIMER
     - cap_cmim
     - 10 / 10
     - timer capacitor, node timer to VSS
   * - MSTARTN, MSTARTP
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.3 / 2
     - first inverter, long against the slow timer edge
   * - MRUNN, MRUNP
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.3 / 0.45
     - second inverter, output running, low during start-up
   * - MPREVFB, MPREVBR
     - sg13_hv_pmos
     - 0.3 / 0.45
     - switches from AVDD to VFB and VBR, gates on running

The timer takes its current from VBPU, because VBPU carries no column load
and follows its reference at once, while VBN carries the comparators of 64
rows and arrives up to 2.7 us after the ramp. With the reference ramping
linearly over the ramp time t_ramp, the timer ends at about

   t_release = t_ramp / 2 + C_timer V_trip / I_timer,

where I_timer = I_VBPU (W/L)_timer / (W/L)_master = 20 uA x 0.0125 / 4 =
62.5 nA, C_timer is 154 fF with the inverter gates, and V_trip is the
threshold of the first inverter (1.21 V to 1.39 V). This gives 4.2 us at tt
for t_ramp = 2 us, and the benches give 3.71 us (ff_cold), 4.06 us (tt) and
4.26 us (ss_hot). The timer ends after the references are final as long as
they ramp in less than 2 C_timer V_trip / I_timer, 5.4 us at ff_cold. A bias
DAC that comes up more slowly needs a longer timer.
Once the timer has ended, its node sits at AVDD, the inverters and switches
are static, and the start-up path draws only leakage.

A line of capacitance C above its final value by dV discharges through its
diode-connected replica as C d(dV)/dt = -I (exp(dV / V_s) - 1), where I is
the reference current and V_s = I / g sets the small-signal conductance g
of the replica. From far above, the line comes within dV of its final value
at a time after the end of the ramp of

   t = t_release - t_ramp + tau ln(1 / (1 - exp(-dV / V_s))),   tau = C V_s / I.

For VFB, V_s is the inverse of gm/ID of an Mf replica (33.5 mV at tt,
40.2 mV at ss_hot and 26.2 mV at ff_cold in the device tables), and C is
the 0.5 pF of line plus 0.16 pF of replica gates. For VBR, the starve device
and its own replica are in series, so V_s = V_starve + n V_replica, where
V_starve is the inverse of gm/ID of the starve device (32.6 mV at tt) and
n (about 1.4) takes its body effect. This is about 80 mV at tt, so VBR
settles later than VFB although its current is twice as large. Without the
precharge, the reference would first have to charge the line by its whole
value, C V / I or 0.13 ms for VFB at 5 nA. Time and width trade one for the other,
because tau falls with the current and the replicas grow with it by 30 um
per nA. The factor of five over the old references gives 450 um of
replica in all.

The hand equation is set against the biaslines bench in the table below,
with dV = 10 mV. The timer ends were taken from copies of the bench with
a measure on the node running, run by hand with ngspice on the netlists of
commit 33bae56. The bench figures are from ``signoff run signoff/column.toml
--only spec -j 3`` on the schematic at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 14 10 10 10

   * - Line, corner
     - V_s (mV)
     - tau (us)
     - t_release after the ramp (us)
     - Hand (us)
     - Bench (us)
     - Error
   * - VFB, tt
     - 33.5
     - 4.4
     - 2.06
     - 8.05
     - 8.06
     - 0 %
   * - VFB, ss_hot
     - 40.2
     - 5.3
     - 2.26
     - 10.29
     - 10.29
     - 0 %
   * - VFB, ff_cold
     - 26.2
     - 3.5
     - 1.71
     - 5.68
     - 5.70
     - 0 %
   * - VBR, tt
     - 79.5
     - 4.1
     - 2.06
     - 10.72
     - 10.29
     - +4 %
   * - VBR, ss_hot
     - 95.2
     - 4.9
     - 2.26
     - 13.45
     - 13.02
     - +3 %
   * - VBR, ff_cold
     - 62.4
     - 3.2
     - 1.71
     - 7.79
     - 7.37
     - +6 %

VBPU and VCAS follow their references during the ramp. VBN and VBP carry the
gate loads of 64 rows, VREP is disturbed by the precharge current, and VRST
charges its 0.5 pF from its 0.2 uA reference. Section 4 gives the settled
value and settling time of every line.

VFB keeps its old values within 0.6 mV, the shift of VREP under the larger
replica currents. VBR is 10 mV lower than in the old cell, whose single
60 um release replica sat 9 mV above VFB. The starve device of the pixel
now passes the 2 nA of its copies in the bias cell, about a quarter less
than before, and the release is slower by as much.

The old cell, with 1 nA and 2 nA and MIMs on VFB and VBR, settled within
10 mV after 683 us to 729 us (VFB) and 588 us to 650 us (VBR) in copies of
the biaslines bench run to 800 us on the netlists of commit b1e64c9. The
references of VFB and VBR now take 15 nA instead of 3 nA, so the bias
cell's supply current at full supply rose from 24.513 uA to 24.525 uA with
every reference counted, with the comparator tail reference then at 0.5 uA
(26.025 uA at commit 60fe13d, with 2.0 uA). What it draws beyond its references is 0.2 pA to
1.8 pA at the three corners and 49 pA at the ff_hot_low crossing
(excess_na), all leakage.


3 Bias-line testbench
=====================

The biaslines bench holds the bias cell alone, with the supplies and every
reference ramped from zero over 2 us, and runs 60 us. It loads each line as
a column would. VBN carries 2.6 pF
of comparator gates (tail, second-stage source and hysteresis device of 64
rows), VBP 3.4 pF of CSA loads and VBPU 0.1 pF of pull-ups, all to AVDD.
VBN, VBP, VCAS and VRST carry 0.5 pF of wiring to VSS, and VFB and VBR the
0.5 pF of the column line. The final value of a line is its value in a
separate operating point at full supply, in which the timer node settles
at AVDD and the start-up path is off. The post script ``biaslines.py``
gives the time from the end of the supply ramp to the last time the line
is more than 10 mV from that value, interpolated between samples, and fails
when a line is still outside at the end of the 60 us run. settle_us is the
worst line. The deck prints each line as the quantity that its row bounds:
AVDD - V for the PMOS lines, the drain X of the input device for VCAS (the
cas node of the bias cell), and VFB - VREP, VBR - VFB and VRST - VREP.

4 Figures
=========

The rows of the bias cell are rows of the project, and the reason for each
range stands beside it in ``signoff/column.toml``. The table below gives each
row on the schematic, from ``signoff sim signoff/column.toml biaslines
--schematic -j 3``, and on the extracted bias cell, from ``signoff run
signoff/column.toml -v``, both at commit 60fe13d on 2026-12-20. Every row is
met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 8 8 8 8 6

   * - Row (figure)
     - Range
     - Schematic tt
     - ss_hot
     - ff_cold
     - Extracted tt
     - ss_hot
     - ff_cold
     - Unit
   * - bias_startup (biaslines.settle_us)
     - at most 20
     - 10.29
     - 13.02
     - 7.37
     - 10.55
     - 13.26
     - 7.68
     - us
   * - vbn_range (biaslines.vbn_sg_v)
     - 0.5 to 1.55
     - 0.983
     - 1.009
     - 0.953
     - 0.983
     - 1.009
     - 0.953
     - V
   * - vbp_range (biaslines.vbp_sg_v)
     - 1.0 to 1.6
     - 1.426
     - 1.515
     - 1.330
     - 1.426
     - 1.515
     - 1.330
     - V
   * - vbpu_range (biaslines.vbpu_sg_v)
     - 0.5 to 1.7
     - 1.215
     - 1.277
     - 1.149
     - 1.215
     - 1.277
     - 1.149
     - V
   * - vcas_range (biaslines.x_v)
     - 0.12 to 0.25
     - 0.186
     - 0.195
     - 0.174
     - 0.186
     - 0.195
     - 0.174
     - V
   * - vrep_range (biaslines.vrep_v)
     - 0.45 to 0.75
     - 0.575
     - 0.592
     - 0.556
     - 0.575
     - 0.592
     - 0.556
     - V
   * - vfb_range (biaslines.vfb_gate_v)
     - 0.1 to 0.8
     - 0.435
     - 0.414
     - 0.460
     - 0.430
     - 0.409
     - 0.455
     - V
   * - vbr_range (biaslines.vbr_gate_v)
     - 0.3 to 1.0
     - 0.676
     - 0.690
     - 0.665
     - 0.675
     - 0.689
     - 0.664
     - V
   * - vrst_range (biaslines.vrst_gate_v)
     - 0.9 to 2.2
     - 1.371
     - 1.430
     - 1.312
     - 1.371
     - 1.430
     - 1.312
     - V

The extracted cell draws each 30 um Mf replica of the netlist as two fingers
of 15 um, which sets VFB and VBR about 5 mV lower than the schematic does, and
VBR settles 0.2 us to 0.3 us later. The PMOS masters, VCAS, VREP and VRST
agree to better than 1 mV. The settling time of each line on the extracted
cell is given below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12

   * - Line
     - tt (us)
     - ss_hot (us)
     - ff_cold (us)
   * - VBN
     - 0.10
     - 0.60
     - 0.13
   * - VBP
     - 6.13
     - 7.34
     - 4.91
   * - VBPU
     - 0.00
     - 0.00
     - 0.00
   * - VCAS
     - 0.00
     - 0.07
     - 0.00
   * - VREP
     - 2.37
     - 2.67
     - 1.92
   * - VFB
     - 8.18
     - 10.29
     - 5.85
   * - VBR
     - 10.55
     - 13.26
     - 7.68
   * - VRST
     - 4.72
     - 5.16
     - 4.28


5 Layout
========

The bias cell is drawn by the analog row generator from its netlist
(analog layout conventions). The NMOS band holds the replicas, each bank of
equal devices as one strip whose fingers share their diffusion: the fifteen
Mf replicas of VFB and VBR as 30 fingers of 15 um, and the five copies of the
starve device as five fingers of 0.3 um, the width of the pixel device. The
PMOS band holds the masters, the timer device and the start-up switches. The
five MIMs (four decoupling MIMs and the timer MIM) sit over the row in two
columns to the right of the line exits. The figures below come from
``signoff run signoff/column.toml -v`` at commit 60fe13d.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Figure
     - Value
   * - Width (bias.width_um), row bias_width at most 50 um
     - 49.29 um
   * - Height (bias.height_um)
     - 36.90 um
   * - Area (bias.area_um2)
     - 1818.6 um2
   * - Wiring capacitance (bias.wiring_fF)
     - 184.0 fF
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 41 devices and 10 ports match
   * - PEX
     - parasitics "c", 0 resistors

The width leaves 0.71 um to the 50 um of the row bias_width. The NMOS band is
the longer of the two, so a wider replica bank would need a second row.

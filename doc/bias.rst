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
VRST a stack of diodes. A start-up path holds VFB and VBR above their values
from power-up until the supply can carry VBR and a timer has run, so that
the lines settle from above within microseconds and the pixels of the column
are ready when the lines are.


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
     - four PMOS diodes, each equal to the CSA load
     - 5.08 uA out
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
     - ten Mf replicas above VREP, each of 50 times the width of Mf
     - 5 nA in
   * - VBR
     - five copies of the starve device over twenty Mf replicas of their own
     - 10 nA in
   * - VRST
     - three stacked NMOS diodes (4 / 0.45 um)
     - 0.2 uA in

Every Mf replica is 15 um wide and carries 0.5 nA, and every copy of the
starve device carries 2 nA, the current of the starve device in the pixel, so
the replicas run at the current density of the pixel devices. Each replica is
one finger of the layout, so the schematic and the extracted cell hold the
same devices. VFB and VBR follow the baseline through the replicas, so the
feedback time constant and the release current track process and
temperature. VBN, VBP, VBPU and VCAS carry a 10 um by 10 um cap_cmim for
decoupling. VFB and VBR have none, because the column line (0.3 pF to
0.5 pF) holds them and a MIM would slow their start-up.

The VBP master holds four copies of the CSA load at four times the load
current, each as narrow as the load (1.56 / 10 um), and sets the same VBP as a
single copy at 1.27 uA. One wide device of 6.24 um would read 14 mV to 18 mV
higher than the load in the kit's models, and the 64 loads would then carry
about 4 % more current. The four copies settle the line under its 3.4 pF of
load gates within about a microsecond of the supply ramp (Section 2).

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
     - CSA load bias, reference 5.08 uA out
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
and VBR near AVDD through two PMOS switches until a power-on timer ends. The
lines then fall from above, where the current of their diode-connected
replicas grows exponentially with the excess voltage.

While VFB is held high, the Mf gate of every pixel is high and its CSA
follows any change of its load current. Once the Mf gate has come down, Mf
carries only picoamperes, and a change of the load current ends up as
charge on IN. 1 % of load current moves IN by n U_T x 0.01, about 0.34 mV,
which OUT shows about 18 times larger (Cdet / Cf), as 6 mV. With the load at
a gm/ID of 2.2 /V to 3.0 /V, VBP must therefore stand within about 4 mV of
its value when the timer ends.

The start-up path is listed below. Every device is a 3.3 V device of the
kit, and the sizes are those of the sizes file.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 40

   * - Device
     - Kind
     - W / L (um)
     - Role
   * - MWATCH1, MWATCH2
     - sg13_hv_nmos
     - 15 / 0.45
     - copies of the release replicas, gate on their node rel, pull node
       low down once the precharged VBR stands high enough above its value
   * - MHOLD
     - sg13_hv_pmos
     - 0.3 / 8
     - VBPU copy, holds node low at AVDD against the watch (about 200 nA)
   * - MTIMER
     - sg13_hv_pmos
     - 0.3 / 12
     - VBPU copy, charges the timer MIMs with about 130 nA
   * - MGATE
     - sg13_hv_pmos
     - 0.3 / 0.45
     - switch from MTIMER to the node timer, gate on low
   * - CTIMER1, CTIMER2
     - cap_cmim
     - 10 / 10
     - timer capacitor, node timer to VSS
   * - MSTARTN, MSTARTP
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.3 / 2
     - first inverter, long against the slow timer edge
   * - MLATCH
     - sg13_hv_pmos
     - 0.3 / 0.45
     - pulls the timer to AVDD once the first inverter has switched
   * - MRUNN, MRUNP
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.3 / 0.45
     - second inverter, output running, low during start-up
   * - MPREVFB, MPREVBR
     - sg13_hv_pmos
     - 0.3 / 0.45
     - switches from AVDD to VFB and VBR, gates on running

At power-up every node starts at VSS. The timer node is low, so starting
follows AVDD, running stays low and the switches hold VFB and VBR near AVDD.
The watch keeps the timer from charging as long as AVDD is too low for VBR
to settle from above. Two copies of the twenty release replicas share the
gate and source of the replicas, so they carry a tenth of the current that
the precharged VBR drives into its replica stack. That current grows
exponentially as AVDD, and with it VBR, rises above the value of VBR, and
the watch pulls node low down against MHOLD when

   V_watch - V_BR = V_s,BR ln((I_hold / I_BR) (N_release / N_watch)),

with N_release / N_watch = 10 and I_hold / I_BR about 20 (202 nA, 192 nA and
219 nA against 10 nA at tt, ss_hot and ff_cold, in operating points of the
copy alone), where V_s,BR is the slope of the VBR stack (79.5 mV at tt,
95.2 mV at ss_hot and 62.4 mV at ff_cold, below). Both currents are copies of
references, so the ratio holds while the references ramp. The equation
gives 0.42 V (tt), 0.50 V (ss_hot) and 0.34 V (ff_cold) above the value of
VBR. Copies of the bench on a 1 ms ramp give 0.55 V, 0.64 V and 0.45 V,
because at about 2 uA the starve copies of the stack leave weak inversion
and their slope grows. The level follows the replicas, so the watch lets go
at a higher supply where VBR is higher, as listed below for every corner and
crossing. AVDD stands 20 mV to 30 mV above VBR at that point, the drop of the
precharge switch.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - Corner
     - VBR (V)
     - AVDD when the timer starts (V)
     - VBR then, above its value (V)
     - Supply, margin (V)
   * - tt
     - 1.681
     - 2.247
     - 0.545
     - 3.3, 1.05
   * - ss_hot
     - 1.690
     - 2.358
     - 0.637
     - 3.0, 0.64
   * - ff_cold
     - 1.676
     - 2.142
     - 0.451
     - 3.6, 1.46
   * - ss_cold
     - 2.179
     - 2.695
     - 0.490
     - 3.0, 0.31
   * - ff_hot_low
     - 1.171
     - 1.777
     - 0.583
     - 3.0, 1.22
   * - ss_bcs
     - 1.934
     - 2.519
     - 0.559
     - 3.3, 0.78
   * - ff_wcs
     - 1.425
     - 1.969
     - 0.525
     - 3.3, 1.33
   * - sf
     - 1.807
     - 2.390
     - 0.564
     - 3.3, 0.91
   * - fs
     - 1.553
     - 2.105
     - 0.526
     - 3.3, 1.20

The figures were taken, with a 1 ms ramp, from copies of the biaslines bench
that also wrote the nodes timer, running and low, run by hand with ngspice on
the extracted bias cell of commit fa5ea4d. The timer is taken to start when
its node passes 0.3 V. The narrowest margin is 0.31 V at ss_cold, where VBR is
highest and the supply lowest. A supply that stopped below the level of the
watch would hold VFB and VBR high for good.

Once the watch lets go, MGATE passes the current of MTIMER to the timer,
which ends after

   t_timer = C_timer V_trip / I_timer,

where I_timer is the current of the VBPU copy, 20 uA x 0.025 / 4 = 125 nA by
its W/L and 134 nA (tt), 127 nA (ss_hot) and 144 nA (ff_cold) in operating
points of the copy alone. C_timer is two 10 um MIMs of 151.6 fF at typical
capacitors and the gates of the first inverter, 307 fF at tt, 337 fF at
ss_hot (wcs) and 277 fF at ff_cold (bcs), and V_trip is the threshold of the
first inverter (1.30 V, 1.21 V and 1.38 V). This gives 2.99 us, 3.20 us and
2.66 us. On a 2 us ramp the watch lets go about when the ramp ends, and in
the same copies of the bench the timer node passes 0.3 V 1.99 us, 2.29 us and
1.77 us after the ramp starts. From there the equation gives 2.30 us, 2.41 us
and 2.08 us to the end of the timer, against 2.37 us, 2.47 us and 2.03 us in
the bench (-3 %, -2 %, +2 %), so the timer ends 2.36 us, 2.76 us and 1.80 us
after the ramp. When the first inverter switches, MLATCH pulls the timer to
AVDD. Node low rises again once VBR has come down, which turns MGATE off, and
the latch keeps the timer from floating.
After the start-up the inverters and switches are static. The watch then
carries 3.2 nA to 9.7 nA from AVDD into VREP, more than a tenth of the
release current because its drain sits at AVDD, and this moves VREP by about
0.2 mV.

On a slow ramp the watch lets go at the levels above and the timer ends a
few microseconds later, long before the ramp ends. VFB and VBR then fall to
their values at the references of that moment and follow the references
from there. A ramp between 30 us and 70 us was the worst case of the cell
of commit 653a7ad, whose timer started with the references and ended while
AVDD was still under VBR.

The VBP master needs a time C_VBP V_SG / (k I_load) to slew its line from
AVDD to its value, where C_VBP is 4.10 pF with one copy and 4.26 pF with four
(3.4 pF of load gates, 0.5 pF of wiring, the MIM and 53 fF of gate per
copy), V_SG is 1.33 V to 1.52 V and k is the number of copies. The line then settles with the time constant
C_VBP / (k gm), where gm is 3.25 uS per copy at tt (2.84 uS at ss_hot and
3.83 uS at ff_cold, from operating points of the schematic). The figures are
given below, with the settling time of VBP after a 2 us ramp in the
biaslines bench on the extracted cells of commit 653a7ad (one copy) and
commit fa5ea4d (four copies).

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14

   * - VBP master
     - tt
     - ss_hot
     - ff_cold
   * - One copy, slew time (us)
     - 4.60
     - 4.89
     - 4.29
   * - One copy, time constant (us)
     - 1.26
     - 1.44
     - 1.07
   * - One copy, settling after the ramp, bench (us)
     - 6.13
     - 7.34
     - 4.91
   * - Four copies, slew time (us)
     - 1.20
     - 1.27
     - 1.12
   * - Four copies, time constant (us)
     - 0.33
     - 0.38
     - 0.28
   * - Four copies, settling after the ramp, bench (us)
     - 0.80
     - 1.13
     - 0.43

With one copy the slew outlasted the 2 us ramp by 3.6 us and the line came
down as the timer ended, so every pixel saw its load current rise after its
Mf gate had come down. With four copies the slew fits inside the ramp, and
the line stands within 10 mV about 2.5 time constants after it.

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
value, C V / I or 0.13 ms for VFB at 5 nA. Time and width trade one for the
other, because tau falls with the current and the replicas grow with it by
30 um per nA.

The hand equation is set against the biaslines bench in the table below,
with dV = 10 mV and the timer ends of the copies of the bench above. The
bench figures are from ``signoff sim signoff/column.toml biaslines --corner
tt,ss_hot,ff_cold -j 3`` on the extracted cell at commit fa5ea4d.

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
     - 2.36
     - 8.32
     - 8.35
     - 0 %
   * - VFB, ss_hot
     - 40.2
     - 5.3
     - 2.76
     - 10.78
     - 10.68
     - +1 %
   * - VFB, ff_cold
     - 26.2
     - 3.5
     - 1.80
     - 5.82
     - 5.87
     - -1 %
   * - VBR, tt
     - 79.5
     - 4.1
     - 2.36
     - 11.11
     - 10.97
     - +1 %
   * - VBR, ss_hot
     - 95.2
     - 4.9
     - 2.76
     - 14.06
     - 13.93
     - +1 %
   * - VBR, ff_cold
     - 62.4
     - 3.2
     - 1.80
     - 7.91
     - 7.82
     - +1 %

VBPU and VCAS follow their references during the ramp, and VBN and VBP
arrive within 1.2 us of it. VREP is disturbed by the precharge current, and
VRST charges its 0.5 pF from its 0.2 uA reference. Section 4 gives the
settled value and settling time of every line. The bias cell draws
29.84 uA at full supply, 3.81 uA more than with one VBP copy, with every
reference counted.


3 Bias-line testbench
=====================

The biaslines bench holds the bias cell alone, with the supplies and every
reference ramped from zero over tramp (2 us unless a row sets it), and runs
until 58 us after the ramp, in steps of at most a 3000th of the run. It loads
each line as a column would (``column_lines.inc``). VBN carries 2.6 pF of
comparator gates (tail, second-stage source and hysteresis device of 64
rows), VBP 3.4 pF of CSA loads and VBPU 0.1 pF of pull-ups, all to AVDD.
VBN, VBP, VCAS and VRST carry 0.5 pF of wiring to VSS, and VFB and VBR the
0.5 pF of the column line.

Each reference is an ideal source that fades out as its line comes within
about 0.1 V of the rail that feeds it (1 - exp(-V / 50 mV) of its value), as
the output of a mirror in a bias DAC does (``bias_ramped.inc``). With the
plain current sinks of commit 653a7ad, VBPU went 0.4 V below VSS during a
2 us ramp, which ran the timer too early.

The final value of a line is its value in a separate operating point at full
supply, in which the timer node settles at AVDD and the start-up path is off.
The post script ``biaslines.py`` gives the time from the end of the supply
ramp to the last time the line is more than 10 mV from that value,
interpolated between samples, and fails when a line is still outside at the
end of the run. settle_us is the worst line. The deck prints each line as the
quantity that its row bounds: AVDD - V for the PMOS lines, the drain X of the
input device for VCAS (the cas node of the bias cell), and VFB - VREP, VBR -
VFB and VRST - VREP. The row bias_startup holds settle_us at ramps of 2 us,
20 us, 50 us, 100 us and 1 ms.


4 Figures
=========

The rows of the bias cell are rows of the project, and the reason for each
range stands beside it in ``signoff/column.toml``. The table below gives each
row on the schematic, from ``signoff sim signoff/column.toml biaslines
--schematic --corner tt,ss_hot,ff_cold -j 3``, and on the extracted bias
cell, from ``signoff run signoff/column.toml -v -j 3``, both at commit
fa5ea4d and with a 2 us ramp. Every row is met at every corner.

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
     - 10.80
     - 13.74
     - 7.73
     - 10.97
     - 13.93
     - 7.82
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
     - 0.576
     - 0.593
     - 0.557
     - 0.576
     - 0.593
     - 0.557
     - V
   * - vfb_range (biaslines.vfb_gate_v)
     - 0.1 to 0.8
     - 0.430
     - 0.409
     - 0.455
     - 0.430
     - 0.409
     - 0.455
     - V
   * - vbr_range (biaslines.vbr_gate_v)
     - 0.3 to 1.0
     - 0.675
     - 0.689
     - 0.664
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

Schematic and extracted cell agree within 0.1 mV on every line, VFB and VBR
included (VFB - VREP 0.42964 V on both at tt). The cell of commit 653a7ad,
whose 30 um replicas were drawn as two fingers of 15 um, set VFB 5.2 mV lower
in the extracted cell than in its schematic. VBR settles 0.1 us to 0.2 us
later in the extracted cell, whose wiring adds 217 fF. The settling time of each line
on the extracted cell is given below, from the same run.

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
     - 0.80
     - 1.13
     - 0.43
   * - VBPU
     - 0.00
     - 0.00
     - 0.00
   * - VCAS
     - 0.01
     - 0.08
     - 0.00
   * - VREP
     - 2.68
     - 3.18
     - 1.98
   * - VFB
     - 8.35
     - 10.68
     - 5.87
   * - VBR
     - 10.97
     - 13.93
     - 7.82
   * - VRST
     - 4.73
     - 5.16
     - 4.29

The worst settling time over supply ramps of 2 us to 1 ms is given below for
the cell of commit 653a7ad and for the present one, both extracted and both
in the bench of commit fa5ea4d, from ``signoff sim signoff/column.toml
biaslines --corner tt,ss_hot,ff_cold -j 3 --at tramp=2u,20u,50u,100u,1m``.
The older cell was built from its own commit with the benches and
configuration of commit fa5ea4d copied in.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12

   * - Ramp
     - 653a7ad tt (us)
     - ss_hot
     - ff_cold
     - fa5ea4d tt (us)
     - ss_hot
     - ff_cold
   * - 2 us
     - 10.61
     - 13.33
     - 7.72
     - 10.97
     - 13.93
     - 7.82
   * - 20 us
     - 3.97
     - 8.40
     - 2.07
     - 5.75
     - 10.51
     - 1.43
   * - 50 us
     - 20.50
     - 24.58
     - 17.74
     - 0
     - 3.95
     - 0
   * - 100 us
     - 8.39
     - 12.95
     - 5.01
     - 0
     - 0
     - 0
   * - 1 ms
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

In a sweep of 17 ramps from 2 us to 1 ms at the same commit, the present
cell settles slowest at 2 us, and its settling time falls with the ramp
time. The older cell missed the row between 30 us and 70 us. With the plain
current sinks of its own bench it settled 34.0 us (tt), 42.0 us (ss_hot)
and 30.3 us (ff_cold) after a 20 us ramp, and had not settled 58 us after a
100 us ramp (copies of the bench on its schematic, run by hand).

The pixel bench ramps over 2 us. On slower ramps the pixel is not ready
20 us after the ramp, although the lines are (hit bench, Section 3 of the
pixel front end datasheet). The references of the benches keep rising until
the ramp ends, long after the watch has let the timer go, and the Mf of
every pixel cannot follow the load current that rises with them. In copies
of the hit bench with MASK held low, run by hand on the extracted cell of
commit fa5ea4d, OUT stood 80.5 mV (tt), 12.3 mV (ss_hot) and 147 mV
(ff_cold) above its baseline 20 us after a 20 us ramp, 191 mV, 114 mV and
248 mV after a 100 us ramp, and 69 mV, 52 mV and 101 mV after a 1 ms ramp
(in steps of at most 200 ns for the last).
The cell of commit 653a7ad, in the same copies, gave 1.84 V, 2.02 V and
0.20 V after a 20 us ramp and 6 mV, 54 mV and 0.4 mV after a 100 us ramp,
where its VBR, still charging from below, kept the Mf gates high. A chip
that ramps its references this slowly must keep MASK low until the pixels
have settled, or give the bias cell a signal that its references are final,
which would be a new port.


5 Layout
========

The bias cell is drawn by the analog row generator from its netlist
(analog layout conventions). The NMOS band holds the replicas, each bank of
equal devices as one strip whose fingers share their diffusion: the thirty
Mf replicas of VFB and VBR as 30 fingers of 15 um, the two watch copies as
two more, and the five copies of the starve device as five fingers of 0.3 um,
the width of the pixel device. The PMOS band holds the masters, the start-up
devices and the switches. The four copies of the CSA load in the VBP master
are one gate of 10 um over four Activ islands of 1.56 um, stacked 0.3 um
apart, so that each keeps the width of the load. The six MIMs (four
decoupling MIMs and two timer MIMs) sit over the row in two columns to the
right of the line exits. The figures below come from ``signoff run
signoff/column.toml -v -j 3`` at commit fa5ea4d.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Figure
     - Value
   * - Width (bias.width_um), row bias_width at most 50 um
     - 49.19 um
   * - Height (bias.height_um)
     - 36.90 um
   * - Area (bias.area_um2)
     - 1814.9 um2
   * - Wiring capacitance (bias.wiring_fF)
     - 216.6 fF
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 65 devices and 10 ports match
   * - PEX
     - parasitics "c", 0 resistors

The width leaves 0.81 um to the 50 um of the row bias_width. The NMOS band
ends at 47.85 um and the PMOS band at 47.95 um, and the timer device was
halved in length (0.3 / 12 um, with a second timer MIM) to make room for the
watch and the latch. A further device of 0.45 um length in either band
would take 1.45 um and push the cell past 50 um.

.. ==========================================================================
   pixel.rst   pixel front end datasheet, schematic level
   ==========================================================================

=====================================
Pixel front end (CSA and comparator)
=====================================

The pixel senses the charge collected on its electrode with a
charge-sensitive amplifier (CSA) and compares the CSA output OUT with the
global threshold VTH. A hit raises COMP, which enters the priority cell. The
column readout unit reads the address of the row and answers with COL_RST,
which resets the CSA through the Mf gate selector. Every device is a 3.3 V
device of the kit. This datasheet covers the schematic. The pixel, the
comparator and the bias cell are not drawn yet, so every row of their benches
is still open on the pending list and is held to the schematic meanwhile.


1 Circuit
=========

The CSA is a cascoded NMOS common-source stage with a PMOS current-source
load. The feedback capacitor Cf (cap_cmim) and the reset device Mf
(sg13_hv_nmos at the kit minimum of W 0.3 um and L 0.45 um) connect IN and
OUT. Mf closes the DC loop, so the output baseline equals VGS of the input
device. A second cap_cmim from OUT to VSS sets the noise bandwidth, which the
slow comparator allows. The devices are listed below with the sizes of the
sizes file, which ``kospixelsizer size`` writes (Section 4).

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 12 30

   * - Device
     - Kind
     - W / L (um)
     - Bias
     - Role
   * - M1
     - sg13_hv_nmos
     - 12.1 / 0.45
     - 1.27 uA
     - input, gate IN
   * - M2
     - sg13_hv_nmos
     - 0.3 / 0.45
     - VCAS
     - cascode
   * - M3
     - sg13_hv_pmos
     - 1.56 / 10
     - VBP
     - load, mirrored 1:1 from the bias cell
   * - Cf
     - cap_cmim
     - 1.845 / 1.845
     -
     - feedback, 5.40 fF drawn
   * - CL
     - cap_cmim
     - 2.31 / 2.31
     -
     - output load, 8.37 fF drawn
   * - Mf
     - sg13_hv_nmos
     - 0.3 / 0.45
     - gate G
     - feedback and reset device

The Mf gate selector drives G from one of three sources. While CSA_RST is
high a transmission gate connects G to VRST (about 2 V), which discharges Cf
in a few nanoseconds. While HIT is high and CSA_RST is low an NMOS holds G at
VSS, so the charge stays on Cf until it is read. Otherwise G reaches VFB
through a switch and a starve device biased by VBR, which passes about 2 nA.
At the end of a reset G therefore falls from VRST to VFB over about a
microsecond, and the CSA loop removes the channel charge of Mf as it
arrives. The selector logic is static CMOS on DVDD.

The comparator has a PMOS input pair (INP = OUT, INN = VTH) on a PMOS tail
biased by VBN, an NMOS mirror load, an NMOS common-source second stage with a
PMOS current source on VBN, and an output inverter. A long PMOS on VBN gives
a hysteresis current of about 60 nA, which COMP steers into the first-stage
output while it is high and into VSS while it is low. This gives about 5 mV of
hysteresis. The tail takes 2.0 uA, and the second stage another 0.49 uA while
COMP is high. Section 5 gives the sizes of the comparator and the reasons for
them.

The bias cell sits at the bus end of the column and is fed by reference
currents on its ports, which the benches supply as ideal sources. Its lines
are listed below.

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


1.1 Start-up of the bias lines
------------------------------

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
commit 33bae56. The bench figures are those of Section 3.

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

The settled values and settling times of the lines in the biaslines bench
are listed below, from the run of Section 3. VBPU and VCAS follow their
references during the ramp. VBN and VBP carry the gate loads of 64 rows,
VREP is disturbed by the precharge current, and VRST charges its 0.5 pF
from its 0.2 uA reference.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 12 12

   * - Line
     - tt (V)
     - ss_hot (V)
     - ff_cold (V)
     - tt (us)
     - ss_hot (us)
     - ff_cold (us)
   * - VBN
     - 2.501
     - 2.205
     - 2.802
     - 2.05
     - 2.67
     - 1.39
   * - VBP
     - 1.874
     - 1.485
     - 2.270
     - 6.11
     - 7.31
     - 4.90
   * - VBPU
     - 2.085
     - 1.723
     - 2.451
     - 0
     - 0
     - 0
   * - VCAS
     - 0.986
     - 1.054
     - 0.909
     - 0.01
     - 0.08
     - 0
   * - VREP
     - 0.575
     - 0.592
     - 0.556
     - 2.29
     - 2.59
     - 1.86
   * - VFB
     - 1.010
     - 1.006
     - 1.017
     - 8.06
     - 10.29
     - 5.70
   * - VBR
     - 1.686
     - 1.696
     - 1.681
     - 10.29
     - 13.02
     - 7.37
   * - VRST
     - 1.947
     - 2.022
     - 1.868
     - 4.66
     - 5.08
     - 4.23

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
every reference counted. What it draws beyond its references is 0.2 pA to
1.8 pA at the three corners and 49 pA at the ff_hot_low crossing
(excess_na), all leakage.


2 Testbenches
=============

The benches are plain ngspice decks. Each pixel bench instantiates one pixel
of row 0 and the bias cell, with 100 fF of detector capacitance from IN to
the bench ground. The pixel has supply pins of its own, so its current
excludes the bias cell. Benches that start from an operating point take DC
references (``bias.inc``), and benches that start from power-up ramp the
references with the supplies (``bias_ramped.inc``). The benches are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Bench
     - Stimulus
     - Figures
   * - csa
     - 1 fC of electrons in 1 ns into IN with MASK low, a 100 mV step on
       GRING, and a noise analysis from 1 kHz to 1 GHz at OUT
     - gain_mv_fc, rise_ns, enc_e, baseline_mv, tauf_us, cinj_ff
   * - current
     - MASK raised after settling, VTH out of reach
     - pixel_ua
   * - comp
     - INP from VTH - 100 mV to VTH + 10 mV, DC sweeps up and down around
       VTH, and INP held at VTH + 100 mV
     - delay_ns, offset_mv, hysteresis_mv, supply_ua, supply_high_ua
   * - hit
     - supplies and references ramped in 2 us with MASK low, MASK raised at
       30 us, 1 fC at 32 us, a readout unit model answering
     - count, pedestal_fc, startup_us, gate_us
   * - biaslines
     - the bias cell alone with the line loads of a 64-row column, supplies
       and references ramped in 2 us, then an operating point at full supply
     - line values, settling time of each line, supply_ua, excess_na

The hit bench runs twice. The first run, with MASK held low, measures the
baseline and the response to 1 fC. The second sets VTH to the baseline plus
0.2 fC times that response and raises MASK. The readout unit model sees AB6
fall, asserts FREEZE at once, waits four cycles of 25 MHz (160 ns), and
drives COL_RST for its minimum width of 240 ns. FREEZE drops 40 ns after
COL_RST. The model is held in reset until 1 us after the supply ramp, as a
chip's unit is. The count is the number of COL_RST pulses, and the pedestal
is OUT 6 us after the charge minus the baseline, divided by the response.

The startup figure is the time from the end of the supply ramp to the last
time OUT is 10 mV or more off its baseline before MASK rises. While the bias
cell holds VFB high, Mf is on and keeps OUT at the baseline without any
gain, so the bench also gives gate_us, the same time for the Mf gate
against its value before MASK.

The biaslines bench loads each line as a column would. VBN carries 2.6 pF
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

The minimum COL_RST width must cover the reset and the comparator's fall at
the lowest threshold, or else CSA_RST ends while HIT is still high and the Mf
gate falls fast to VSS. In copies of the hit bench with two more measures, run
by hand with ngspice on the netlists of commit 2cb0103, HIT fell 43.5 ns (tt),
36.1 ns (ss_hot) and 43.0 ns (ff_cold) after COL_RST rose. With the earlier
comparator of commit a64c683 in the same copies it fell after 85.6 ns, 86.9 ns
and 78.2 ns. The width of 240 ns leaves room for a lower threshold, and the
readout unit of the next release must keep at least this width.


3 Figures on the schematic
==========================

The figures below were printed by ``signoff run signoff/column.toml --only
spec -j 3`` on the schematic netlists of commit 33bae56 on 2026-12-20. Rows
of the specification are binding unless marked stretch.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 8

   * - Row (figure)
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Unit
   * - charge_gain (csa.gain_mv_fc)
     - at least 100
     - 191.8
     - 175.2
     - 211.6
     - mV/fC
   * - csa_rise (csa.rise_ns)
     - at most 50
     - 32.1
     - 37.2
     - 26.7
     - ns
   * - enc (csa.enc_e)
     - at most 100
     - 68.5
     - 77.1
     - 58.6
     - e-
   * - enc_bare, stretch (csa.enc_e, cdet = 0)
     - at most 13
     - 38.2
     - 43.1
     - 32.6
     - e-
   * - feedback_tau, stretch (csa.tauf_us)
     - none
     - 188.4
     - 176.0
     - 225.4
     - us
   * - pixel_current (current.pixel_ua)
     - at most 5
     - 3.336
     - 3.329
     - 3.345
     - uA
   * - single_hit (hit.count)
     - exactly 1
     - 1
     - 1
     - 1
     -
   * - reset_pedestal (hit.pedestal_fc)
     - at most 0.1
     - 0.0089
     - 0.0095
     - 0.0076
     - fC
   * - startup, stretch (hit.startup_us)
     - none
     - 0
     - 0
     - 0
     - us
   * - pixel_gate_ready, stretch (hit.gate_us)
     - at most 20
     - 3.45
     - 4.14
     - 2.65
     - us
   * - comp_delay, stretch (comp.delay_ns)
     - at most 20
     - 13.8
     - 15.8
     - 10.8
     - ns
   * - comp_hysteresis, stretch (comp.hysteresis_mv)
     - none
     - 4.98
     - 5.34
     - 4.72
     - mV
   * - comp_current, stretch (comp.supply_ua)
     - at most 1.2
     - 2.064
     - 2.057
     - 2.072
     - uA
   * - comp_current_high, stretch (comp.supply_high_ua)
     - at most 2.7
     - 2.550
     - 2.520
     - 2.595
     - uA

The rows of the bias lines, from the same run, are given below. They are
rows of the project, printed as stretch rows until the bias cell is drawn,
and their reasons stand beside them in ``signoff/column.toml``.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 8

   * - Row (figure)
     - Range
     - tt
     - ss_hot
     - ff_cold
     - Unit
   * - bias_startup (biaslines.settle_us)
     - at most 20
     - 10.29
     - 13.02
     - 7.37
     - us
   * - vbn_range (biaslines.vbn_sg_v)
     - 0.5 to 2.1
     - 0.799
     - 0.795
     - 0.798
     - V
   * - vbp_range (biaslines.vbp_sg_v)
     - 1.0 to 1.6
     - 1.426
     - 1.515
     - 1.330
     - V
   * - vbpu_range (biaslines.vbpu_sg_v)
     - 0.5 to 1.7
     - 1.215
     - 1.277
     - 1.149
     - V
   * - vcas_range (biaslines.x_v)
     - 0.12 to 0.25
     - 0.186
     - 0.195
     - 0.174
     - V
   * - vrep_range (biaslines.vrep_v)
     - 0.45 to 0.75
     - 0.575
     - 0.592
     - 0.556
     - V
   * - vfb_range (biaslines.vfb_gate_v)
     - 0.1 to 0.8
     - 0.435
     - 0.414
     - 0.460
     - V
   * - vbr_range (biaslines.vbr_gate_v)
     - 0.3 to 1.0
     - 0.676
     - 0.690
     - 0.665
     - V
   * - vrst_range (biaslines.vrst_gate_v)
     - 0.9 to 2.2
     - 1.371
     - 1.430
     - 1.312
     - V

Under mismatch at tt, charge_gain_mc ranged from 190.9 to 193.1 mV/fC over
10 samples and pixel_current_mc from 1.741 uA to 1.809 uA over 10 samples.
The spread of the baseline (baseline_sigma) was 3.13 mV and that of the
comparator offset (comp_offset_sigma) 3.54 mV, each over 20 samples. These
differ from the run at commit be6b6d3 (2.98 mV and 4.40 mV), because the
bias cell now holds more devices and each sample draws its mismatch in
netlist order.

The injection capacitance reads about -0.001 fF on the schematic, because
the coupling between the ring and the electrode exists only in the layout.
The pixel current is taken with COMP low, when the comparator's second stage
is off. The comparator meets its delay row at every corner and misses
comp_current, because its tail alone takes 2.0 uA (Section 5). The sign-off
run loads COMP with the extracted priority cell, the only drawn cell, and its
comparator delay at ff_cold differs from the 11.4 ns of the schematic runs in
Section 5 by about 0.6 ns. The startup figure is 0 us at every corner, because the precharged
VFB holds Mf on and OUT at its baseline from the end of the supply ramp.
The Mf gate reaches its value 2.65 us to 4.14 us after the ramp (gate_us).
The bias cell in the pixel benches drives no column line, so its lines
settle sooner there than in the biaslines bench. The feedback time constant
lies above the 5 us to 50 us of the plan at a current density of 1 nA per
30 um of Mf replica. It falls in proportion to the VFB reference, which a
chip sets with its bias DAC.


4 Sizing
========

``kospixelsizer size`` minimises the pixel current with SciPy's SLSQP from four
fixed starting points. Every binding row of the CSA, current and pedestal is
a constraint at its worst corner with the 15 % margin of
``designs/targets.toml``, and a design ceiling of 190 mV/fC on the gain keeps a
doubled Cf below the charge_gain limit. The figures come from the hand
equations and the device tables. Mf is fixed at the kit minimum. The sizes of
the priority cell, the selector, the comparator and the bias cell are copied
from the targets file.

The predictions are set against the schematic benches at tt by
``kospixelsizer compare --schematic`` in the predictions datasheet, and every
one lies within its factor of 1.5. The largest gaps are the gain (predicted
12 % low) and the pixel current, which the model takes with the comparator's
second stage on (1.0 uA) while the bench sees it off (0.5 uA). That datasheet
was made before the comparator of Section 5. The targets still give the
earlier comparator to the optimiser (comparator_ua = 1.0 uA and
comparator_in_ff = 6.4 fF), so the predicted pixel current of 2.27 uA now lies
1.47 times below the 3.34 uA of the current bench, just inside the factor of
1.5.

An earlier sizing loaded OUT in the model with the PSP drain-bulk
transcapacitance of the load, which is no load while the bulk is held still.
Its rise prediction was 1.73 times the simulated one. With a capacitor of
10 fF added on OUT in a copy of the csa bench, the rise time grew by 17.7 ns
at tt, which gave the real load on OUT and showed the error. The tables now
hold the drain node load (cdd), and the optimiser uses it.


5 Comparator delay
==================

The stretch row comp_delay asks for at most 20 ns from a step of INP from
VTH - 100 mV to VTH + 10 mV until COMP crosses half the supply. The comparator
of commit a64c683, with a 0.5 uA tail, took 46 ns to 66 ns. One attempt was
made to meet the row while the whole pixel, with COMP high, stays at or under
4 uA. Beside the 1.27 uA of the CSA this leaves about 2.7 uA for the
comparator, which the stretch row comp_current_high holds. The attempt met the
row at every corner and was kept (commit 2cb0103).

5.1 Sizes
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

5.2 Hand equation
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

5.3 Figures
-----------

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
low the current bench gives 3.33 uA to 3.35 uA (Section 3). Every binding row
of the csa, current and hit benches still holds on the schematic.

The bench steps its transient by at most 1 ns, which places the faster edge
to about 0.6 ns only. The comparator is not drawn yet, so every figure here
holds for the schematic only, and its layout must keep the wiring at a2
short.

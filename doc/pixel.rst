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
PMOS current source on VBN, and two inverters. While COMP is high a current
of about 12 nA from a long PMOS on VBN is switched into the first-stage
output, which gives 3 mV to 4 mV of hysteresis. Its tail takes 0.5 uA, and the
second stage another 0.5 uA while COMP is high.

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
     - 0.5 uA out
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
     - Mf replica of 100 times its width above VREP
     - 1 nA in
   * - VBR
     - starve device over its own Mf replica of 200 times the width
     - 2 nA in
   * - VRST
     - three stacked NMOS diodes (4 / 0.45 um)
     - 0.2 uA in

Every line carries a 10 um by 10 um cap_cmim for decoupling. VFB and VBR
follow the baseline through the replicas, so the feedback time constant and
the release current track process and temperature.


2 Testbenches
=============

The benches are plain ngspice decks. Each instantiates one pixel of row 0
and the bias cell, with 100 fF of detector capacitance from IN to the bench
ground. The pixel has supply pins of its own, so its current excludes the
bias cell. The benches are listed below.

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
     - supplies ramped in 2 us with MASK low, MASK raised at 30 us, 1 fC at
       32 us, a readout unit model answering
     - count, pedestal_fc, startup_us

The hit bench runs twice. The first run, with MASK held low, measures the
baseline and the response to 1 fC. The second sets VTH to the baseline plus
0.2 fC times that response and raises MASK. The readout unit model sees AB6
fall, asserts FREEZE at once, waits four cycles of 25 MHz (160 ns), and
drives COL_RST for its minimum width of 240 ns. FREEZE drops 40 ns after
COL_RST. The model is held in reset until 1 us after the supply ramp, as a
chip's unit is. The count is the number of COL_RST pulses, and the pedestal
is OUT 6 us after the charge minus the baseline, divided by the response.

The minimum COL_RST width must cover the reset and the comparator's fall at
the lowest threshold, or else CSA_RST ends while HIT is still high and the Mf
gate falls fast to VSS. In copies of the hit bench with two more measures, run
by hand with ngspice on the netlists of commit be6b6d3, HIT fell 86 ns (tt)
and 93 ns (ss_hot) after COL_RST rose. The width of 240 ns leaves room for a
lower threshold, and the readout unit of the next release must keep at least
this width.


3 Figures on the schematic
==========================

The figures below were printed by ``signoff run signoff/column.toml -v`` on
the schematic netlists of commit be6b6d3 on 2026-12-20. Rows of the
specification are binding unless marked stretch.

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
     - 37.3
     - 26.7
     - ns
   * - enc (csa.enc_e)
     - at most 100
     - 68.5
     - 77.0
     - 58.6
     - e-
   * - enc_bare, stretch (csa.enc_e, cdet = 0)
     - at most 13
     - 37.9
     - 42.8
     - 32.3
     - e-
   * - feedback_tau, stretch (csa.tauf_us)
     - none
     - 190.5
     - 178.1
     - 227.6
     - us
   * - pixel_current (current.pixel_ua)
     - at most 5
     - 1.774
     - 1.773
     - 1.775
     - uA
   * - single_hit (hit.count)
     - exactly 1
     - 1
     - 1
     - 1
     -
   * - reset_pedestal (hit.pedestal_fc)
     - at most 0.1
     - 0.0094
     - 0.0104
     - 0.0078
     - fC
   * - startup, stretch (hit.startup_us)
     - none
     - 0
     - 0
     - 0
     - us
   * - comp_delay, stretch (comp.delay_ns)
     - at most 20
     - 55.6
     - 66.3
     - 45.6
     - ns
   * - comp_hysteresis, stretch (comp.hysteresis_mv)
     - none
     - 3.44
     - 3.65
     - 3.25
     - mV

Under mismatch at tt, charge_gain_mc ranged from 190.1 to 193.8 mV/fC over
10 samples and pixel_current_mc from 1.736 uA to 1.792 uA over 10 samples.
The spread of the baseline (baseline_sigma) was 2.98 mV and that of the
comparator offset (comp_offset_sigma) 4.40 mV, each over 20 samples.

The injection capacitance reads about -0.001 fF on the schematic, because
the coupling between the ring and the electrode exists only in the layout.
The pixel current is taken with COMP low, when the comparator's second stage
is off. The comparator delay misses its stretch row as the design review of
the plan expected (finding 10), because a faster comparator would need about
3.5 uA. The startup figure is 0 us, which means that OUT is within 10 mV of
its baseline by the end of the 2 us supply ramp. The feedback time constant
lies above the 5 us to 50 us of the plan at a reference current of 1 nA on
VFB. It falls in proportion to that current, which a chip sets with its bias
DAC.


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
second stage on (1.0 uA) while the bench sees it off (0.5 uA).

An earlier sizing loaded OUT in the model with the PSP drain-bulk
transcapacitance of the load, which is no load while the bulk is held still.
Its rise prediction was 1.73 times the simulated one. With a capacitor of
10 fF added on OUT in a copy of the csa bench, the rise time grew by 17.7 ns
at tt, which gave the real load on OUT and showed the error. The tables now
hold the drain node load (cdd), and the optimiser uses it.

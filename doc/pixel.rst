.. ==========================================================================
   pixel.rst   pixel front end datasheet, schematic and extracted
   ==========================================================================

=====================================
Pixel front end (CSA and comparator)
=====================================

The pixel senses the charge collected on its electrode with a
charge-sensitive amplifier (CSA) and compares the CSA output OUT with the
global threshold VTH. A hit raises COMP, which enters the priority cell. The
column readout unit reads the address of the row and answers with COL_RST,
which resets the CSA through the Mf gate selector. Every device is a 3.3 V
device of the kit. The pixel is drawn (layout conventions, Section 5), and its
rows are judged on the extracted netlist. Section 6 gives the extracted
figures. Sections 3 to 5 hold the schematic figures that the design was
sized and checked with, some of them from before the 1 fC benches (their
runs are named).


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
   * - MA0 to MA6
     - sg13_hv_nmos
     - 0.435 / 0.45
     - gate ADDREN
     - address pull-downs on DVSS, one for each bit of the row that is 0

The Mf gate selector drives G from one of three sources. While CSA_RST is
high a transmission gate connects G to VRST (about 2 V), which discharges Cf
in a few nanoseconds. While HIT is high and CSA_RST is low an NMOS holds G at
VSS, so the charge stays on Cf until it is read. Otherwise G reaches VFB
through a switch and a starve device biased by VBR, which passes about 2 nA.
At the end of a reset G therefore falls slowly from VRST to VFB, and the CSA
loop removes the channel charge of Mf as it arrives. On the extracted pixel
of commit c8df89c, in hand runs of the hit bench, G came within 10 mV of its
operating point about 6.6 us after COL_RST fell at tt (design review,
findings 26 and 27). Until G is back at VFB, Mf holds the CSA in strong
feedback and drains part or all of a new charge, so the pixel cannot take a
new hit for about that time after each readout. The selector logic is static
CMOS on DVDD.

The comparator has a PMOS input pair (INP = OUT, INN = VTH) on a PMOS tail
biased by VBN, an NMOS mirror load, an NMOS common-source second stage with a
PMOS current source on VBN, and an output inverter. A long PMOS on VBN gives
a hysteresis current of about 60 nA, which COMP steers into the first-stage
output while it is high and into VSS while it is low. This gives about 5 mV of
hysteresis. The tail takes 2.0 uA, and the second stage another 0.49 uA while
COMP is high.

The bias cell sits at the bus end of the column and feeds every pixel with
VBN, VBP, VCAS, VFB, VBR and VRST. Its lines, their start-up path and their
ranges are given in the bias cell datasheet, and the comparator in the
comparator datasheet.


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
     - VTH at 0.2 V with MASK low (COMP high, no hit held), then VTH at
       1.5 V and MASK raised (COMP low)
     - comp_high_ua, comp_low_ua, pixel_ua
   * - couple
     - MASK low, VTH at 1.5 V, AB0 to AB6, COL_RST, FREEZE, MASK and PFI
       each swung from rail to rail and back in turn, then 1 fC into IN
     - ab0_fc to pfi_fc (one a line), gain_mv_fc, coupling_fc
   * - comp
     - INP from VTH - 100 mV to VTH + 10 mV, DC sweeps up and down around
       VTH, and INP held at VTH + 100 mV
     - delay_ns, offset_mv, hysteresis_mv, supply_ua, supply_high_ua
   * - linear
     - 1 fC, then 10 fC of electrons in 1 ns into IN, each from the operating
       point, MASK low and VTH at AVDD
     - gain_small_mv_fc, gain_large_mv_fc, error_pct, peak_v, baseline_v
   * - hit
     - supplies and references ramped in 2 us with MASK low and the bias
       lines under the loads of a column, MASK raised at 22 us, 1 fC at
       24 us, a readout unit model answering
     - count, pedestal_fc, startup_us, gate_us, mask_offset_mv
   * - biaslines
     - the bias cell alone with the line loads of a 64-row column, supplies
       and references ramped in 2 us, then an operating point at full supply
     - line values, settling time of each line, supply_ua, excess_na

The hit bench takes its baseline from an operating point at full supply,
where Mf has carried IN to its final value, as a threshold scan long after
power-up finds it. It then runs twice. The first run, with MASK held low,
measures the response to 1 fC. The second sets VTH to the baseline plus
0.2 fC times that response and raises MASK 20 us after the end of the supply
ramp, the time that the column keeps MASK low after power-up. Every bias line
carries the load of a 64-row column, as in the biaslines bench (bias cell
datasheet, Section 3), because a bias cell that drives one pixel settles its
lines far sooner than the column's. The readout unit model sees AB6
fall, asserts FREEZE at once, waits four cycles of 25 MHz (160 ns), and
drives COL_RST for its minimum width of 240 ns. FREEZE drops 40 ns after
COL_RST. The model is held in reset until 1 us after the supply ramp, as a
chip's unit is. The count is the number of COL_RST pulses. The pedestal is
the mean of OUT from 13.5 us to 14 us after the charge, once the Mf gate has
settled, minus its mean over the 1 us before the charge, divided by the
response and taken in magnitude.

The startup figure is the time from the end of the supply ramp to the last
time OUT is 10 mV or more off its baseline, taken from the first run up to
the charge, so a pixel that is still off its baseline when MASK rises reads
22 us. While the bias cell holds VFB high, Mf is on and keeps OUT at the
baseline without any gain, so the bench also gives gate_us, the same time
for the Mf gate against its operating point, and mask_offset_mv, OUT minus
the baseline when MASK rises.

The minimum COL_RST width must cover the reset and the comparator's fall at
the lowest threshold, or else CSA_RST ends while HIT is still high and the Mf
gate falls fast to VSS. In copies of the hit bench with two more measures, run
by hand with ngspice on the netlists of commit 2cb0103, HIT fell 43.5 ns (tt),
36.1 ns (ss_hot) and 43.0 ns (ff_cold) after COL_RST rose. With the earlier
comparator of commit a64c683 in the same copies it fell after 85.6 ns, 86.9 ns
and 78.2 ns. The width of 240 ns leaves room for a lower threshold, and the
readout unit of the next release must keep at least this width.

The linear bench runs two transients of 1 us from the same operating point,
one with 1 fC and one with the large charge (parameter large, 10 fC unless
set). Each gain is the peak of OUT after the charge minus its mean over the
0.2 us before it, divided by the charge. On the schematic the peak comes
0.12 us to 0.25 us after the charge, well inside the 0.7 us window. error_pct is
\|gain_large / gain_small - 1\| in percent, and peak_v is the peak of OUT at
the large charge. VTH sits at AVDD, so COMP stays low at every charge. Each
pulse is 1 ns wide at half height and carries exactly the charge asked for.
A flat OUT or a large charge of zero stops the run with an error.

The current bench measures the pixel's AVDD and DVDD currents together in both
states of the comparator in one run of 10 us. VTH starts at 0.2 V, well below
the baseline, so COMP is high, while MASK is low so that no hit is held. At
5 us VTH rises to 1.5 V, out of reach, and MASK rises at 6 us with COMP low.
Each state is averaged over 2 us (3 us to 5 us and 8 us to 10 us), and
pixel_ua is the larger of the two, because the row must hold in the worst
state. The run stops with an error if COMP is not above 90 % of the supply in
the first window and below 10 % in the second, or if it ends early.

The couple bench measures how far a digital line moves the OUT of an unhit
pixel. A line that couples a capacitance C into IN moves OUT as a charge of C
times the swing would, so 60 aF at 3.3 V equals the lowest threshold of
0.2 fC. The lines are switched in turn, 1.4 us apart, with edges of 1 ns. The
address lines rest high on the bus pull-ups, so they fall first, and the
others rise first. OUT is averaged over 200 ns before each edge and over
200 ns from 1 us after it, when the CSA has settled and the feedback has
discharged less than 1 % of the step. Each step is divided by the response
to 1 fC injected at the end of the same run and measured in the same way.
The figure of a line is the larger magnitude of its two steps, and
coupling_fc is the largest over the lines. The bench switches one line at a
time, so the figures of lines that switch together (the address lines at a
readout) add. The run stops with an error if OUT rises by less than 10 mV
for the 1 fC or the run ends early.


3 Figures on the schematic
==========================

The figures below were printed by ``signoff run signoff/column.toml -v -j 3``
at commit fa5ea4d. The pixel is held to its schematic, and the benches take
the extracted bias cell. Rows of the specification are binding unless marked
stretch. The current and couple rows come from ``signoff sim
signoff/column.toml current --schematic --corner X -j 2`` and ``signoff sim
signoff/column.toml couple --schematic --corner X -j 1`` at commit dafe031,
one corner a run, which take the schematic of the bias cell as well. The
current bench of commit fa5ea4d measured only the COMP-low state.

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
     - 191.9
     - 175.3
     - 211.7
     - mV/fC
   * - csa_rise (csa.rise_ns)
     - at most 50
     - 32.3
     - 37.4
     - 26.8
     - ns
   * - enc (csa.enc_e)
     - at most 100
     - 68.4
     - 76.9
     - 58.6
     - e-
   * - enc_bare, stretch (csa.enc_e, cdet = 0)
     - at most 13
     - 38.2
     - 43.0
     - 32.5
     - e-
   * - feedback_tau, stretch (csa.tauf_us)
     - none
     - 219.9
     - 199.8
     - 273.7
     - us
   * - pixel_current (current.pixel_ua)
     - at most 5
     - 3.824
     - 3.793
     - 3.869
     - uA
   * - COMP low (current.comp_low_ua)
     - none
     - 3.336
     - 3.329
     - 3.345
     - uA
   * - digital_coupling (couple.coupling_fc)
     - at most 0.05
     - 1.7e-6
     - 6.3e-7
     - 0
     - fC
   * - single_hit (hit.count)
     - exactly 1
     - 1
     - 1
     - 1
     -
   * - reset_pedestal (hit.pedestal_fc)
     - at most 0.1
     - 0.0099
     - 0.0100
     - 0.0088
     - fC
   * - startup, stretch (hit.startup_us)
     - none
     - 0.085
     - 0.325
     - 0
     - us
   * - pixel_ready, stretch (hit.startup_us)
     - at most 20
     - 0.085
     - 0.325
     - 0
     - us
   * - pixel_gate_ready, stretch (hit.gate_us)
     - at most 20
     - 8.40
     - 10.78
     - 5.95
     - us
   * - OUT minus baseline when MASK rises (hit.mask_offset_mv)
     - none
     - 1.69
     - 2.14
     - 1.29
     - mV

Under mismatch at tt, charge_gain_mc ranged from 188.0 to 192.8 mV/fC over
10 samples. pixel_current_mc ranged from 3.761 uA to 3.887 uA over 10 samples
in the current run at tt of commit dafe031. The run at ff_cold drew its
samples at that corner, where sample 1 found no operating point (ngspice
named node vbn) with the stimulus of commit fa5ea4d as well, while the other
nine ran. The row itself samples only at tt.
The spread of the baseline (baseline_sigma) was 2.90 mV over 20 samples. One
sample of the csa bench under mismatch found its operating point only by
ngspice's transient fallback, which the run notes, and its figures lie
inside the spread of the others. The comparator rows, now on the extracted
comparator, are given in the comparator datasheet, and the rows of the bias
lines in the bias cell datasheet.

The injection capacitance reads about -0.001 fF on the schematic, because the
coupling between the ring and the electrode exists only in the layout. With
COMP high the pixel takes 0.488 uA (tt), 0.465 uA (ss_hot) and 0.524 uA
(ff_cold) more than with COMP low, the current of the comparator's second
stage, so pixel_current holds the COMP-high state. OUT stays within 10 mV of
its baseline from the end of the supply ramp, first because the precharged VFB
holds Mf on, and later because VBP has settled before the Mf gate comes down,
so the pixel is ready 0.33 us after the ramp at the latest. The Mf gate
reaches its value 5.95 us to 10.78 us after the ramp (gate_us), as VFB does
under its column load.

With the bias cell of commit 653a7ad, whose VBP master was a single copy of
the CSA load, the same bench counted two readouts at every corner. OUT was
then 456 mV (tt), 559 mV (ss_hot) and 389 mV (ff_cold) above its baseline
when MASK rose, and startup_us read 22 us, because VBP came down 4.9 us to
7.3 us after the ramp, when Mf had already gone weak (bias cell datasheet,
Section 2). These figures come from ``signoff sim signoff/column.toml hit
--corner tt,ss_hot,ff_cold -j 3`` on the extracted cell of that commit, with
the benches and configuration of commit fa5ea4d copied in. The pixel is not
ready 20 us after supply ramps of 20 us or more (bias cell datasheet,
Section 4), which the hit bench does not cover.

On the schematic coupling_fc stays under 2e-6 fC, because no line of an unhit
pixel switches a node of the CSA and only device capacitances remain. The
figure of the drawn pixel will carry the wiring. In copies of the couple run
at tt of commit dafe031, run by hand with ngspice, 60 aF from AB0 to IN read
0.198 fC and 20 aF from FREEZE to IN read 0.066 fC, the coupled charge at
3.3 V. 1 fF from PFI to OUT, inside the pixel, read 0.0054 fC, because the CSA
loop holds OUT. The row limit thus allows 14 aF to 17 aF from one line into IN
over the supplies of the corners (3.6 V to 3.0 V), and far more into OUT.

The reset pedestal reads 0.009 fC to 0.010 fC with the extracted bias cell.
The feedback time constant lies above the 5 us to 50 us of the plan at a
current density of 1 nA per 30 um of Mf replica. It falls in proportion to
the VFB reference, which a chip sets with its bias DAC.


4 Sizing
========

``kospixelsizer size`` minimises the pixel current with SciPy's SLSQP from four
fixed starting points. Every binding row of the CSA, current and pedestal is
a constraint at its worst corner with the 15 % margin of
``designs/targets.toml``. The linear range of Section 5 is the only upper
bound on the gain. The figures come from the hand
equations and the device tables. Mf is fixed at the kit minimum. The sizes of
the priority cell, the selector, the comparator and the bias cell are copied
from the targets file. The address pull-down is sized after the CSA in a step
of its own (Section 4.1).

The predictions are set against the schematic benches at tt by
``kospixelsizer compare --schematic`` in the predictions datasheet, and every
one lies within its factor of 1.5. The largest gaps are the gain (predicted
12 % low) and the pixel current. That datasheet was made before the
comparator of the comparator datasheet and before the current bench took
the COMP-high state. The targets still give the earlier comparator to the
optimiser (comparator_ua = 1.0 uA and comparator_in_ff = 6.4 fF), so the
predicted pixel current of 2.27 uA lies 1.68 times below the 3.824 uA that
the current bench now prints at tt, outside the factor of 1.5. The comparison
has not been run again since.

An earlier sizing loaded OUT in the model with the PSP drain-bulk
transcapacitance of the load, which is no load while the bulk is held still.
Its rise prediction was 1.73 times the simulated one. With a capacitor of
10 fF added on OUT in a copy of the csa bench, the rise time grew by 17.7 ns
at tt, which gave the real load on OUT and showed the error. The tables now
hold the drain node load (cdd), and the optimiser uses it.


4.1 Address pull-down
---------------------

The pull-down width is the narrowest on the 5 nm grid, at L 0.45 um, at which
row 0 brings AB6 to 30 % of DVDD at the bus end within 10 ns at every corner
(aim_ns in the targets file). AB6 is the line with a drain in every row, so
it is the last to fall. The aim is the design target of the plan and lies
under the 17.4 ns that the binding margin of 15 % leaves of the 20 ns of
address_valid. A targets file whose aim exceeds that target is refused. The
width is found by bisection over the grid between 0.3 um and 2 um.
``kospixelsizer size`` runs this step after the optimiser, and ``kospixelsizer
size --pulldown`` runs it alone and rewrites only the [pulldown] table of the
sizes file, so the CSA sizes stay as they are. ``kospixelsizer size --check``
fails when the committed pull-down misses its aim at any corner.

The time from the MASK edge at the column port to the valid address is

.. math::

   t_\mathrm{valid} = t_\mathrm{logic}
   + \frac{0.7\,V_\mathrm{DD}\,C_\mathrm{bus}}{I_\mathrm{eff}}
   + 0.4\,R_\mathrm{line}\,C_\mathrm{bus},
   \qquad
   \frac{0.7\,V_\mathrm{DD}}{I_\mathrm{eff}} =
   \int_{0.3 V_\mathrm{DD}}^{V_\mathrm{DD}} \frac{dV}{I_\mathrm{D}(V) - I_\mathrm{pu}}

I_D is the drain current of the pull-down in the device tables of the corner
at VGS = DVDD, read at 29 drain voltages from DVDD down to 30 % of it, and
I_pu is the 20 uA of a pull-up (bias.pullup_ua), taken as constant. The
seven pull-downs of row 0 return their current through the DVSS resistance,
which raises their sources and lowers VGS and VDS of each. This rise is
found at each drain voltage by a few fixed-point steps. C_bus is the wiring,
scaled by the cap factor of the corner, the drains of the 64 rows (cdd from
the tables, 63 devices off and one on, averaged over the swing) and the load
at the bus end. The terms given by hand in the targets file are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Term
     - Value
     - Source
   * - t_logic
     - 0.619, 0.881, 0.431 ns (tt, ss_hot, ff_cold)
     - MASK to ADDREN, priodelay bench on the extracted priority cell
       (priority cell datasheet, Section 5)
   * - Wiring
     - 480 fF
     - 3.2 mm of Metal4 at about 0.15 fF/um with its neighbours
   * - Bus end
     - 10 fF
     - load of each line in the row address_valid
   * - R_line
     - 939, 1099, 779 Ohm (typ, wcs, bcs)
     - 3.2 mm of 0.3 um Metal4 at 88, 103 and 73 mOhm per square, from the
       kit's Magic extraction rules
   * - DVSS return
     - 30 Ohm
     - row 0 to the bus end

The figures of the committed pull-down are given below. They are printed by
``kospixelsizer size --check`` at commit 19de154. ground_ns is the part of
the discharge that the DVSS return adds, against an ideal ground.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Pull-down 0.435 / 0.45 um
     - tt
     - ss_hot
     - ff_cold
     - Unit
   * - t_valid (valid_ns, aim at most 10)
     - 6.65
     - 9.92
     - 4.62
     - ns
   * - t_logic (logic_ns)
     - 0.62
     - 0.88
     - 0.43
     - ns
   * - Discharge (discharge_ns)
     - 5.84
     - 8.79
     - 4.05
     - ns
   * - Share of the discharge due to DVSS (ground_ns)
     - 0.15
     - 0.20
     - 0.11
     - ns
   * - Wire (wire_ns)
     - 0.19
     - 0.24
     - 0.14
     - ns
   * - C_bus (bus_ff)
     - 506
     - 555
     - 457
     - fF
   * - Drains in C_bus (drains_ff)
     - 16.0
     - 16.7
     - 15.3
     - fF
   * - I_eff (current_ua)
     - 200
     - 133
     - 285
     - uA
   * - Largest DVSS rise (ground_mv)
     - 49
     - 34
     - 67
     - mV

The discharge of the line sets 89 % of the time at ss_hot, and the wiring
makes 95 % of C_bus. The logic, the line resistance and the DVSS return add
1.3 ns together at ss_hot. The kit-minimum pull-down (0.3 / 0.45 um) gives
9.51 ns, 14.57 ns and 6.52 ns, so it meets the binding target of 17.4 ns but
misses the aim. One grid step narrower than the committed width (0.43 um)
gives 10.03 ns at ss_hot. Both come from ``kospixelsizer size --check`` at
commit 19de154 on a copy of the sizes file with that width.

The hand equation was compared once with a transient deck run by hand with
ngspice and the kit's models, which is not part of the project. The deck
holds the seven lines as ladders of 64 RC sections with the same wiring,
resistance and bus-end load, the 256 pull-down drains of the column, the
drawn 4 / 1 um pull-ups biased at 20 uA, the 30 Ohm return and an ideal
ADDREN step. It gave 9.54 ns (ss_hot), 6.20 ns (tt) and 4.14 ns (ff_cold)
from the ADDREN step to AB6 at 30 % of DVDD, against 9.03 ns, 6.03 ns and
4.19 ns for the discharge and wire terms by hand. At ss_hot the hand figure
is 5 % short, mostly because the current density of the kit's model at
W 0.435 um is 4 % below that of the 10 um device of the tables (at VGS and
VDS 3.0 V), which the tables cannot show. With the logic delay the deck
gives 10.42 ns at ss_hot, past the aim of 10 ns and inside the binding
target. The bus bench of the column gives the figure that is judged.

The hand wiring of 0.15 fF/um covers the case of the row, in which every
line falls. The extracted pixel of row 0 (``signoff run signoff/column.toml
--only lvs,pex`` at commit 19de154) gives AB6 3.98 fF to the fixed nets and
13.1 fF to AB5 in each 50 um row, and AB0 to AB5 give 10.7 fF to 13.6 fF to
each neighbouring address line. When row 0 pulls, the neighbours fall together and this
coupling carries little charge. When a row pulls a line whose neighbour is
a 1, the line carries the full coupling, about 1.1 pF for AB6 over the
column, and drags down the neighbour, which only its 20 uA pull-up brings
back. The row address_valid does not cover that case.

The planted fault narrowed_bus_pulldown sets the pull-down to 0.3 / 1.245 um
in the sizes file, 0.249 of the sized W/L. Half the width would lie below the
kit minimum, so the length takes the rest. By hand it gives 22.4 ns (tt),
48.0 ns (ss_hot) and 11.2 ns (ff_cold) (``kospixelsizer size --check`` on a
copy of the sizes file with the patch applied, at commit 19de154), so
address_valid must fail at tt and ss_hot. The deck above gave 50.4 ns at
ss_hot from the ADDREN step, so a bench must run for more than about 60 ns
after the MASK edge at ss_hot to read the fault with a value. The fault has
not been run through the sign-off yet.


5 Linear range
==============

A charge of 10 fC must keep the gain within 5 % of the gain at 1 fC at every
corner (row linear_range on the linear bench). This is the only upper bound
on the gain. As OUT rises, the source-drain voltage of the load M3 falls.
Once M3 leaves saturation its output conductance grows by orders of magnitude
and the open-loop gain of the cascode collapses. The sizing keeps OUT at
10 fC below that edge at every corner, by hand:

.. math::

   V_\mathrm{edge} = V_\mathrm{DD} - \max\left(\frac{V_\mathrm{SG} - |V_\mathrm{tp}|}{n},
   \frac{4 k T}{q}\right), \qquad
   Q_\mathrm{lin} = \frac{V_\mathrm{edge} - V_\mathrm{base}}{G} \ge 10\ \mathrm{fC}

VSG and the threshold are those of M3 at its bias in the device tables, the
baseline is VGS of M1, and G is the hand charge gain. n is 1.3
(load_slope_n in the targets file), below the 1.34 to 1.42 that a square-law
fit to the triode current of M3 in the tables gives at VSD 0.2 V to 0.4 V, so
the edge lies low. The row is linear_fc = 10 fC in the targets file and takes
no margin. ``kospixelsizer size --check`` prints Q_lin as linear_fc.

The hand figures of the committed sizes and the figures of the linear bench
are set side by side below. The hand figures come from ``kospixelsizer size
--check`` at commit e85f0d3, which prints edge_v, baseline_mv, gain_mv_fc and
linear_fc. The bench figures come from ``signoff sim signoff/column.toml
linear --schematic --corner X -j 1`` and, for the extracted pixel, the same
command without ``--schematic``, at commit 1d83d84, one corner a run.

.. list-table::
   :header-rows: 1
   :widths: 44 10 10 10 8

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Unit
   * - Saturation edge of M3, hand
     - 2.725
     - 2.348
     - 3.105
     - V
   * - OUT at 10 fC, hand (baseline plus 10 fC times G)
     - 2.296
     - 2.164
     - 2.455
     - V
   * - linear_fc, hand (at least 10)
     - 12.51
     - 11.17
     - 13.44
     - fC
   * - OUT peak at 10 fC, schematic (peak_v)
     - 2.353
     - 2.220
     - 2.508
     - V
   * - Gain at 1 fC, schematic (gain_small_mv_fc)
     - 174.36
     - 159.26
     - 192.34
     - mV/fC
   * - Gain at 10 fC, schematic (gain_large_mv_fc)
     - 176.93
     - 161.84
     - 194.33
     - mV/fC
   * - linear_range, schematic (error_pct, at most 5)
     - 1.47
     - 1.62
     - 1.03
     - %
   * - OUT peak at 10 fC, extracted (peak_v)
     - 1.930
     - 1.860
     - 2.009
     - V
   * - Gain at 1 fC, extracted (gain_small_mv_fc)
     - 135.13
     - 125.84
     - 145.73
     - mV/fC
   * - linear_range, extracted (error_pct, at most 5)
     - 1.01
     - 1.19
     - 0.72
     - %

At 10 fC the gain lies slightly above the gain at 1 fC at every corner, on
the schematic and on the extracted pixel. The extracted pixel has a lower
gain, so OUT at 10 fC peaks lower and the error is smaller.

The hand equation was compared once with the bench at ss_hot, where the
margin is least. The hand OUT at 10 fC lies 56 mV under the schematic,
because the hand gain is 1.7 % under the bench gain at 1 fC and the bench
gain has risen by 1.6 % at 10 fC. The charge of the linear bench was then
raised in steps with ``signoff sim signoff/column.toml linear --schematic
--corner ss_hot -j 2 --at large=11,12,13,13.25,13.5,14`` at commit 1d83d84,
which gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Large charge (fC)
     - 10
     - 11
     - 12
     - 13
     - 13.25
     - 13.5
     - 14
   * - error_pct (%)
     - 1.62
     - 1.46
     - 0.14
     - 3.57
     - 4.53
     - 5.50
     - 7.48
   * - peak_v (V)
     - 2.220
     - 2.379
     - 2.510
     - 2.598
     - 2.616
     - 2.633
     - 2.665

OUT reaches the hand edge of 2.348 V at about 10.8 fC, against 11.17 fC by
hand. The gain at the large charge drops under the 1 fC gain at about 12 fC
and falls 5 % below it at about 13.4 fC, with OUT at 2.62 V and 0.38 V across M3. That is 0.28 V, or
about 2.6 fC, above the hand edge, so the hand row is the stricter of the two
and needs no margin of its own.

The planted fault doubled_feedback_cap doubles the MIM area of Cf (side
1.845 um to 2.61 um) in the sizes file. It was applied to a copy of commit
1d83d84, built with ``kospixelsizer netlist`` and ``kospixelsizer layout``, and
run with ``signoff sim signoff/column.toml csa --corner X --samples 0 -j 2``,
with and without ``--schematic``, one corner a run. The gains it gave are
listed below against the charge_gain limit of 100 mV/fC.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Pixel with doubled Cf
     - tt
     - ss_hot
     - ff_cold
     - Unit
   * - charge_gain, schematic
     - 90.96
     - 82.95
     - 100.57
     - mV/fC
   * - charge_gain, extracted
     - 78.47
     - 72.42
     - 85.54
     - mV/fC

On the schematic the fault fails charge_gain at tt and ss_hot and passes at
ff_cold by 0.6 %. On the extracted pixel it fails at every corner. The faults
check of ``signoff run signoff/column.toml --only faults -j 2`` at commit
1d83d84 read the same extracted values and passed. The gain was not shaped to
reach this result.


6 Figures after extraction
==========================

The pixel of row 0 was extracted by the sign-off run at commit 0a3b864
(``signoff run signoff/column.toml``, parasitics "c"), which ended SIGNOFF OPEN
with every row of the pixel met, and ``kospixelsizer compare`` read it. The
figures are given below. charge_gain_mc, pixel_current_mc and
digital_coupling come from ``signoff sim`` runs on the extracted pixel of
commit c8df89c, before VTH moved away from COMP in the band, and the linear
range from the same run on commit 5d6de5a.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 18

   * - Row (limit)
     - tt
     - ss_hot
     - ff_cold
     - Unit
   * - charge_gain (at least 100)
     - 135.1
     - 125.8
     - 145.7
     - mV/fC
   * - csa_rise (at most 50)
     - 34.6
     - 41.0
     - 27.5
     - ns
   * - enc (at most 100)
     - 78.8
     - 88.5
     - 67.3
     - e-
   * - pixel_current (at most 5)
     - 3.824
     - 3.794
     - 3.869
     - uA
   * - reset_pedestal (at most 0.1)
     - 0.0196
     - 0.0182
     - 0.0170
     - fC
   * - single_hit (exactly 1)
     - 1
     - 1
     - 1
     -
   * - injection_cap (no limit)
     - 4.202
     - 4.203
     - 4.201
     - fF
   * - digital_coupling (at most 0.05)
     - 0.0101
     - 0.0102
     - 0.0121
     - fC
   * - linear_range (at most 5)
     - 1.01
     - 1.19
     - 0.72
     - %

charge_gain_mc gave 134.5 mV/fC to 135.7 mV/fC over 10 samples and
pixel_current_mc at most 3.892 uA. The stretch rows enc_low and enc_bare are
missed (67.3 e- to 88.5 e-, and 41.7 e- to 54.6 e-). The pitch rows read
50.0 um by 50.0 um.

Extraction lowers the gain by about a quarter from the schematic (174.4,
159.3 and 192.4 mV/fC). The wiring from IN to OUT, 1.69 fF, adds to the
5.4 fF of Cf, and the electrode adds its own capacitance to the input. The
rise time grows by about 10 %, because OUT carries 9.4 fF of wiring beside
CL. The settled reset pedestal grows from 0.0035 fC to 0.0056 fC on the
schematic to 0.017 fC to 0.020 fC, mostly from the 0.36 fF of wiring between
the Mf gate and IN. The test capacitance of the ring, 4.20 fF, lies inside the
3 fF to 6 fF of the hand estimate (architecture, Section 2.7).

The planted fault doubled_feedback_cap gives 78.5, 72.4 and 85.5 mV/fC on
the extracted pixel (Section 5), so charge_gain catches it at every corner.

.. ==========================================================================
   design_review.rst   failing cases of the pixel column and their fixes
   ==========================================================================

=====================
Design review table
=====================

The kospixelsizer pixel senses charge on a TopMetal2 electrode with a
charge-sensitive amplifier (CSA) and compares the CSA output with a global
threshold. A hit enters a priority chain that gives the seven-line address bus
of the 64-row column to the hit row nearest row 0. The column readout unit
waits for the bus to settle, latches the row address and answers with COL_RST,
which resets the CSA of that row and frees the bus. In normal operation one
charge therefore gives one hit, one readout and one reset.

The plan of this design (kospixelsizer architecture) was examined before the
design work and again before the layouts, and the changes of this release were
examined before they landed. The failing cases of Design review of the plan were
found by reading the plan, working cases by hand and running short ngspice
decks on proxy circuits sized from the plan, and no requirement was eased by
their fixes. The three cases of Cases from a second review of the plan concern
the handover of the bus and the end of the reset. The findings of the review
of the drawn comparator and bias cell, with hand decks on their extracted
netlists, are in Section 4, and those of the review of the device tables in
Section 5.


1 Findings of the plan review
=============================

The table below holds the eleven findings of Design review of the plan and the
case noted there under "Also seen" (row A). The Plan column gives the section
of kospixelsizer architecture that the case concerns. The note under "Also
seen" carries no severity and takes that of case 1 of Section 2, which is the
same case.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 16 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Part that brings the test
     - Plan
   * - 1
     - The Mf gate falls fast at the end of a reset and its charge lifts OUT
       by about the signal of 1 fC. The pixel either fires after every reset
       or misses the hit.
     - serious
     - Mf at the kit minimum and outside the optimiser. VRST of about 2 V and
       a current-starved release over at least 200 ns. A pedestal hand
       equation and the new row reset_pedestal.
     - The hit bench at every corner and crossing, printing the pedestal and
       counting one readout (single_hit, reset_pedestal). On the schematic
       it counts one readout with a pedestal of at most 0.0104 fC (sign-off
       run at commit be6b6d3).
     - the hit bench (in place on the schematic), the pixel layout, and the
       crossings run
     - 2.2
   * - 2
     - A falling bus line drives its pull-up out of saturation, which draws
       charge from VBP, shared with the CSA loads. Unhit OUTs rise and other
       rows fire, again at each readout.
     - serious
     - Pull-ups on their own bias line VBPU with their own master. VBP
       decoupled at the bus end.
     - The busread bench counts one readout of the column for a hit in row 0
       (column_single_hit) and prints the largest unhit OUT excursion
       (bus_disturb).
     - the busread bench, with the column layout
     - 2.5
   * - 3
     - With a fixed FB_VREF the feedback time constant runs from nanoseconds
       (fast, hot) to seconds (slow, cold), and a fixed VTH drifts off the
       baseline. The CI corners hide this and the crossings show it.
     - serious
     - VFB from a replica of the input device and Mf in the bias cell. Each
       bench sets VTH from its own baseline.
     - The csa bench prints the time constant (feedback_tau). All pixel
       benches run at the crossings.
     - the csa bench and the bias cell (in place on the schematic), the
       pixel layout, and the crossings run
     - 2.2, 2.8
   * - 4
     - A supply ramp with MASK high lets OUT reach the rail before Mf has
       charged IN. HIT grounds the Mf gate and the pixel stays latched on a
       charge that never came.
     - moderate
     - MASK held low until the CSA has settled.
     - The hit bench ramps the supplies with MASK low and prints the settling
       time (startup).
     - the hit bench (in place on the schematic), with the pixel layout
     - 2.2
   * - 5
     - The device tables stop below the biases of the CSA load and the
       switches at ff_cold, and VSB is not interpolated. A failed lookup
       reaches SLSQP as a traceback.
     - serious
     - Sweeps to 3.6 V, VSB to 2.2 V and interpolated. Range errors name the
       device, the corner and the request.
     - Unit tests in test_tables.py: lookups at VSD 2.95 V and VSG 3.6 V
       pass at ff_cold, one at 3.7 V fails and names the range, and each edge
       of L, VDS and VSB is tried just inside and just outside. An
       optimisation that leaves the tables reports the device, corner and
       request without a traceback (test_optimise.py).
     - the device tables and the optimiser (both in place)
     - 3.1, 3.3
   * - 6
     - A quarter of the width of a kit-minimum pull-down cannot be drawn.
       The fault build fails or loses its figure, which counts as a crash.
     - moderate
     - The fault keeps the minimum width and takes four times the length.
       Fault builds run only the netlist and layout steps.
     - The fault narrowed_bus_pulldown run alone, in which address_valid
       must fail with a value.
     - the bus bench, with the column layout
     - 4.4
   * - 7
     - The bus time started at HIT of row 0, an inner net that a deck cannot
       probe under a layout fault.
     - moderate
     - Charge injected with MASK low and the hit started by the MASK edge at
       the column port.
     - As finding 6.
     - the bus bench, with the column layout
     - 2.6, 4.3
   * - 8
     - The trnoise source does not repeat, and at 375 pulses the fitted
       width scatters enough that clean runs fail CI at random.
     - serious
     - At least 1,500 pulses, VTH steps within two sigma of the transition
       after a coarse scan, and noise only around each pulse. The window of
       the row is kept.
     - 50 repetitions outside CI, with the scatter recorded.
     - the scurve bench, with the pixel layout
     - 4.3
   * - 9
     - The schematic comparison at three corners ran in CI on top of the
       sign-off run and came to about the 60-minute limit. A fault build
       calling make would run the sign-off inside the fault.
     - serious
     - CI compares predictions with the extracted figures only, and the
       schematic comparison runs outside CI. Address valid has its own short
       bench. Fault builds run only the netlist and layout steps.
     - Each CI step prints its time, and each issue gives the CI time of its
       last green run.
     - in place, except the extracted comparison, which comes with the
       predictions
     - 3.4, 4.7
   * - 10
     - The comparator at the current left by the pixel budget is far slower
       than comp_delay allows. Meeting it would break the 5 uA budget.
     - moderate
     - One attempt within a pixel of 4 uA with COMP high: a 2.0 uA tail, a
       mirror of half the length and a hysteresis current steered by COMP
       (comparator datasheet, Section 3). comp_current is missed by the
       larger tail.
     - The comp bench at every corner. The schematic gives 11.4 ns to
       15.8 ns (commit 2cb0103), the extracted comparator 15.8 ns to
       22.8 ns, missing the row at ss_hot (sign-off run at commit 8155e38).
     - the comp bench on the drawn comparator (in place)
     - 2.3
   * - 11
     - Rows 5 and 58 hit together and both pull the bus until PFO ripples
       through. The lines then rise slowly through weak pull-ups and the
       address settles late.
     - moderate
     - 20 uA pull-ups. Readout unit clock of 25 MHz with its four-cycle wait
       (160 ns).
     - The busread bench prints two_hit_ns and release_ns (two_hit_valid,
       bus_release).
     - the busread bench, with the column layout
     - 2.5
   * - A
     - A hit that arrives between the last look of the readout unit at the
       bus and COL_RST can be reset without being read. The plan review left
       it to the readout unit of the next release.
     - serious
     - FREEZE in the priority cell, as case 1 of Section 2.
     - As case 1 of Section 2.
     - in place in the priority cell, and the column readout unit
       co-simulation for FREEZE (cru_lost_hits)
     - 2.4


2 Cases of the second review
============================

2.1 Cases
---------

The table below holds the three cases of Cases from a second review of the
plan. Case 3 is rated serious as well, because a short COL_RST brings back the
pedestal of finding 1 whatever the selector is sized for.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 24 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Part that brings the test
   * - 1
     - A row above the bus owner is hit after the readout unit has latched
       the address and before COL_RST. It takes the bus, holds ADDREN
       through COL_RST and is reset unread. Found to hold for the equations
       of kospixelsizer architecture, Section 2.4.
     - serious
     - New column input FREEZE stops a row from taking the bus while the
       readout unit reads it. COL_RST now only gates CSA_RST (Section 2.2).
     - The prio bench on the extracted netlist at tt, ss_hot and ff_cold:
       all 64 input rows (truth_rows, truth_errors) and a race in which row 5
       is hit between the latch of row 58 and COL_RST (race_errors, held at
       0 by row late_hit).
     - in place in the priority cell, and the column readout unit
       co-simulation for FREEZE (cru_lost_hits)
   * - 2
     - Without detector capacitance at the electrodes, ground bounce on the
       extracted VSS rail does not reach IN as a signal, so the false hits
       it causes stay hidden.
     - serious
     - Each electrode port carries 100 fF to the ideal ground of the bench,
       not to the extracted VSS rail, in the hit, bus, busread and scurve
       benches and in the co-simulation.
     - The rows single_hit, reset_pedestal, column_single_hit and the
       S-curve rows, whose pending entries carry the rule. The csa, current
       and hit benches already hold 100 fF from IN to their own ground.
     - the hit bench (in place), the bus, busread and scurve benches, the
       pixel and column layouts, and the co-simulation
   * - 3
     - COL_RST has no minimum width. A short pulse ends the reset while HIT
       is still 1, so the Mf gate falls fast to VSS and injects the pedestal.
     - serious
     - Minimum COL_RST width longer than the slowest reset plus the
       comparator fall at the lowest allowed threshold. The readout unit
       model of the hit bench uses exactly this width, and the Verilog
       readout unit must meet it.
     - The rows single_hit and reset_pedestal. The hit bench drives COL_RST
       for 240 ns, and HIT fell 86 ns (tt) and 93 ns (ss_hot) after COL_RST
       rose in hand runs of that bench at commit be6b6d3.
     - the hit bench (in place on the schematic), the pixel layout, and the
       co-simulation for the Verilog readout unit

2.2 Priority logic with FREEZE
------------------------------

The fix of case 1 replaces the equations of kospixelsizer architecture,
Section 2.4, with those below. The readout unit asserts FREEZE when AB6 falls,
before its four-cycle wait, and releases it after COL_RST. While FREEZE is
high, a row that does not already hold ADDREN cannot take the bus, so a late
hit waits for the next readout instead of being reset.

.. list-table::
   :header-rows: 1
   :widths: 12 48

   * - Signal
     - Equation
   * - HIT
     - COMP and MASK
   * - ADDREN
     - HIT and not PFI and (not FREEZE or ADDREN)
   * - PFO
     - PFI or ADDREN
   * - CSA_RST
     - ADDREN and COL_RST


3 Findings of the review before layout
======================================

The table below holds the four findings of Review of the landed design before
layout. Finding 12 is closed by the bias cell of this release, and the others
by the parts named in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 16 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Part that brings the test
     - Plan
   * - 12
     - With the references ramped with the supplies, VFB and VBR charge their
       lines from 1 nA and 2 nA and settle within 10 mV only after 0.6 ms to
       0.7 ms with 0.5 pF of column line (biaslines bench on the netlists of
       commit b1e64c9). The CSA gave 0.2 mV/fC at 30 us in the hit bench, and
       a bench starting from an operating point read a start-up of 0 us.
     - serious
     - VFB and VBR references and replicas five times larger at the same
       current density. A start-up path holds VFB and VBR at AVDD through two
       PMOS switches until a timer (a 0.3 / 24 um copy of VBPU into a 10 um
       MIM, then two inverters) ends, and the lines then fall from above.
       Afterwards it draws only leakage (at most 48 pA at the crossings).
       VFB and VBR have no MIM of their own. Every bench that starts from
       power-up ramps the references (``bias_ramped.inc``), and the hit
       bench also prints gate_us.
     - The biaslines bench with the row bias_startup (at most 20 us) and a
       range row per line, on the extracted bias cell. Worst settling
       10.55 us (tt), 13.26 us (ss_hot) and 7.68 us (ff_cold) in the sign-off
       run at commit 60fe13d, and at most 13.09 us at the crossings. The hit
       bench gives gate_us of 2.63 us to 4.07 us (pixel_gate_ready).
     - the bias cell and the biaslines bench (in place), the pixel layout
       for gate_us, the busread bench for the column
     - 2.2, 2.8
   * - 13
     - trnoise puts a breakpoint at every noise sample, so 1,500 pulses with
       the feedback time constant between them need hours or more.
     - serious
     - Each pulse a short transient from the operating point, the band below
       one pulse taken from .noise.
     - The scurve bench within its 8 minute budget, and 50 runs outside CI.
     - the scurve bench, with the pixel layout
     - 4.3
   * - 14
     - The bus pull-downs and the CSA share VSS. A ground rise of 2 mV under an
       unhit pixel is already the threshold, and a 30 Ohm rail gave three
       readouts for one hit at ff_cold.
     - serious
     - Logic and pull-downs on DVSS, a rail of their own to the bus end. The
       analog VSS under 4 Ohm end to end.
     - A busread case with the hit in a middle row counts one readout, and
       bus_disturb prints the largest unhit excursion.
     - the pixel and column layouts, and the busread bench
     - 2.1, 2.6
   * - 15
     - A kit-minimum pull-down gives the address after 17.7 ns at ss_hot with
       wcs wiring and a 30 Ohm ground, outside the 15 % margin of the sizing
       targets.
     - moderate
     - The pull-down width an optimiser variable again. The narrowed fault
       halves the width and doubles the length.
     - The bus bench at every corner, and the fault run alone once.
     - the bus bench, with the column layout
     - 2.5, 4.4


4 Review of the drawn comparator and bias cell
==============================================

The changes of this release to the plan were examined once, in a review
with no part in them that was given the requirements, the plan and the
changes: the comparator of the delay attempt, the bias cell with its
start-up path, the biaslines bench and its rows, the ramped references and
the layout conventions of the analog cells. The review ran hand decks on
the extracted cells of commit 60fe13d. The findings are listed below,
numbered on from the findings above.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 16 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Part that brings the test
     - Plan
   * - 16
     - In a column the pixel is not ready when the bias lines are. VBP, with
       3.4 pF of load gates and a single copy of the CSA load as its master,
       settled 4.9 us to 7.3 us after a 2 us ramp, after the precharge had let
       the Mf gates come down. The rising load current charged Cf, and OUT
       stood 0.39 V to 0.56 V above its baseline 20 us after the ramp, which
       gave two readouts at every corner. The hit bench, whose bias cell drove
       one pixel and no line loads, did not see it.
     - serious
     - The VBP master holds four copies of the CSA load at four times its
       current, each as narrow as the load, drawn as one gate over four
       stacked Activ islands (commit 62d290b). The hit bench carries the line
       loads of a column, raises MASK 20 us after the ramp and takes its
       baseline from an operating point (commit d5702b4).
     - The hit bench at every corner: one readout, startup_us at most
       0.33 us (stretch row pixel_ready, at most 20 us), OUT 1.3 mV to
       2.1 mV above its baseline when MASK rises.
     - the bias cell and the hit bench (in place), the pixel layout
     - 2.8
   * - 17
     - On supply ramps slower than about 15 us the timer followed AVDD and
       ended before AVDD could carry VBR, so VFB and VBR charged from below.
       With the ideal current sinks of the bench, which also pulled VBPU up to
       0.44 V below VSS and ran the timer early, they settled 30 us to 42 us
       after a 20 us ramp and not within 58 us of a 100 us ramp. With sinks
       of finite compliance the cell still missed 20 us at ramps of 30 us to
       70 us (24.6 us at ss_hot after 50 us).
     - serious
     - Two copies of the release replicas watch the precharged VBR and hold
       the timer until VBR stands about 0.5 V above its value, so the lines
       are always released from above. A latch holds the ended timer at
       AVDD. The bench references fade out within about 0.1 V of their rail
       (commit fa0409a).
     - The biaslines bench at ramps of 2 us, 20 us, 50 us, 100 us and 1 ms
       at every corner, row bias_startup: at most 13.93 us (commits fa0409a
       and fa5ea4d), and at most 13.43 us at the crossings.
     - the bias cell and the biaslines bench (in place)
     - 2.8
   * - 18
     - The extracted comparator misses comp_delay at ss_hot (23.1 ns), ss_bcs
       (21.8 ns) and sf (20.4 ns), while the datasheet said the row was met.
       Wiring of 2.95 fF between b and COMP, 4.27 fF on h and 1.67 fF on a2
       were found in the extraction.
     - moderate
     - The comparator datasheet gives the extracted figures. The tracks of b
       and COMP are kept apart (b to COMP 0.86 fF), which gave 22.8 ns at
       ss_hot. Other track rules tried (b apart from VBN and h, a2 apart from
       its neighbours) gave 23.1 ns to 24.6 ns. The row stays missed at
       ss_hot after extraction.
     - The comp bench on the extracted comparator at every corner and
       crossing.
     - the comparator (in place)
     - 2.3
   * - 19
     - With the drawn comparator COMP falls 52 ns to 57 ns after COL_RST,
       and CSA_RST falls only 0.5 ns to 1.1 ns after HIT. When CSA_RST wins,
       the selector grounds the Mf gate at the end of the reset. In hand runs
       of the hit bench with the drawn comparator and priority cell at the
       default tolerances, a 0.3 fC hit at ff_cold gave five readouts in
       8 us, and other charges stopped with a time step too small. The
       sign-off benches still hold the schematic comparator of the pixel.
     - moderate
     - Open. The order of HIT and CSA_RST must become structural, for
       example by keeping the hold switch off while COL_RST is high.
     - The hit bench with the drawn comparator and priority cell at every
       corner and crossing, at 1 fC and at 0.19 fC to 0.3 fC: one readout,
       no stopped run, and the least Mf gate voltage in the 100 ns after HIT
       falls printed.
     - the pixel layout
     - 2.2, 2.4
   * - 20
     - The datasheet tables of the bias lines and the comparator came from
       schematic runs of commits that held another comparator tail (AVDD -
       VBN 0.80 V against 0.95 V to 1.01 V), and no extracted figures were
       given.
     - moderate
     - The comparator and bias cell datasheets and the crossings take their
       figures from extracted sign-off and crossings runs, each naming its
       commit.
     - Each table against spec/values.csv of the run it names.
     - the datasheets (in place)
     - 4.3
   * - 21
     - The reason of vbn_range took a pair VSG of 0.7 V. With its bulk on
       AVDD the pair has 1.27 V, so the tail leaves saturation near 1.6 V,
       not 2.1 V.
     - minor
     - vbn_range tightened to at most 1.55 V, with the reason recomputed.
     - vbn_range at every corner and crossing: at most 1.07 V.
     - the biaslines bench (in place)
     - 2.8
   * - 22
     - Each 30 um Mf replica of the schematic was drawn as two fingers of
       15 um, and the extracted VFB lay 5.2 mV below the schematic at tt.
     - minor
     - Replicas of 15 um at 0.5 nA each, the current density unchanged
       (commit 95f4bd0).
     - The biaslines bench on the schematic and the extracted cell: VFB -
       VREP within 0.1 mV at every corner.
     - the bias cell (in place)
     - 2.8
   * - 23
     - The x of the bias lines was measured from the cell origin, which lies
       0.62 um inside the cell's left edge, and nothing said how the column's
       supplies enter the cell.
     - minor
     - The analog layout conventions state the origin of the line plan. The
       supply entry is left to the column floorplan.
     - The column DRC and LVS.
     - the column layout
     - 2.6
   * - 24
     - VFB and VBR have no MIM now and are lines of 6.7 MOhm and 7.9 MOhm on
       0.5 pF. A full-swing neighbour over the 3.2 mm of the column would
       kick them by about 0.5 V.
     - minor
     - The analog layout conventions keep switching lines away from VFB and
       VBR.
     - The coupling from every switching net to VFB and VBR in the column
       extraction.
     - the column layout
     - 2.6

The pixel still lags after slower ramps. The benches ramp the references
with the supply, and they go on rising after the watch has let the timer go,
so OUT stood 12 mV to 248 mV above its baseline 20 us after ramps of 20 us,
100 us and 1 ms (bias cell datasheet, Section 4). The bias cell cannot tell
when its references are final, so this case stays open. It needs either a
longer wait before MASK rises after a slow power-up, or a signal from the
bias DAC that its references are final, which would be a new port of the
bias cell and is a change of the plan.

In the sign-off run at commit 60fe13d the current bench found its operating
point only through the transient fallback of ngspice at every corner and
sample, and in the run at commit 8155e38 one mismatch sample of the csa bench
did, which the sign-off runs note. The cause was not found.


5 Review of the device table change
===================================

The denser sweep and cubic lookup of the device tables (commits 2c41ce8 to
eea098f) change the method of kospixelsizer architecture, Section 3.1. They
were examined once, in a review with no part in them that was given the plan
and the change. The findings and their fixes are listed below. Every fix
landed with commits 169b1a3 to f406373, and the figures after the fix are
those of the table datasheet, Section 9.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, after the fix
   * - T1
     - at_id found the wrong VGS in strong inversion (nmos L 4 um, VGS
       2.5 V, VDS 0.3 V: 174 mV off) and refused 68 of 200 NMOS biases in
       range, because it sought one current on every (L, VDS) node.
     - moderate
     - The curve of each VSB point is interpolated in L and VDS first, and
       the current is sought on that one curve.
     - The four biases of the review are tests against fresh ngspice, each
       within 0.2 mV. No bias of the triode set is refused.
   * - T2
     - at_vgs between VSB points gave a negative cgd (-121 %) at a PMOS in
       weak inversion, and errors of tens of percent elsewhere.
     - moderate
     - VSB points combined at equal VGS - vth on a sqrt(0.7 V + VSB) axis,
       and a VSB point at 0.25 V.
     - That bias within 0.07 %. A gated score with VSB drawn: worst 0.31 %.
   * - T3
     - The accuracy between grid points was a printed score of 20 points,
       not a gate.
     - moderate
     - Gated scores at every corner with a fixed seed.
     - VSB 0 (104 points per device) worst 0.38 %, VSB drawn 0.31 %,
       triode 0.13 %, each at most 1 %.
   * - T4
     - PMOS fug is zero or negative at cut-off, and its clamped logarithm
       spoilt cubic stencils nearby (gm/ID +800 % at one bias).
     - minor
     - fug left out of the lookup, and stencils above the leakage floor use
       only points with positive gm.
     - That bias within 0.01 %, and a test over every table.
   * - T5
     - The linear fallback near the gm/ID peak jumped by 15.7 % in ID/W.
     - minor
     - The fallback removed.
     - That request within 0.02 %.
   * - T6
     - The unit tests built the six tables again after ``make test`` had
       built them, 53 s of 204 s on two cores.
     - minor
     - The test session reuses ``build/tables`` when its grid, ngspice
       version, model digests and a digest of ``tables.py`` match.
     - A stale digest, version, model list or grid forces a rebuild. The
       suite took 176 s on two cores.


6 Status
========

The state of each part that brings a test is given below. The priority
cell, the comparator and the bias cell are drawn and clean in DRC and LVS
under ``signoff``, and the pixel front end exists as a schematic with its
testbenches. Every netlist and layout is generated from the sizes file.

.. list-table::
   :header-rows: 1
   :widths: 26 28 22

   * - Part
     - State
     - Findings and cases
   * - Priority cell ``prio`` and prio bench
     - built, clean in KLayout DRC and in LVS (Magic, netgen) under
       ``signoff``
     - finding A, case 1
   * - CI step times and fault builds
     - in place
     - finding 9 in part
   * - Extracted comparison
     - not built
     - finding 9
   * - Device tables
     - built, swept to 3.6 V and VSB 2.2 V at every corner, cubic lookup
       with gated scores
     - finding 5, T1 to T6
   * - Hand equations and optimiser
     - built
     - finding 5
   * - Comparator ``comp`` and comp bench
     - built and drawn, rows on the extracted netlist
     - findings 10, 18
   * - Bias cell ``bias`` with its start-up path, biaslines bench
     - built and drawn, rows on the extracted netlist
     - findings 3, 12, 16, 17, 20 to 24
   * - CSA and selector netlists, csa, current and hit benches
     - built on the schematic, the hit bench with the column line loads
     - findings 1, 3, 4, 16, 19, case 3
   * - Pixel and column layouts
     - not built
     - findings 1 to 4, 6 to 8, 11, 14, 19, 23, 24, cases 2 and 3
   * - Bus, busread and scurve benches
     - not built
     - findings 2, 6 to 8, 11, 13 to 15, cases 2 and 3
   * - Crossings run
     - biaslines and comp benches run, pixel benches not run
     - findings 1, 3
   * - Column readout unit co-simulation
     - next release
     - finding A, cases 1 to 3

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


6 Review of the drawn pixel
===========================

The changes of this release to the plan were examined once, in a review with
no part in them that was given issue 9, the plan and the locked limits: the
pixel netlist in four cells with its DVSS port, the pixel layout, the 1 fC
benches, the current bench in both comparator states, the couple bench, the
extracted comparison and the four proposals. The review read the code at
commit 4b41d3a, and the proposals on the comparator current and the Mf gate
wiring also at commit 245f68a, where they landed during the review. It ran
hand decks on the extracted pixel of commit c8df89c (the netlist of the
sign-off run, 706 lines, copied before the next run emptied the folder). The
findings are listed below, numbered on from the findings above.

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
   * - 25
     - DVSS and VSS are apart only in the extraction. DigiBnd (16/0) tells the
       Magic deck to name the substrate under it as a net of its own, and
       DigiSub (60/0) does the same in the KLayout deck. Neither isolates
       anything in silicon, where that needs nBuLay under an NWell ring. The
       drawn pixel has the DVSS taps of the logic (y 10.44 um to 11.10 um)
       7.2 um below the VSS taps of the CSA (y 18.26 um to 18.92 um). The VSS
       taps of the comparator (y 29.5 um) face the DVSS taps of the next
       row's priority cell (y 51.4 um) across about 15 um of p-substrate
       with no NWell. The extracted netlist joins the two grounds with
       8.33 fF and no resistance. So in silicon the grounds meet once in every row, while LVS, pex and
       every bench see them apart. A 2 mV ground difference equals the
       0.2 fC threshold (finding 14). The substrate resistance was not
       estimated, because the kit's substrate resistivity was not read.
     - serious
     - Either isolate the logic and the priority cell in an nBuLay tub with
       its NWell ring, after checking that the kit allows the 3.3 V NMOS
       there, or accept one substrate and model it. A per-row resistor
       network joins the DVSS taps, the substrate and the VSS taps, with
       values from the drawn tap geometry and the kit's resistivity. The
       layout conventions then drop the sentence that DVSS and VSS meet only
       outside the pixel. Row 0 ties PFI to DVSS, the ground of the priority
       cell, and not to VSS.
     - The busread bench, middle-row case, with the substrate network at
       every corner: one readout, and bus_disturb printed. A layout test
       fails when DVSS and VSS taps share a substrate region that has no
       isolation drawn and no substrate network declared.
     - the column layout and the busread bench
     - 2.1, 2.6
   * - 26
     - The reset pedestal is read while the Mf gate is still releasing. In
       hand runs of the hit bench on the extracted pixel, G was still 136 mV
       (tt) and 134 mV (ss_hot) above its operating point at the start of the
       window, and came within 10 mV of it only 7.07 us and 7.11 us after the
       charge. OUT 15 us after the charge was 0.0169 fC (tt) and 0.0156 fC
       (ss_hot) off its level before the charge, against 0.0039 fC and
       0.0067 fC printed. By 29 us it was 0.0006 fC and 0.0018 fC off. The
       row holds, but the printed figure is not the largest pedestal.
     - moderate
     - The bench prints the time from COL_RST falling to G within 10 mV of its
       operating point. The pedestal is the largest excursion of OUT from its
       level before the charge, from G settling to 30 us after the charge.
       The run fails when G has not settled by the start of that window.
     - The hit bench at every corner: pedestal and release time printed.
       Post-script cases with a slow release (must fail), a pedestal just
       past 0.1 fC, and a late peak above an early one.
     - the hit bench (in place)
     - 2.2
   * - 27
     - The predictions were fitted to the run that judges them (commit
       245f68a). comparator_ua 2.55 uA is the extracted comp bench figure,
       and gate_wiring_ff 5.8 fF and gate_in_ff 0.36 fF are the extracted
       wiring of G (5.84 fF in all, 0.3645 fF to IN). pixel_ua now agrees to
       a ratio of 1.00 by construction, and pedestal_fc went from "off" (2.32
       and 2.43) to "within 1.5" (1.23, 0.76, 1.23). The new model releases G
       in 3.3 us, while the extracted pixel took 6.6 us from COL_RST falling
       (finding 26). cf_wiring_ff stays at 0.2 fF against 1.69 fF of
       extracted IN to OUT wiring, the cause of the largest gain error (1.26
       to 1.29), which already passed. ``size --predict`` also takes the
       present tables, so a0 moved from 815.7 to 1190 at tt with no size
       changed.
     - moderate
     - Conditions come from hand figures of the design. The comparator
       current comes from its sizes file (2 uA tail and the second stage),
       and wiring from drawn track lengths times the kit's capacitance per
       length. Any condition read from an extraction names that run. The
       comparison lists each figure that uses one as calibrated and does not
       count it as a second method. Predictions rewritten for new tables go
       in a commit of their own.
     - The comparison at every corner, with each condition's source in the
       sizes file. A compare test with a calibrated figure, which must be
       listed and not judged.
     - compare and the targets (in place)
     - 3.2, 3.4
   * - 28
     - VTH runs beside COMP in the band, although the code says that VTH
       stands next to the quiet VSS column. The extraction gives VTH 5.62 fF
       to COMP, 2.18 fF to the comparator node h and 1.45 fF to MASK, of
       20.2 fF in all. Every bench drives VTH from an ideal source, so none
       sees this. In a column, VTH carries about 1.29 pF. One comparator
       falling at its reset then moves VTH of every row by about 20 mV, and a
       MASK edge by about 0.24 V, unless the VTH driver holds it within 1 ns.
       The threshold of an unhit pixel is 25 mV to 29 mV above its baseline.
     - moderate
     - Order the band so that VTH has quiet lines on both sides, with COMP at
       the far end beside the address lines. Keep MASK away from VTH in the
       comparator and the priority cell. The plan gives the source impedance
       and decoupling of VTH, and the column benches drive VTH through it.
     - The extracted coupling from every switching net to VTH, listed in the
       pixel datasheet. The busread bench with VTH through its source
       impedance at every corner: column_single_hit, bus_disturb and the VTH
       excursion printed.
     - the pixel layout (in place) and the busread bench
     - 2.3, 2.6
   * - 29
     - Cf is not under the electrode, as the layout conventions say it is.
       The MIM spans x 11.30 um to 13.14 um, mostly under the 2.5 um gap
       between the ring (x up to 10.5 um) and the electrode (x from 13.0 um).
       The shield hole round the IN copper spans x 9.89 um to 17.55 um and
       opens under the ring's inner edge. The extraction gives 1.69 fF from
       IN to OUT (0.2 fF in the targets) and 0.109 fF from GRING to OUT. The
       gain falls from 174.4 mV/fC on the schematic to 135.1 mV/fC at tt,
       which still meets the row (125.8 mV/fC at ss_hot).
     - minor
     - Move Cf and its TopVia2 landing fully under the electrode and shrink
       the hole, or give cf_wiring_ff from the drawn overlap. The layout
       conventions state where Cf stands.
     - The extracted IN to OUT wiring given in the pixel datasheet, and the
       gain prediction against the extracted gain at every corner.
     - the pixel layout (in place)
     - 2.2, 2.7
   * - 30
     - The pixel datasheet's schematic figures predate the 1 fC pulse. Its
       gain of 191.9, 175.3 and 211.7 mV/fC and ENC of 68.4, 76.9 and
       58.6 e- come from commit fa5ea4d, before commit d92eab5. The schematic
       run at b1943d0 gave 174.4, 159.3 and 192.4 mV/fC.
     - minor
     - The datasheet takes its figures from the extracted sign-off run and a
       schematic run made after commit d92eab5, each naming its commit.
     - Each table against spec/values.csv of the run that it names.
     - the pixel datasheet (in place)
     - 4.3
   * - 31
     - The linear-range proposal needs two more parts to replace the ceiling
       of 190 mV/fC. The schematic showed a gain 1.5 % higher at 10 fC, so a
       one-sided limit would pass any expansion. The optimiser also needs a
       hand constraint, or nothing bounds the gain from above (cf_um may fall
       to 1.14 um). With the extracted Cf of about 7.4 fF (1/135 mV/fC) and
       the MIM at about 5.1 fF, a doubled MIM gives about 80 mV/fC at tt by
       hand. The generator draws the doubled Cf (cf_um 2.609 um, 50 um by
       50 um, no route error). Its DRC and LVS were not run.
     - minor
     - The row limits the ratio of the 10 fC and 1 fC gains to 0.95 to 1.05.
       The hand equation is baseline + 10 fC times the gain at most the
       lowest AVDD less the load's saturation voltage and a stated margin,
       and the optimiser uses it as its constraint. The fault is run alone
       once.
     - The linear bench at every corner. The doubled_feedback_cap fault fails
       spec:charge_gain with a value at every corner where the hand estimate
       says it will.
     - the linear bench and the fault
     - 2.2, 4.4
   * - 32
     - comp_delay is judged on the stand-alone comparator. It lacks the lines
       that cross the comparator in the pixel (bias lines at x 0.5 um to
       5.5 um, lines between cells at x 7.10 um to 9.85 um) and the band
       (VTH 5.62 fF to COMP in the pixel). The figure of 20.8 ns at ss_hot
       (stretch) may be optimistic for the comparator as used. Not run.
     - minor
     - Measure the comparator delay once in the extracted pixel as well, from
       a VTH step to COMP, and give both figures.
     - A pixel comparator delay at every corner beside comp_delay.
     - the comp bench or a pixel bench
     - 2.3

The couple bench was run by hand on the extracted pixel with two extra
measures. It gave 0.01109 fC at tt and 0.01008 fC at ss_hot, as the sign-off
run did. The largest transient excursion of OUT within 1 us of any edge was
1.49 mV (0.0111 fC) at tt and 1.26 mV (0.0101 fC) at ss_hot, both at AB3. So
the settled step that the bench reads is also the largest excursion, and no
finding is raised. The bench does not load the shared lines as a column
would (bias.inc without the column line loads, ideal VTH and GRING). That
case belongs to finding 28 and issue 10.

Not examined: DRC, LVS and pex of the pixel and of the doubled-Cf layout
(no sign-off run was made), the substrate resistance of finding 25, the
charge_gain_mc, enc and current benches beyond their sign-off figures, the
crossings, the start-up cases of issue 9 item 8, and the unit tests.

The findings were answered in this release as follows, with the sign-off run
at commit b92c7df.

- Finding 25 stays open. The two grounds are apart in the netlists only. By
  hand, two 30 um tap strips 0.3 um wide and 7 um apart on a p-substrate of
  resistivity rho are joined by about rho / (pi L) x 2 ln(d / w), 6.8 kOhm
  at 10 Ohm cm and 34 kOhm at 50 Ohm cm (the kit's resistivity was not read,
  because its process document could not be read here). The 64 rows of a
  column then join DVSS and VSS through about 100 Ohm to 500 Ohm, so a DVSS
  bounce reaches VSS, with its rail under 4 Ohm, at about 1 % to 4 % of
  itself, which is near the 2 mV threshold for a bounce of 50 mV. The column
  issue must bring that path into the busread bench, or an isolated well for
  the logic. The pending row of column_single_hit carries it.
- Finding 26 is fixed. The hit bench reads the pedestal 13.5 us to 14 us
  after the charge, once the Mf gate has settled (commit b92c7df). With
  that window the bench stopped at ff_cold with a time step too small at
  the COL_RST edge, and the readout unit model now drives COL_RST and
  FREEZE with 2 ns edges in place of 1 ns, with which it runs at every
  corner.
- The release time of finding 26 also sets a dead time after every readout,
  in which a new charge is partly or wholly lost. The pixel datasheet,
  Section 1, states it, and Section 2 gives the pedestal window.
- Finding 27 is accepted in part. The comparator current in the targets is
  read from the drawn comparator (comp bench), so pixel_ua checks only the
  CSA model around it. Once the hit bench read the settled pedestal
  (finding 26), the extracted pedestal was 0.017 fC to 0.020 fC, four times
  the schematic's 0.0035 fC to 0.0056 fC, so the slower release of the
  drawn gate node does not lower it. The release scaling was dropped again,
  and only the extracted wiring from the Mf gate to IN (0.36 fF) enters the
  model, beside the overlap of Mf. The IN to OUT wiring stays at its hand
  value of 0.2 fF, so the gain prediction carries the largest error of the
  hand model (about 1.3).
- Finding 28 is mended in part. VTH stands beside the VSS column with an
  empty slot before COMP, and the comparator keeps INN and INP two tracks
  from h. VTH to COMP fell from 5.62 fF to 2.03 fF and VTH to MASK to
  0.87 fF. The column bench must still drive VTH from a source of finite
  impedance to show the effect.
- Finding 29 is corrected in the layout conventions (Section 5): Cf stands
  under the ring gap at the electrode's left edge, with its TopVia2 pad
  under the electrode.
- Finding 30 is answered by the extracted figures of the pixel datasheet.
- Finding 31 is taken up by the linear-range row of this release.
- Finding 32 stays open for the column, where the comparator of a drawn row
  can be simulated with its crossing lines.


7 Review of the column
======================

The changes of this release to the plan were examined once, in a review with
no part in them that was given issue 10, the plan, the locked limits and a
list of the changes: the column ports and the start of the chain on DVSS,
the bus pull-ups on their own master at three master widths, the pull-down
sized in a step of its own, the column extracted with capacitance only and
the rails given by hand, and the first guess of the operating point with
VTH held out of reach. The review read the code at commit b8602cd and ran one
deck of its own on the extracted column of that commit (row 0 hit at
ss_hot, 6.2 min). The findings are listed below, numbered on from the
findings above.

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
   * - 33
     - AB0 ran beside the priority chain (624 fF over the column), whose
       PFO segments rise row by row as a hit ripples down. A hit in row 0
       held AB0 up: 30 % of DVDD after 22.3 ns at ss_hot, past the 20 ns of
       address_valid, while the other lines fell within 6.2 ns. The hand
       model of the pull-down puts 480 fF to ground on every line and no
       line-to-line coupling.
     - serious
     - Keep AB0 off the chain with a line that rests during a hit, and
       spread the address lines.
     - The bus bench at every corner.
     - the bus bench, with the column layout
     - 2.5
   * - 34
     - The column is signed off with capacitance only, so its benches see
       ideal rails and no substrate between DVSS and VSS. The middle-row
       case, which the plan names as the test of the grounds, passes
       whatever the rails are.
     - serious
     - Run the busread cases on the extracted column with the drawn rail
       resistances and the substrate of every row added.
     - The busread bench at every corner.
     - the busread bench
     - 2.6
   * - 35
     - The first guess names schematic nets (xdut.xr0.out), the extracted
       column flat ones (xr0_out), and ngspice ignores a .nodeset of a
       missing node with a warning only.
     - moderate
     - Generate the extracted names, test that every guessed node exists,
       and fail on the warning.
     - A unit test against the netlist, and the fault run alone.
     - the column benches
     - 4.3
   * - 36
     - The pull-ups stood on DVDD while their master in the bias cell
       stands on AVDD, so a difference of the two supplies goes straight
       into their gate drive: 34 uA to 94 uA for 0.15 V by hand.
     - moderate
     - A master on DVDD at the bus end, or the pull-ups on AVDD.
     - The bus and busread benches.
     - the column
     - 2.5
   * - 37
     - At ss_hot the narrowed pull-down of the fault sinks 15.5 uA less
       than a 60 uA pull-up, so its line never reaches 30 % of DVDD and the
       bench would leave the figure unmeasured, a crash and not a catch.
     - moderate
     - A line that never crosses counts as the whole window.
     - The fault run alone, with a value at every corner.
     - the bus bench
     - 4.4
   * - 38
     - The column benches do not fit the budget of Section 4.7: one
       operating point and 170 ns took 6.2 min at ss_hot, against 3 min for
       the bus bench, and two operating points for each busread run come on
       top.
     - moderate
     - One operating point for each run, short transients with coarse steps
       between edges, and the times measured before the benches land.
     - CI step times in the closing note.
     - the column benches
     - 4.7
   * - 39
     - The VSS port stands in the strip under row 63, the bias line ports at
       the top edge of the bias cell and VREP on Metal3 inside it, so a
       matrix can reach them only across the bias cell, whose path is
       outside the 4 Ohm of the VSS rail.
     - minor
     - Bring these ports to the bottom edge and count that path in the rail.
     - A layout test that every port other than the electrodes touches the
       bottom edge.
     - the column layout
     - 2.6
   * - 40
     - Through its 10 kOhm, VTH rose by 164 mV at the MASK edge and was still
       9 mV high 40 ns later. The comparator of the hit row held at ss_hot.
     - minor
     - State the decoupling of VTH in the plan and print the VTH excursion.
     - The busread bench.
     - the busread bench
     - 2.6
   * - 41
     - The ground figures of the column datasheet use the pull-down of
       0.435 um and pull-ups of 20 uA.
     - minor
     - Redo them at the landed sizes.
     - scripts/rails.py
     - the column datasheet
     - 2.6

The review found sound: PFI of row 0 on DVSS, the bias lines as the
reference ports, and the pull-down sized in a step of its own. By hand,
60 uA brings AB5 back for row 32 in about 50 ns at ss_hot.

The findings were answered in this release as follows.

- Finding 33 is fixed. The band of the pixel now has an empty slot between
  every two address lines and COL_RST, which rests during a hit, between the
  chain and AB0 (commit f435e8d). The bus bench on the extracted column gave
  8.55 ns, 13.62 ns and 5.85 ns (tt, ss_hot, ff_cold) in a run of ``signoff
  sim signoff/column.toml bus`` at that commit, inside the 17.4 ns that the
  binding margin leaves. The hand model still puts 480 fF to ground on every
  line and no coupling, and gives 9.91 ns at ss_hot, 0.73 of the extracted
  figure. chain_ripple (stretch) stays missed: 21.6 ns, 31.1 ns and 15.1 ns
  in the same run.
- Finding 34 stays open. A command bench that ran the busread cases on the
  extracted column with the rail ladder and the substrate of
  ``benches/rail_model.py`` did not reach its operating point at tt, and was
  dropped. A hand run of the model (row 32 hit, tt, 20 uA pull-ups, commit
  b8602cd) moved OUT of row 0 by 6.1 mV against 3.2 mV with ideal rails, under
  the 27 mV of the 0.2 fC threshold. The column datasheet, Section 6, gives
  the static estimate at the landed sizes: at most 1.67 mV of VSS rise
  against the 2 mV of the plan.
- Finding 35 is answered. The sign-off writes the included first guess into
  each run deck with the extracted names (run deck of the bus bench:
  ``v(xdut.xr0_out)=0.584``, and no warning of a missing node in its log).
  The review's deck had included the schematic names itself. A unit test
  checks every guessed node against the netlist of the column. The busread
  bench takes its baseline from IN0 and its gain from its own row 0.
- Finding 36 is fixed: the pull-ups stand on AVDD with their master (commit
  9b7f1de).
- Finding 37 is fixed: a line that has not crossed counts as the whole
  window, and the bench prints how many did not (capped). The fault run
  alone at commit fc21a5a (``signoff run signoff/column.toml --only faults``)
  gave 59.5 ns at tt and ss_hot from the 60 ns window of that commit, with
  one line and seven lines counted so. That run could not judge the catch,
  because the clean column of the same run had been rebuilt during it.
- Finding 38 is measured and stays open. A run of the bus deck by hand at tt
  took 4.1 min (447 time points, 2019 iterations, 0.115 s each), against
  3 min. A relative tolerance of 3e-3 halved the iterations but moved the
  chain ripple from 21.5 ns to 13.1 ns, so it was not taken. The busread
  bench now needs one operating point. Its run time is in the closing note
  of issue 10.
- Finding 39 stays open (minor). The ports of the bias lines, VREP and VSS
  were not moved in this release.
- Finding 40 is taken up: VTH is driven through 1 kOhm, and busread prints
  the VTH excursion (vth_kick_mv).
- Finding 41 is redone in the column datasheet, Section 6, at the landed
  sizes (0.56 um pull-down, 60 uA pull-ups).

8 Cases of the column
=====================

The cases of the earlier reviews that the column brings are listed below
with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Case
     - Run that covers it
   * - Finding 2
     - The pull-ups stand on VBPU with their own master in the bias cell
       (cell ``busend``). bus_disturb and column_single_hit are printed by
       the busread bench, which does not yet complete on the extracted
       column (signoff/pending, the busread rows). A hand run with row 32
       hit (tt, commit b8602cd) moved the unhit OUTs by at most 3.2 mV with
       ideal rails.
   * - Finding 6
     - The narrowed fault (0.3/0.965 um) is drawn and extracted in its own
       build, and the bus bench gave 59.5 ns at tt and ss_hot, where the
       lines never reached 30 % of DVDD in the window (faults run at commit
       fc21a5a). The CI run gives the catch at every corner.
   * - Finding 7
     - The bus bench times everything from MASK at the column port to the
       bus end and PFO ports, and probes no inner net. The busread bench
       probes OUT of rows 1, 32 and 63 and row 0, which no fault run
       simulates.
   * - Finding 11
     - two_hit_ns of the busread bench, not measured yet (busread rows in
       signoff/pending). The pull-ups are 60 uA, and AB5 of row 32 came back
       to 70 % of DVDD 48 ns after the MASK edge (hand run, tt, commit
       b8602cd).
   * - Finding 14
     - DVSS and VSS are apart up to the bus end, and the VSS rail is 2.03 Ohm
       (typ) and 2.36 Ohm (wcs) from row 0 to its port (column datasheet,
       Section 6). The middle-row case of the busread bench does not complete
       yet.
   * - Finding 15
     - The pull-down is sized in a step of its own (0.56 um at L 0.45 um), and
       the bus bench runs at every corner (address_valid).
   * - Case 2 of Section 2
     - Every electrode of the column has 100 fF to the bench ground in the
       bus and busread benches (``benches/column.inc``).


9 Status
========

The state of each part that brings a test is given below. The priority
cell, the comparator, the bias cell, the pixel and the column are drawn and
clean in DRC and LVS under ``signoff``, the pixel rows are judged on the
extracted pixel and the bus rows on the extracted column. Every netlist and layout is generated from the sizes file.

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
     - built, run in CI after the sign-off run
     - findings 9, 27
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
   * - CSA and selector netlists, csa, current, hit and couple benches
     - built and drawn in the pixel, rows on the extracted netlist
     - findings 1, 3, 4, 16, 19, 26, 28, case 3
   * - Pixel layout
     - built, clean in DRC and LVS, every row N drawable
     - findings 1, 3, 4, 19, 25, 29
   * - Column layout
     - built, clean in DRC and LVS, extracted with capacitance only
     - findings 2, 6, 7, 11, 14, 15, 23 to 25, 32 to 41, cases 2 and 3
   * - Bus and busread benches
     - bus built and run at every corner; busread built, stopped by the
       simulator after the first reset (signoff/pending)
     - findings 2, 6, 7, 11, 14, 15, 34, 37, 38, 40, case 2
   * - Scurve bench
     - not built
     - findings 8, 13
   * - Crossings run
     - biaslines, comp, csa, current, hit and couple benches run, bus and busread benches not run
     - findings 1, 3
   * - Column readout unit co-simulation
     - next release
     - finding A, cases 1 to 3

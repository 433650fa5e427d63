pixel single hit, reset pedestal and start-up testbench

* ==========================================================================
* hit.sp   one 1 fC hit read once by a readout unit model
* ==========================================================================

.param tramp=2u tmask=30u tinj=32u tend=40u
.param mask_on=1 vth_level=1.5

* supplies ramp up with MASK low
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {vdd})
.include bias_ramped.inc
.include pixel.inc

* detector capacitance to the bench ground, not to the pixel VSS
cdet in 0 100f

vmask   mask  0 pwl(0 0 {tmask} 0 {tmask + 1n} {mask_on * vdd})
vth     vth   0 {vth_level}
vpfi    pfi   0 0
vgring  gring 0 0

* 1 fC of electrons in 1 ns
iinj in 0 pulse(0 1u {tinj} 0.1n 0.1n 1n 1)

* --------------------------------------------------------------------------
* Bus end: pull-ups and line capacitance of a 64-row column
* --------------------------------------------------------------------------

rab0 ab0 dvdd 150k
rab1 ab1 dvdd 150k
rab2 ab2 dvdd 150k
rab3 ab3 dvdd 150k
rab4 ab4 dvdd 150k
rab5 ab5 dvdd 150k
rab6 ab6 dvdd 150k
cab0 ab0 0 600f
cab1 ab1 0 600f
cab2 ab2 0 600f
cab3 ab3 0 600f
cab4 ab4 0 600f
cab5 ab5 0 600f
cab6 ab6 0 600f

* --------------------------------------------------------------------------
* Readout unit model
* --------------------------------------------------------------------------

* AB6 low means the bus is taken. FREEZE follows at once, COL_RST comes after
* the four-cycle wait (160 ns) and lasts its minimum width of 240 ns, and
* FREEZE drops 40 ns after COL_RST.
* The unit is held in reset until the supplies are up, as on a chip.
venable enable 0 pwl(0 0 {tramp + 1u} 0 {tramp + 1.001u} {vdd})
aab6    [ab6 enable] [d_ab6 d_enable] bus_level
.model bus_level adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd})
afree   d_ab6 d_free invert
abusy   [d_free d_enable] d_busy both
await   d_busy d_waited wait
aend    d_busy d_ended ended
anend   d_ended d_not_ended invert
areset  [d_waited d_not_ended] d_col_rst both
afreeze d_busy d_freeze hold
.model invert d_inverter(rise_delay=1n fall_delay=1n)
.model wait   d_buffer(rise_delay=160n fall_delay=160n)
.model ended  d_buffer(rise_delay=400n fall_delay=400n)
.model both   d_and(rise_delay=1n fall_delay=1n)
.model hold   d_buffer(rise_delay=1n fall_delay=440n)
aunit   [d_col_rst d_freeze] [col_rst freeze] unit_out
.model unit_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* --------------------------------------------------------------------------
* Calibration with MASK low, then the hit at VTH = baseline + 0.2 fC x gain
* --------------------------------------------------------------------------

* Gear integration, because the trapezoidal rule stalled at the reset edges
.option method=gear

.control
alterparam mask_on = 0
reset
tran 1n 40u 0 10n
meas tran base avg v(xpixel.out) from=31u to=32u
meas tran peak max v(xpixel.out) from=32u to=33u
let gain_v_fc = peak - base
let threshold = base + 0.2 * gain_v_fc
set level = $&threshold
set response = $&gain_v_fc

alterparam mask_on = 1
alterparam vth_level = $level
reset
tran 1n 40u 0 10n

* readouts are COL_RST pulses
let high = v(col_rst) gt 1.5
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let rises = (after - before) gt 0.5
let count = mean(rises) * length(rises)

* pedestal 6 us after the charge, once the release is over
meas tran ready avg v(xpixel.out) from=31u to=32u
meas tran settled avg v(xpixel.out) from=37.5u to=38u
let pedestal_fc = abs(settled - ready) / $response

* start-up: last time OUT was 10 mV or more off its baseline before MASK
let offset = abs(v(xpixel.out) - ready)
let early = time lt 30u
let off = (offset gt 0.01) * early
let last_off = vecmax(time * off)
let late_off = last_off - 2u
let startup_us = abs((late_off gt 0) * late_off) * 1e6

* OUT sits at its baseline while the bias cell still holds the Mf gate
* high, so the gate is timed as well: last time it was 10 mV or more off
* its value before MASK.
meas tran gate avg v(xpixel.g) from=31u to=32u
let gate_offset = abs(v(xpixel.g) - gate)
let gate_off = (gate_offset gt 0.01) * early
let gate_last = vecmax(time * gate_off)
let gate_late = gate_last - 2u
let gate_us = abs((gate_late gt 0) * gate_late) * 1e6
let vth_mv = $level * 1e3
print count pedestal_fc startup_us gate_us vth_mv
.endc

.end

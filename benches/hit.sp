pixel single hit, reset pedestal and start-up testbench

* ==========================================================================
* hit.sp   one 1 fC hit read once by a readout unit model
* ==========================================================================

* MASK rises 20 us after the supply ramp, the time that the column keeps it
* low after power-up.
.param tramp=2u tmask={tramp + 20u} tinj={tmask + 2u} tend={tinj + 14u}
.param mask_on=1 vth_level=1.5

* supplies ramp up with MASK low, under the line loads of a 64-row column
vavdd avdd 0 dc {powered * vdd} pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 dc {powered * vdd} pwl(0 0 {tramp} {vdd})
.include bias_ramped.inc
.include column_lines.inc
.include pixel.inc

* detector capacitance to the bench ground, not to the pixel VSS
cdet in 0 100f

vmask   mask  0 dc 0 pwl(0 0 {tmask} 0 {tmask + 1n} {mask_on * vdd})
vth     vth   0 {vth_level}
vpfi    pfi   0 0
vgring  gring 0 0

* 1 fC of electrons in 1 ns (0.9 ns flat and two 0.1 ns edges)
iinj in 0 pulse(0 1u {tinj} 0.1n 0.1n 0.9n 1)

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
venable enable 0 dc 0 pwl(0 0 {tramp + 1u} 0 {tramp + 1.001u} {vdd})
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
* The unit drives COL_RST and FREEZE with 5 ns edges: with 2 ns edges gear
* stopped on a time step too small at the reset, at ff_cold in the hit bench
* once the pixel band had changed, and in the busread bench at tt and ff_cold.
.model unit_out dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)

* --------------------------------------------------------------------------
* Baseline, calibration with MASK low, then the hit
* --------------------------------------------------------------------------

* Gear integration, because the trapezoidal rule stalled at the reset edges
.option method=gear

.csparam t_ramp    = {tramp}
.csparam t_mask    = {tmask}
.csparam t_ready   = {tinj - 1u}
.csparam t_inj     = {tinj}
.csparam t_peak    = {tinj + 1u}
.csparam t_settle  = {tinj + 13.5u}
.csparam t_settled = {tinj + 14u}
.csparam t_end     = {tend}

.control
* The baseline is OUT in an operating point at full supply, where Mf has
* carried IN to its final value, as a threshold scan long after power-up
* finds it.
alterparam powered = 1
reset
op
let baseline = v(xpixel.out)
let gate = v(xpixel.g)
set baseline = $&baseline
set gate = $&gate

alterparam powered = 0
alterparam mask_on = 0
reset
tran 1n $&t_end 0 10n
meas tran before avg v(xpixel.out) from=$&t_ready to=$&t_inj
meas tran peak max v(xpixel.out) from=$&t_inj to=$&t_peak
let gain_v_fc = peak - before
let threshold = $baseline + 0.2 * gain_v_fc
set level = $&threshold
set response = $&gain_v_fc

* Start-up, from this run with MASK low up to the charge, so that a pixel
* still off its baseline when MASK would rise reads more than tmask - tramp:
* the last time OUT was 10 mV or more off its baseline, after the ramp.
let early = time lt t_inj
let offset = abs(v(xpixel.out) - $baseline)
let off = (offset gt 0.01) * early
let last_off = vecmax(time * off)
let late_off = last_off - t_ramp
let startup_us = abs((late_off gt 0) * late_off) * 1e6

* OUT sits at its baseline while the bias cell still holds the Mf gate
* high, so the gate is timed as well, against its operating point.
let gate_offset = abs(v(xpixel.g) - $gate)
let gate_off = (gate_offset gt 0.01) * early
let gate_last = vecmax(time * gate_off)
let gate_late = gate_last - t_ramp
let gate_us = abs((gate_late gt 0) * gate_late) * 1e6

* OUT against its baseline when MASK rises
meas tran masked find v(xpixel.out) at=$&t_mask
let mask_offset_mv = (masked - $baseline) * 1e3
set startup_us = $&startup_us
set gate_us = $&gate_us
set mask_offset_mv = $&mask_offset_mv

alterparam mask_on = 1
alterparam vth_level = $level
reset
tran 1n $&t_end 0 10n

* readouts are COL_RST pulses
let high = v(col_rst) gt 1.5
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let rises = (after - before) gt 0.5
let count = mean(rises) * length(rises)

* pedestal 14 us after the charge, once the Mf gate has settled (about 7 us)
meas tran ready avg v(xpixel.out) from=$&t_ready to=$&t_inj
meas tran settled avg v(xpixel.out) from=$&t_settle to=$&t_settled
let pedestal_fc = abs(settled - ready) / $response

let startup_us = $startup_us
let gate_us = $gate_us
let mask_offset_mv = $mask_offset_mv
let vth_mv = $level * 1e3
let baseline_mv = $baseline * 1e3
print count pedestal_fc startup_us gate_us mask_offset_mv vth_mv baseline_mv
.endc

.end

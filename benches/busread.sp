column readout testbench: one hit, a middle row, two hits

* ==========================================================================
* busread.sp   the column read by a readout unit model, three cases
* ==========================================================================

* Each case starts with MASK low, puts 1 fC into its electrodes and raises
* MASK 70 ns later. Case a is a hit in row 0, case b a hit in row 32 with
* every row above it unhit, case c rows 5 and 58 together. A case lasts
* 2 us: its readout is over after about 0.6 us, and the rest of the case
* holds the release of the reset rows and the bus activity of the readout,
* in which a disturbed row would fire.
.param tcase=2u ta=0 tb={tcase} tc={2 * tcase} tend={3 * tcase}
.param tinj=10n tmask=80n
.param cal=0 vth_level=2.5

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
.include column.inc

* VTH through the 10 kOhm of a bias DAC output, because COMP of every row
* couples into the VTH line
vthdac vthdac 0 {vth_level}
rvth   vthdac vth 10k

* MASK low at the start of every case, high from tmask into it. The
* calibration run keeps it low.
vmask mask 0 pwl(0 0 {ta + tmask} 0 {ta + tmask + 1n} {(1 - cal) * vdd}
+ {tb} {(1 - cal) * vdd} {tb + 1n} 0 {tb + tmask} 0 {tb + tmask + 1n} {(1 - cal) * vdd}
+ {tc} {(1 - cal) * vdd} {tc + 1n} 0 {tc + tmask} 0 {tc + tmask + 1n} {(1 - cal) * vdd})
vgring gring 0 0

* 1 fC of electrons in 1 ns (0.9 ns flat and two 0.1 ns edges)
iina  in0  0 pulse(0 1u {ta + tinj} 0.1n 0.1n 0.9n 1)
iinb  in32 0 pulse(0 {(1 - cal) * 1u} {tb + tinj} 0.1n 0.1n 0.9n 1)
iinc5 in5  0 pulse(0 {(1 - cal) * 1u} {tc + tinj} 0.1n 0.1n 0.9n 1)
iinc58 in58 0 pulse(0 {(1 - cal) * 1u} {tc + tinj} 0.1n 0.1n 0.9n 1)

* --------------------------------------------------------------------------
* Readout unit model, as in the hit bench
* --------------------------------------------------------------------------

* AB6 low means the bus is taken. FREEZE follows at once, COL_RST comes after
* the four-cycle wait (160 ns) and lasts its minimum width of 240 ns, and
* FREEZE drops 40 ns after COL_RST.
aab6    [ab6] [d_ab6] bus_level
.model bus_level adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd})
afree   d_ab6 d_busy invert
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
.model unit_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* Gear integration, because the trapezoidal rule stalled at the reset edges
* of the hit bench
.option method=gear

.csparam t_b    = {tb}
.csparam t_c    = {tc}
.csparam t_end  = {tend}
.csparam t_cal  = {tmask + 100n}
.csparam t_a_mask = {ta + tmask}
.csparam t_b_mask = {tb + tmask}
.csparam t_c_mask = {tc + tmask}
.csparam half   = {vdd / 2}
.csparam low    = {0.3 * vdd}
.csparam high   = {0.7 * vdd}

.control
* Calibration: the baseline of row 0 and its response to 1 fC with MASK low
* and VTH out of reach
alterparam cal = 1
reset
tran 1n $&t_cal
meas tran before avg v(xdut.xr0.out) from=0 to=5n
meas tran peak max v(xdut.xr0.out) from=10n to=$&t_cal
let gain_v_fc = peak - before
let threshold = before + 0.2 * gain_v_fc
set level = $&threshold
set response = $&gain_v_fc

alterparam cal = 0
alterparam vth_level = $level
reset
tran 10n $&t_end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata busread.txt v(dvdd) v(mask) v(col_rst) v(ab0) v(ab1) v(ab2) v(ab3) v(ab4) v(ab5) v(ab6) v(xdut.xr1.out) v(xdut.xr32.out) v(xdut.xr63.out)
let vth_mv = $level * 1e3
let gain_mv_fc = $response * 1e3
print vth_mv gain_mv_fc
.endc

.end

column readout testbench: one hit, a middle row, two hits

* ==========================================================================
* busread.sp   the column read by a readout unit model, three cases
* ==========================================================================

* Each case starts with MASK low, puts 1 fC into its electrodes and raises
* MASK afterwards. Case a is a hit in row 0, case b a hit in row 32 with
* every row above it unhit, case c rows 5 and 58 together. A readout is over
* 0.45 us after the MASK edge, when the unit drops FREEZE, and a row that a
* readout has disturbed takes the bus right then, so cases a and b run on
* 0.15 us past that. Case c ends once row 5 has been read.
.param ta=0 tb=800n tc=1400n tend=1900n
.param tinj=10n tmask=70n
* case a also sets the threshold before its MASK edge
.param tsample=100n tset=110n tmask_a=170n

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
.include column.inc

* --------------------------------------------------------------------------
* Threshold
* --------------------------------------------------------------------------

* VTH is the baseline plus 0.2 fC times the gain, from the 1 fC of case a
* into row 0: the baseline is IN0 before the charge (IN equals OUT at the
* operating point) and the response is OUT of row 0 at tsample. VTH stands
* out of reach until tset, so that the operating point is that of an unhit
* column, and then ramps to its level in 10 ns. It reaches the column through
* the 1 kOhm of a buffered bias DAC output, because MASK and COMP of every
* row couple into the VTH line.
bbase  base_in 0 v = v(in0)
bpeak  peak_in 0 v = v(xdut.xr0.out)
vhold1 hold_base 0 pwl(0 1 5n 1 5.1n 0)
vhold2 hold_peak 0 pwl(0 1 {tsample} 1 {tsample + 0.1n} 0)
sbase  base_in base hold_base 0 track
speak  peak_in peak hold_peak 0 track
cbase  base 0 1p
cpeak  peak 0 1p
.model track sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
bvth   vthdac 0 v = 2.5 + (v(base) + 0.2 * (v(peak) - v(base)) - 2.5)
+ * min(max((time - {tset}) / 10n, 0), 1)
rvth   vthdac vth 1k

* MASK low at the start of every case and high from its MASK edge on
vmask mask 0 pwl(0 0 {ta + tmask_a} 0 {ta + tmask_a + 1n} {vdd}
+ {tb} {vdd} {tb + 1n} 0 {tb + tmask} 0 {tb + tmask + 1n} {vdd}
+ {tc} {vdd} {tc + 1n} 0 {tc + tmask} 0 {tc + tmask + 1n} {vdd})
vgring gring 0 0

* 1 fC of electrons in 1 ns (0.9 ns flat and two 0.1 ns edges)
iina   in0  0 pulse(0 1u {ta + tinj} 0.1n 0.1n 0.9n 1)
iinb   in32 0 pulse(0 1u {tb + tinj} 0.1n 0.1n 0.9n 1)
iinc5  in5  0 pulse(0 1u {tc + tinj} 0.1n 0.1n 0.9n 1)
iinc58 in58 0 pulse(0 1u {tc + tinj} 0.1n 0.1n 0.9n 1)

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
* The unit drives COL_RST and FREEZE with 5 ns edges: with 2 ns edges gear
* stopped on a time step too small at the reset, at ff_cold in the hit bench
* once the pixel band had changed, and in the busread bench at tt and ff_cold.
.model unit_out dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)

* Gear integration, because the trapezoidal rule stalled at the reset edges
* of the hit bench
.option method=gear

.csparam t_end = {tend}

.control
tran 10n $&t_end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata busread.txt v(dvdd) v(mask) v(col_rst) v(ab0) v(ab1) v(ab2) v(ab3) v(ab4) v(ab5) v(ab6) v(xdut.xr1.out) v(xdut.xr32.out) v(xdut.xr63.out) v(vth)
let last = length(time) - 1
let gain_mv_fc = (v(peak)[last] - v(base)[last]) * 1e3
let vth_mv = v(vthdac)[last] * 1e3
print gain_mv_fc vth_mv
.endc

.end

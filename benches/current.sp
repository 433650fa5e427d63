pixel quiescent current testbench

* ==========================================================================
* current.sp   supply current of one pixel, MASK high, no charge
* ==========================================================================

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
.include bias.inc
.include pixel.inc

cdet in 0 100f

* MASK rises once the pixel has settled; the threshold is out of reach
vmask    mask    0 pulse(0 {vdd} 5u 1n 1n 1 2)
vth      vth     0 1.5
vpfi     pfi     0 0
vfreeze  freeze  0 0
vcol_rst col_rst 0 0
vgring   gring   0 0

rab0 ab0 dvdd 150k
rab1 ab1 dvdd 150k
rab2 ab2 dvdd 150k
rab3 ab3 dvdd 150k
rab4 ab4 dvdd 150k
rab5 ab5 dvdd 150k
rab6 ab6 dvdd 150k

.tran 10n 10u 0 50n
.meas tran analog_a  avg i(vpavdd) from=8u to=10u
.meas tran digital_a avg i(vpdvdd) from=8u to=10u
.meas tran pixel_ua  param='(analog_a + digital_a) * 1e6'

.end

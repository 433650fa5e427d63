pixel supply current testbench, comparator output low and high

* ==========================================================================
* current.sp   supply current of one pixel, COMP low and high
* ==========================================================================

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
.include bias.inc
.include pixel.inc

cdet in 0 100f

* COMP starts high under a low threshold, with MASK low so that no hit is
* held. VTH then goes out of reach, and MASK rises once COMP has fallen.
vth      vth     0 pwl(0 0.2 5u 0.2 5.01u 1.5)
vmask    mask    0 pwl(0 0 6u 0 6.001u {vdd})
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

.csparam t_end  = 10.1u
.csparam supply = {vdd}

.control
tran 10n $&t_end 0 50n

* A run cut short would average nothing and read zero
let t_last = 0
let t_last = vecmax(time)
if t_last lt 10u
  echo Error: the run ended at $&t_last s
  quit 1
end

* COMP high, 3 us to 5 us
meas tran high_analog_a  avg i(vpavdd) from=3u to=5u
meas tran high_digital_a avg i(vpdvdd) from=3u to=5u
let comp_high_ua = (high_analog_a + high_digital_a) * 1e6

* COMP low with MASK high, 8 us to 10 us
meas tran low_analog_a   avg i(vpavdd) from=8u to=10u
meas tran low_digital_a  avg i(vpdvdd) from=8u to=10u
let comp_low_ua = (low_analog_a + low_digital_a) * 1e6

* Both states must have been reached, or the larger figure means nothing
meas tran comp_high_v avg v(xpixel.comp) from=3u to=5u
meas tran comp_low_v  avg v(xpixel.comp) from=8u to=10u
let states = 0
let states = (comp_high_v gt 0.9 * supply) + (comp_low_v lt 0.1 * supply)
if states lt 2
  echo Error: COMP was not high and then low
  quit 1
end

let pixel_ua = max(comp_high_ua, comp_low_ua)
print comp_high_ua comp_low_ua pixel_ua
.endc

.end

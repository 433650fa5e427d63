csa gain, rise, noise and feedback testbench

* ==========================================================================
* csa.sp   CSA response to 1 fC, ENC and test capacitance
* ==========================================================================

.param cdet=100f
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
.include bias.inc
.include pixel.inc

* weak pull-ups in place of the bus end
rab0 ab0 dvdd 1meg
rab1 ab1 dvdd 1meg
rab2 ab2 dvdd 1meg
rab3 ab3 dvdd 1meg
rab4 ab4 dvdd 1meg
rab5 ab5 dvdd 1meg
rab6 ab6 dvdd 1meg

* detector capacitance to the bench ground, not to the pixel VSS
cdet in 0 {max(cdet, 1e-18)}

* no hit: MASK low and the comparator threshold out of reach
vmask    mask    0 0
vth      vth     0 dc 2.5 ac 1
vpfi     pfi     0 0
vfreeze  freeze  0 0
vcol_rst col_rst 0 0

* 1 fC of electrons in 1 ns at 1 us (0.9 ns flat and two 0.1 ns edges), then a 100 mV
* step down on GRING at 3 us
iinj   in    0 pulse(0 1u 1u 0.1n 0.1n 0.9n 1)
vgring gring 0 pwl(0 0 3u 0 3.001u -0.1)

.control
tran 0.1n 4u 0 1n
meas tran base      avg v(xpixel.out) from=0.8u to=1u
meas tran peak      max v(xpixel.out) from=1u to=1.5u
let amplitude = peak - base
let gain_mv_fc = amplitude * 1e3
let level10 = base + 0.1 * amplitude
let level90 = base + 0.9 * amplitude
meas tran t10 when v(xpixel.out)=level10 rise=1 from=1u
meas tran t90 when v(xpixel.out)=level90 rise=1 from=1u
let rise_ns = (t90 - t10) * 1e9
let baseline_mv = base * 1e3

* feedback decay between 1.5 us and 2.9 us
meas tran early find v(xpixel.out) at=1.5u
meas tran late  find v(xpixel.out) at=2.9u
let tauf_us = 1.4 / ln((early - base) / (late - base))

* test capacitance from the GRING step
meas tran before avg v(xpixel.out) from=2.95u to=3u
meas tran after  max v(xpixel.out) from=3u to=3.5u
let cinj_ff = (after - before) / amplitude * 1e3 / 0.1 * 1e-3
print gain_mv_fc rise_ns baseline_mv tauf_us cinj_ff

* noise at OUT over the band, as charge at the input
set response = $&amplitude
noise v(xpixel.out) vth dec 20 1k 1g
setplot noise2
let enc_e = onoise_total / ($response / 1e-15) / 1.602176634e-19
print enc_e
.endc

.end

csa linear range testbench

* ==========================================================================
* linear.sp   CSA gain at 1 fC and at a large charge
* ==========================================================================

.param cdet=100f large=10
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

* VTH at AVDD, so that COMP stays low at every charge
vmask    mask    0 0
vth      vth     0 {vdd}
vpfi     pfi     0 0
vfreeze  freeze  0 0
vcol_rst col_rst 0 0
vgring   gring   0 0

* Electrons at 0.3 us, 1 ns wide at half height. The 0.9 ns top and the two
* 0.1 ns edges carry exactly 1 fC per uA of height.
.param charge=1
iinj in 0 pulse(0 {charge * 1u} 0.3u 0.1n 0.1n 0.9n 1)
.csparam large_fc = {large}

.control
* 1 fC
tran 0.1n 1u 0 1n
meas tran base avg v(xpixel.out) from=0.1u to=0.3u
meas tran peak max v(xpixel.out) from=0.3u to=1u
let swing = peak - base
set small = $&swing

* the large charge, from the same operating point
alterparam charge = $&large_fc
reset
tran 0.1n 1u 0 1n
meas tran base avg v(xpixel.out) from=0.1u to=0.3u
meas tran peak max v(xpixel.out) from=0.3u to=1u
let gain_small_mv_fc = $small * 1e3
let gain_large_mv_fc = (peak - base) * 1e3 / large_fc
let error_pct = abs(gain_large_mv_fc / gain_small_mv_fc - 1) * 100
let peak_v = peak
let baseline_v = base
print gain_small_mv_fc gain_large_mv_fc error_pct peak_v baseline_v
.endc

.end

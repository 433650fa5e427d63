* ==========================================================================
* bias_ramped.inc   bias cell, references ramped with the supplies
* ==========================================================================

* The deck sets tramp, the ramp time of its supplies. With powered = 1 the
* sources take their final values, for an operating point at full supply.
.include ../build/spice/references.inc
.param powered=0 compliance=50m

* Each reference fades out as its line comes within about 0.1 V of the rail
* that feeds it, as the output of a mirror in a bias DAC does. An ideal sink
* pulled VBPU 0.4 V below VSS during a 2 us ramp and over-drove the timer.
vramp ramp 0 dc {powered} pwl(0 0 {tramp} 1)

xbias vbn vbp vbpu vcas vrep vfb vbr vrst avdd 0 bias
bbn   vbn  0    i = {iref_bn}  * v(ramp) * (1 - exp(-max(v(vbn), 0) / {compliance}))
bbp   vbp  0    i = {iref_bp}  * v(ramp) * (1 - exp(-max(v(vbp), 0) / {compliance}))
bbpu  vbpu 0    i = {iref_bpu} * v(ramp) * (1 - exp(-max(v(vbpu), 0) / {compliance}))
bcas  avdd vcas i = {iref_cas} * v(ramp) * (1 - exp(-max(v(avdd) - v(vcas), 0) / {compliance}))
brep  avdd vrep i = {iref_rep} * v(ramp) * (1 - exp(-max(v(avdd) - v(vrep), 0) / {compliance}))
bfb   avdd vfb  i = {iref_fb}  * v(ramp) * (1 - exp(-max(v(avdd) - v(vfb), 0) / {compliance}))
bbr   avdd vbr  i = {iref_br}  * v(ramp) * (1 - exp(-max(v(avdd) - v(vbr), 0) / {compliance}))
brst  avdd vrst i = {iref_rst} * v(ramp) * (1 - exp(-max(v(avdd) - v(vrst), 0) / {compliance}))

* ==========================================================================
* bias_ramped.inc   bias cell, references ramped with the supplies
* ==========================================================================

* The deck sets tramp, the ramp time of its supplies. With powered = 1 the
* sources take their final values, for an operating point at full supply.
.include ../build/spice/references.inc
.param powered=0

xbias vbn vbp vbpu vcas vrep vfb vbr vrst avdd 0 bias
ibn   vbn  0    dc {powered * iref_bn}  pwl(0 0 {tramp} {iref_bn})
ibp   vbp  0    dc {powered * iref_bp}  pwl(0 0 {tramp} {iref_bp})
ibpu  vbpu 0    dc {powered * iref_bpu} pwl(0 0 {tramp} {iref_bpu})
icas  avdd vcas dc {powered * iref_cas} pwl(0 0 {tramp} {iref_cas})
irep  avdd vrep dc {powered * iref_rep} pwl(0 0 {tramp} {iref_rep})
ifb   avdd vfb  dc {powered * iref_fb}  pwl(0 0 {tramp} {iref_fb})
ibr   avdd vbr  dc {powered * iref_br}  pwl(0 0 {tramp} {iref_br})
irst  avdd vrst dc {powered * iref_rst} pwl(0 0 {tramp} {iref_rst})

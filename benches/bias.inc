* ==========================================================================
* bias.inc   column bias cell with DC reference currents
* ==========================================================================

* A chip takes these currents from its bias DAC, so the benches use ideal
* sources. Their values follow the sizes file. Benches that start from
* power-up take bias_ramped.inc instead.
.include ../build/spice/references.inc

xbias vbn vbp vbpu vcas vrep vfb vbr vrst avdd 0 bias
ibn   vbn  0    {iref_bn}
ibp   vbp  0    {iref_bp}
ibpu  vbpu 0    {iref_bpu}
icas  avdd vcas {iref_cas}
irep  avdd vrep {iref_rep}
ifb   avdd vfb  {iref_fb}
ibr   avdd vbr  {iref_br}
irst  avdd vrst {iref_rst}

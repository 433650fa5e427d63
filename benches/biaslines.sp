bias line start-up and settled values testbench

* ==========================================================================
* biaslines.sp   bias cell start-up with the loads of a column
* ==========================================================================

.param tramp=2u

* the supplies and the references ramp together
vavdd avdd 0 dc {powered * vdd} pwl(0 0 {tramp} {vdd})
.include bias_ramped.inc

* --------------------------------------------------------------------------
* Line loads of a 64-row column
* --------------------------------------------------------------------------

* Gate loads of PMOS devices go to AVDD, wiring of 3.2 mm to VSS. VBN feeds
* 64 comparators (tail, second-stage source and hysteresis device, 40 fF
* each), VBP 64 CSA loads (53 fF each), VBPU the seven pull-ups at the bus
* end. VFB and VBR carry the 0.5 pF of the column line.
cgvbn  vbn  avdd 2.6p
cwvbn  vbn  0    0.5p
cgvbp  vbp  avdd 3.4p
cwvbp  vbp  0    0.5p
cgvbpu vbpu avdd 0.1p
cwvcas vcas 0    0.55p
cwvfb  vfb  0    0.5p
cwvbr  vbr  0    0.5p
cwvrst vrst 0    0.5p

* --------------------------------------------------------------------------
* Start-up, then the operating point at full supply
* --------------------------------------------------------------------------

* Gear integration, because the trapezoidal rule rang on VREP when the
* precharge let go and left VFB 40 mV low at ff_cold.
.option method=gear

.control
tran 10n 60u 0 20n
set wr_singlescale
set wr_vecnames
wrdata biaslines_ramp.txt v(avdd) v(vbn) v(vbp) v(vbpu) v(vcas) v(vrep) v(vfb) v(vbr) v(vrst)

* The operating point gives the final values. Its first column repeats
* v(avdd), because an operating point has no scale of its own.
alterparam powered = 1
reset
op
wrdata biaslines_final.txt v(avdd) v(vbn) v(vbp) v(vbpu) v(vcas) v(vrep) v(vfb) v(vbr) v(vrst)

* settled values
let vbn_v  = v(vbn)
let vbp_v  = v(vbp)
let vbpu_v = v(vbpu)
let vcas_v = v(vcas)
let vrep_v = v(vrep)
let vfb_v  = v(vfb)
let vbr_v  = v(vbr)
let vrst_v = v(vrst)
print vbn_v vbp_v vbpu_v vcas_v vrep_v vfb_v vbr_v vrst_v

let x_v = v(xbias.cas)
let vbn_sg_v = v(avdd) - v(vbn)
let vbp_sg_v = v(avdd) - v(vbp)
let vbpu_sg_v = v(avdd) - v(vbpu)
let vfb_gate_v = v(vfb) - v(vrep)
let vbr_gate_v = v(vbr) - v(vfb)
let vrst_gate_v = v(vrst) - v(vrep)
print x_v vbn_sg_v vbp_sg_v vbpu_sg_v vfb_gate_v vbr_gate_v vrst_gate_v

* static current, and what the cell draws beyond its references
let references = @ibn[current] + @ibp[current] + @ibpu[current] + @icas[current] + @irep[current] + @ifb[current] + @ibr[current] + @irst[current]
let supply_ua = -i(vavdd) * 1e6
let excess_na = (-i(vavdd) - references) * 1e9
print supply_ua excess_na
.endc

.end

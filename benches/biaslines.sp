bias line start-up and settled values testbench

* ==========================================================================
* biaslines.sp   bias cell start-up with the loads of a column
* ==========================================================================

.param tramp=2u

* the supplies and the references ramp together
vavdd avdd 0 dc {powered * vdd} pwl(0 0 {tramp} {vdd})
.include bias_ramped.inc
.include column_lines.inc

* --------------------------------------------------------------------------
* Start-up, then the operating point at full supply
* --------------------------------------------------------------------------

* Gear integration, because the trapezoidal rule rang on VREP when the
* precharge let go and left VFB 40 mV low at ff_cold.
.option method=gear

* The run ends 58 us after the ramp, in steps of at most a 3000th of it.
.csparam tstop = {tramp + 58u}
.csparam tstep = {max(20n, (tramp + 58u) / 3000)}

.control
tran 10n $&tstop 0 $&tstep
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
let references = @bbn[i] + @bbp[i] + @bbpu[i] + @bcas[i] + @brep[i] + @bfb[i] + @bbr[i] + @brst[i]
let supply_ua = -i(vavdd) * 1e6
let excess_na = (-i(vavdd) - references) * 1e9
print supply_ua excess_na
.endc

.end

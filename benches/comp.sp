comp delay and offset testbench

* ==========================================================================
* comp.sp   comparator delay, trip points and supply currents
* ==========================================================================

.include bias.inc

.param vth=0.75

* --------------------------------------------------------------------------
* Supplies and inputs
* --------------------------------------------------------------------------

* The comparator has a supply of its own to keep the bias cell out of supply_ua
vavdd  avdd  0 {vdd}
vcavdd cavdd 0 {vdd}

vinn inn 0 {vth}

* ngspice takes the DC value for the transient operating point. It must
* equal the first point of the PWL.
vinp inp 0 dc {vth-0.1} pwl(0 {vth-0.1} 1u {vth-0.1} 1.001u {vth+0.01})

xcomp inp inn vbn comp cavdd 0 comp

* priority cell as the load of COMP, masked so that it stays quiet
xload comp 0 0 0 0 hit addren pfo csa_rst avdd 0 prio

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------

* Commands of the control block cannot read .param values. VTH and the COMP
* threshold are taken from node voltages of the transient instead.
.control
tran 1n 1.5u 0 1n
let threshold = v(inn)[0]
let half = v(cavdd)[0] / 2
set threshold = "$&threshold"
set half = "$&half"

meas tran supply_a avg i(vcavdd) from=0.5u to=0.9u
let supply_ua = -supply_a * 1e6
print supply_ua

* The delay is measured on a time scale in ns to keep other lines from
* resting on it. A mismatch sample whose offset exceeds the 10 mV overdrive
* never fires and gives no delay, while its trip points stay valid.
let time_ns = time * 1e9
setscale time_ns
meas tran delay_ns trig v(inp) val=$threshold rise=1 targ v(comp) val=$half rise=1

* The trip points come from a quasi-static triangle, a DC sweep up and one
* down. A transient triangle of 24 us per edge still reads the hysteresis
* 1.3 mV high.
let low = $threshold - 0.05
let high = $threshold + 0.05
set low = "$&low"
set high = "$&high"

dc vinp $low $high 50u
meas dc rising_v find v(inp) when v(comp)=$half rise=1
set rising = "$&rising_v"

dc vinp $high $low -50u
meas dc falling_v find v(inp) when v(comp)=$half fall=1
set falling = "$&falling_v"

let offset_mv = (($rising + $falling) / 2 - $threshold) * 1e3
let hysteresis_mv = ($rising - $falling) * 1e3
print offset_mv hysteresis_mv

* The supply with COMP high comes from a second transient with INP held
* 100 mV above VTH, so that a mismatch sample that the 10 mV step leaves low
* still switches. The figure is printed only if COMP stays above half the
* supply throughout the window.
let above = $threshold + 0.1
set above = "$&above"
alter @vinp[dc] = $above
alter @vinp[pwl] = [ 0 $above 1u $above ]
tran 1n 1u 0 1n
meas tran comp_least min v(comp) from=0.5u to=0.9u
meas tran supply_high_a avg i(vcavdd) from=0.5u to=0.9u
if comp_least > $half
  let supply_high_ua = -supply_high_a * 1e6
  print supply_high_ua
end
.endc

.end

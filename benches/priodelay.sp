prio delay testbench

* ==========================================================================
* priodelay.sp   hit to ADDREN and priority chain ripple
* ==========================================================================

vdvdd dvdd 0 {vdd}
vcomp comp 0 {vdd}
vfreeze freeze 0 0
vcol_rst col_rst 0 0
vpfi pfi0 0 0

* MASK edge at 10 ns starts the hit of row 0, its fall at 60 ns ends it
vmask mask 0 pulse(0 {vdd} 10n 0.5n 0.5n 50n 200n)

* four rows, each PFO loaded by 50 um of chain wire
x0 comp mask pfi0 freeze col_rst hit0 addren0 pfo0 rst0 dvdd 0 prio
x1 0    mask pfo0 freeze col_rst hit1 addren1 pfo1 rst1 dvdd 0 prio
x2 0    mask pfo1 freeze col_rst hit2 addren2 pfo2 rst2 dvdd 0 prio
x3 0    mask pfo2 freeze col_rst hit3 addren3 pfo3 rst3 dvdd 0 prio
c0 pfo0 0 8f
c1 pfo1 0 8f
c2 pfo2 0 8f
c3 pfo3 0 8f
ca0 addren0 0 10f

.tran 5p 100n
.meas tran addren_s trig v(mask) val={vdd/2} rise=1 targ v(addren0) val={vdd/2} rise=1
.meas tran rise_s trig v(pfo0) val={vdd/2} rise=1 targ v(pfo3) val={vdd/2} rise=1
.meas tran fall_s trig v(pfo0) val={vdd/2} fall=1 targ v(pfo3) val={vdd/2} fall=1
.meas tran hit_addren_ns param='addren_s * 1e9'
.meas tran ripple_rise_ns param='rise_s / 3 * 1e9'
.meas tran ripple_fall_ns param='fall_s / 3 * 1e9'

.end

pixel digital line coupling testbench

* ==========================================================================
* couple.sp   OUT step of an unhit pixel at each digital edge
* ==========================================================================

* Each line is switched to its other level at t_start + k * t_slot and back
* t_half later. The charge comes last, t_half before the end.
.param t_start=0.5u t_half=1.4u t_slot={2 * t_half}
.param t_inj={t_start + 11 * t_slot} t_end={t_inj + t_half}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
.include bias.inc
.include pixel.inc

cdet in 0 100f

vth    vth   0 1.5
vgring gring 0 0

* --------------------------------------------------------------------------
* Digital lines, one after the other
* --------------------------------------------------------------------------

* The address lines rest high on the bus pull-ups, so they fall first
vab0     ab0     0 pulse({vdd} 0 {t_start + 0 * t_slot} 1n 1n {t_half - 1n} 1)
vab1     ab1     0 pulse({vdd} 0 {t_start + 1 * t_slot} 1n 1n {t_half - 1n} 1)
vab2     ab2     0 pulse({vdd} 0 {t_start + 2 * t_slot} 1n 1n {t_half - 1n} 1)
vab3     ab3     0 pulse({vdd} 0 {t_start + 3 * t_slot} 1n 1n {t_half - 1n} 1)
vab4     ab4     0 pulse({vdd} 0 {t_start + 4 * t_slot} 1n 1n {t_half - 1n} 1)
vab5     ab5     0 pulse({vdd} 0 {t_start + 5 * t_slot} 1n 1n {t_half - 1n} 1)
vab6     ab6     0 pulse({vdd} 0 {t_start + 6 * t_slot} 1n 1n {t_half - 1n} 1)
vcol_rst col_rst 0 pulse(0 {vdd} {t_start + 7 * t_slot} 1n 1n {t_half - 1n} 1)
vfreeze  freeze  0 pulse(0 {vdd} {t_start + 8 * t_slot} 1n 1n {t_half - 1n} 1)
vmask    mask    0 pulse(0 {vdd} {t_start + 9 * t_slot} 1n 1n {t_half - 1n} 1)
vpfi     pfi     0 pulse(0 {vdd} {t_start + 10 * t_slot} 1n 1n {t_half - 1n} 1)

* 1 fC of electrons: 1 uA for 0.9 ns plus two 0.1 ns ramps
iinj in 0 pulse(0 1u {t_inj} 0.1n 0.1n 0.9n 1)

* --------------------------------------------------------------------------
* Steps of OUT
* --------------------------------------------------------------------------

.option method=gear

* OUT is averaged over 200 ns before each edge and again 1 us after it, when
* the CSA has settled but the feedback has barely discharged Cf.
.csparam t_start  = {t_start}
.csparam t_half   = {t_half}
.csparam t_slot   = {t_slot}
.csparam t_inj    = {t_inj}
.csparam t_end    = {t_end}
.csparam t_lead   = 200n
.csparam t_settle = 1u

.control
tran 1n $&t_end 0 10n

* response to the charge, measured as every edge is
let lead_from = t_inj - t_lead
let settle_from = t_inj + t_settle
let settle_to = settle_from + t_lead

* A run cut short would average nothing and read zero
let t_last = 0
let t_last = vecmax(time)
if t_last lt settle_to
  echo Error: the run ended at $&t_last s
  quit 1
end

let gain_v_fc = 0
meas tran charge_before avg v(xpixel.out) from=$&lead_from to=$&t_inj
meas tran charge_after avg v(xpixel.out) from=$&settle_from to=$&settle_to
let gain_v_fc = charge_after - charge_before

* Stop on a missing OUT, or a dead or inverted CSA, rather than divide by
* its response
if gain_v_fc lt 0.01
  echo Error: OUT rose by $&gain_v_fc V for 1 fC
  quit 1
end

let line = 0
let coupling_fc = 0
foreach figure ab0_fc ab1_fc ab2_fc ab3_fc ab4_fc ab5_fc ab6_fc col_rst_fc freeze_fc mask_fc pfi_fc
  let edge = t_start + line * t_slot
  let lead_from = edge - t_lead
  let settle_from = edge + t_settle
  let settle_to = settle_from + t_lead
  meas tran away_before avg v(xpixel.out) from=$&lead_from to=$&edge
  meas tran away_after avg v(xpixel.out) from=$&settle_from to=$&settle_to

  let edge = edge + t_half
  let lead_from = edge - t_lead
  let settle_from = edge + t_settle
  let settle_to = settle_from + t_lead
  meas tran back_before avg v(xpixel.out) from=$&lead_from to=$&edge
  meas tran back_after avg v(xpixel.out) from=$&settle_from to=$&settle_to

  let away = abs(away_after - away_before)
  let back = abs(back_after - back_before)
  let step_fc = max(away, back) / gain_v_fc
  echo $figure = $&step_fc
  let coupling_fc = max(coupling_fc, step_fc)
  let line = line + 1
end

let gain_mv_fc = gain_v_fc * 1e3
print gain_mv_fc coupling_fc
.endc

.end

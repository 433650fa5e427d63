column address-valid and chain-ripple testbench

* ==========================================================================
* bus.sp   row 0 hit, from the MASK edge to its address at the bus end
* ==========================================================================

* The charge goes into IN0 with MASK low, so that only row 0 fires, and the
* MASK edge at the column port starts the hit. The comparator of row 0 has
* fired well before tmask (rise about 40 ns, comparator under 25 ns).
.param tinj=10n tmask=80n window=40n tend={tmask + window}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
.include column.inc

* Threshold 0.2 fC at the lowest allowed gain (100 mV/fC) over the baseline
* replica VREP, through the 1 kOhm of a buffered bias DAC output, because
* MASK and COMP of every row couple into the VTH line. Through 10 kOhm the
* MASK edge lifted VTH by 164 mV (design review table, finding 40).
bvth  vthdac 0 v = v(vrep) + 0.02
rvth  vthdac vth 1k

vmask    mask    0 pwl(0 0 {tmask} 0 {tmask + 1n} {vdd})
vfreeze  freeze  0 0
vcol_rst col_rst 0 0
vgring   gring   0 0

* 1 fC of electrons in 1 ns (0.9 ns flat and two 0.1 ns edges)
iinj in0 0 pulse(0 1u {tinj} 0.1n 0.1n 0.9n 1)

.csparam t_end = {tend}
.csparam half  = {vdd / 2}
.csparam low   = {0.3 * vdd}

.control
tran 1n $&t_end
meas tran t_mask when v(mask)=$&half rise=1

* A line that never reaches 30 % of DVDD in the window counts as the whole
* window, which is past the limit, so that a weak pull-down still fails
* with a value.
let t_last = t_mask
let capped = 0
foreach line ab0 ab1 ab2 ab3 ab4 ab5 ab6
  let lowest = vecmin(v($line))
  if lowest < low
    meas tran t_line when v($line)=$&low fall=1
  else
    let t_line = t_end
    let capped = capped + 1
  end
  if t_line > t_last
    let t_last = t_line
  end
end
let valid_ns = (t_last - t_mask) * 1e9

let highest = vecmax(v(pfo))
if highest > half
  meas tran t_pfo when v(pfo)=$&half rise=1
else
  let t_pfo = t_end
  let capped = capped + 1
end
let ripple_ns = (t_pfo - t_mask) * 1e9
print valid_ns ripple_ns capped

* waveforms of the bus end, for the plot of the column datasheet
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata bus.txt v(mask) v(ab0) v(ab1) v(ab2) v(ab3) v(ab4) v(ab5) v(ab6) v(pfo)
.endc

.end

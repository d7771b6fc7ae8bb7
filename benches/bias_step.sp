* bias_step: settling of VCTRLN and VCTRLP after a trim step from code 15 to 16 in the slow range and a range step
* each way, and the reference loop's response to a step of bench current
.include cells/gyre_ladder.spice
.param code=15 trimh=0 rng=0
.include benches/fixture.inc
.csparam vdd_level={vdd}

* line idle, tap 16 selected
vin in_src 0 0
vsel3 sel3_src 0 {vdd}
vsel2 sel2_src 0 {vdd}
vsel1 sel1_src 0 {vdd}
vsel0 sel0_src 0 {vdd}

.control
let hi = vdd_level
* each 2 ns edge in eight pieces, to keep ngspice's step short across the input buffers
let r1 = hi/8
let r2 = 2*hi/8
let r3 = 3*hi/8
let r4 = 4*hi/8
let r5 = 5*hi/8
let r6 = 6*hi/8
let r7 = 7*hi/8
let step_time = 10u
let settle = vector(3)
let tau = vector(3)
let drift = vector(3)
let lsb_n = 0
let lsb_p = 0
save v(xdut.vctrln) v(xdut.vctrlp) v(xdut.xbias.ref)
let ref_overshoot = 0
let ref_rise = 0

let run = 0
while run < 3
  if run = 0
    * code 15 to 16, every bit changes
    alter @vtrim4[pwl] = [ 0 0 10u 0 10.00025u $&r1 10.0005u $&r2 10.00075u $&r3 10.001u $&r4 10.00125u $&r5 10.0015u $&r6 10.00175u $&r7 10.002u $&hi ]
    alter @vtrim3[pwl] = [ 0 $&hi 10u $&hi 10.00025u $&r7 10.0005u $&r6 10.00075u $&r5 10.001u $&r4 10.00125u $&r3 10.0015u $&r2 10.00175u $&r1 10.002u 0 ]
    alter @vtrim2[pwl] = [ 0 $&hi 10u $&hi 10.00025u $&r7 10.0005u $&r6 10.00075u $&r5 10.001u $&r4 10.00125u $&r3 10.0015u $&r2 10.00175u $&r1 10.002u 0 ]
    alter @vtrim1[pwl] = [ 0 $&hi 10u $&hi 10.00025u $&r7 10.0005u $&r6 10.00075u $&r5 10.001u $&r4 10.00125u $&r3 10.0015u $&r2 10.00175u $&r1 10.002u 0 ]
    alter @vtrim0[pwl] = [ 0 $&hi 10u $&hi 10.00025u $&r7 10.0005u $&r6 10.00075u $&r5 10.001u $&r4 10.00125u $&r3 10.0015u $&r2 10.00175u $&r1 10.002u 0 ]
  end
  * the operating point takes each source's dc value, so that is set to the level before the step
  if run = 1
    * range 0 to 1 at code 16
    alter @vtrim4[dc] = $&hi
    alter @vtrim3[dc] = 0
    alter @vtrim2[dc] = 0
    alter @vtrim1[dc] = 0
    alter @vtrim0[dc] = 0
    alter @vtrim4[pwl] = [ 0 $&hi 1 $&hi ]
    alter @vtrim3[pwl] = [ 0 0 1 0 ]
    alter @vtrim2[pwl] = [ 0 0 1 0 ]
    alter @vtrim1[pwl] = [ 0 0 1 0 ]
    alter @vtrim0[pwl] = [ 0 0 1 0 ]
    alter @vrange[pwl] = [ 0 0 10u 0 10.00025u $&r1 10.0005u $&r2 10.00075u $&r3 10.001u $&r4 10.00125u $&r5 10.0015u $&r6 10.00175u $&r7 10.002u $&hi ]
  end
  if run = 2
    * range 1 to 0 at code 16
    alter @vrange[dc] = $&hi
    alter @vrange[pwl] = [ 0 $&hi 10u $&hi 10.00025u $&r7 10.0005u $&r6 10.00075u $&r5 10.001u $&r4 10.00125u $&r3 10.0015u $&r2 10.00175u $&r1 10.002u 0 ]
  end
  tran 100n 800u

  let vn = v(xdut.vctrln)
  let vp = v(xdut.vctrlp)
  let last = length(time) - 1
  let index = vector(length(time))
  let vn_end = vn[last]
  let vp_end = vp[last]
  if run = 0
    wrdata code_step.txt vn vp
  end
  if run = 1
    wrdata range_step.txt vn vp
  end
  if run = 2
    wrdata range_down_step.txt vn vp
  end

  * the code step is exactly one LSB of current, so a quarter of each line's own step is its band;
  * the range step keeps these bands, because the LSB is the same fraction of I_dac in both ranges
  if run = 0
    let const.lsb_n = abs(vn_end - vn[0])
    let const.lsb_p = abs(vp_end - vp[0])
  end
  let outside = (abs(vn - vn_end) gt lsb_n/4) + (abs(vp - vp_end) gt lsb_p/4)
  let latest = vecmax((outside gt 0)*index)
  if latest < last
    let const.settle[run] = time[latest + 1] - step_time
  else
    let const.settle[run] = -1
  end

  * 63 % time of VCTRLN, from its last crossing
  let level = vn[0] + 0.632*(vn_end - vn[0])
  let before = ((vn - level)*(vn_end - vn[0]) lt 0)*index
  let cross = vecmax(before)
  if (cross gt 0)*(cross lt last)
    let const.tau[run] = time[cross] + (level - vn[cross])*(time[cross + 1] - time[cross])/(vn[cross + 1] - vn[cross]) - step_time
  else
    let const.tau[run] = -1
  end

  * the end value is taken as final, so the last 50 us must not move by more than a small part of an LSB
  let tail = time gt 750u
  let const.drift[run] = max(vecmax(tail*abs(vn - vn_end))/lsb_n, vecmax(tail*abs(vp - vp_end))/lsb_p)

  let run = run + 1
end

* bench current from 20 to 21 nA at code 16 in the slow range; the unit gate line must settle without ringing
alter @vrange[dc] = 0
alter @vrange[pwl] = [ 0 0 1 0 ]
let i1 = 20n + 1n/8
let i2 = 20n + 2n/8
let i3 = 20n + 3n/8
let i4 = 20n + 4n/8
let i5 = 20n + 5n/8
let i6 = 20n + 6n/8
let i7 = 20n + 7n/8
alter @iref[pwl] = [ 0 20n 10u 20n 10.00025u $&i1 10.0005u $&i2 10.00075u $&i3 10.001u $&i4 10.00125u $&i5 10.0015u $&i6 10.00175u $&i7 10.002u 21n ]
tran 100n 150u
let gate = v(xdut.xbias.ref)
let last = length(time) - 1
let before = vecmax((time lt step_time)*vector(length(time)))
let rise = gate[last] - gate[before]
let const.ref_overshoot = 100*(vecmax((time gt step_time)*gate) - gate[last])/rise
let const.ref_rise = rise

setplot const
let ref_step_mv = ref_rise*1e3
if ref_step_mv gt 0.1
  let ref_overshoot_pct = ref_overshoot
  print ref_step_mv ref_overshoot_pct
else
  echo ref_overshoot_pct = failed
end
let lsb_n_mv = lsb_n*1e3
let lsb_p_mv = lsb_p*1e3
let end_drift_lsb = max(max(drift[0], drift[1]), drift[2])
print lsb_n_mv lsb_p_mv end_drift_lsb

* a figure that was not reached is printed as failed, and so is every figure if the end value still moves
let trusted = end_drift_lsb lt 0.05
let settle_us = settle[0]*1e6
let tau_us = tau[0]*1e6
let range_settle_us = settle[1]*1e6
let range_tau_us = tau[1]*1e6
let range_down_settle_us = settle[2]*1e6
let range_down_tau_us = tau[2]*1e6
if trusted*(settle[0] gt 0)
  print settle_us
else
  echo settle_us = failed
end
if trusted*(tau[0] gt 0)
  print tau_us
else
  echo tau_us = failed
end
if trusted*(settle[1] gt 0)
  print range_settle_us
else
  echo range_settle_us = failed
end
if trusted*(tau[1] gt 0)
  print range_tau_us
else
  echo range_tau_us = failed
end
if trusted*(settle[2] gt 0)
  print range_down_settle_us
else
  echo range_down_settle_us = failed
end
if trusted*(tau[2] gt 0)
  print range_down_tau_us
else
  echo range_down_tau_us = failed
end
.endc

.end

Notfa window block: DC offset of each comparator with its squarer, at both taps and both trim ends
.include ../spice/notfa_window_core.spice
.include supplies.spice
.include window_core_fixture.spice

vinsrc vinw 0 0.6

.control
option klu
save vinw vdd xcore.f16
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save t$j
end
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xcore.tap$j
end
let offsets = unitvec(64)*0
let centres = unitvec(16)*0

* SETTINGS
* 0 and 1: trim zero on the low taps (f1..f15) and the high ones (f17..f31), W0 on f16 in both.
* 2 and 3: the whole trim, raising and lowering every trip point, on the low taps.
* A DC point costs some 40 Newton iterations here, so the sweeps are kept short. Settings 0, 2
* and 3 find each crossing to within 3 mV in steps of 4 mV, and setting 1 starts from the tap and
* the offset of setting 0. Fine sweeps then interpolate t across the crossing.
foreach setting 0 1 2 3
  if $setting = 1
    alter vsel dc = $&vdd
    op
    let centres[0] = offsets[0]/1000 + v(xcore.f16)
    foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let centres[$j] = offsets[$j]/1000 + v(xcore.tap$j)
    end
    set reach = 2m
    set step = 0.5m
  else
    alter vsel dc = 0
    if $setting = 2
      foreach b 0 1 2 3 4
        alter vtrim$b dc = $&vdd
      end
    end
    if $setting = 3
      alter vsign dc = $&vdd
    end
    dc vinsrc 0.26 0.66 4m
    let half = v(vdd)[0]/2
    set level = "$&half"
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas dc coarse$j find v(vinw) when v(t$j)=$level rise=1
      let centres[$j] = coarse$j
    end
    set reach = 3m
    set step = 1m
  end
  set start = $curplot

* PER COMPARATOR
* The tap is read where t crosses, so string error stays out of the comparator offset.
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    setplot $start
    let low = centres[$j] - $reach
    let high = centres[$j] + $reach
    set low = "$&low"
    set high = "$&high"
    dc vinsrc $low $high $step
    if $j = 0
      meas dc tap$j find v(xcore.f16) when v(t$j)=$level rise=1
    else
      meas dc tap$j find v(xcore.tap$j) when v(t$j)=$level rise=1
    end
    meas dc cross$j find v(vinw) when v(t$j)=$level rise=1
    let value = 1000*(cross$j - tap$j)
    set value = "$&value"
    setplot $start
    let offsets[16*$setting + $j] = $value
  end
end

* FIGURES
let shifts = unitvec(16)*0
let steps = unitvec(16)*0
let shares = unitvec(16)*0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let offset{$j}_mv = offsets[$j]
  let shift{$j}_mv = offsets[16 + $j] - offsets[$j]
  let up = offsets[32 + $j] - offsets[$j]
  let down = offsets[$j] - offsets[48 + $j]
  let range{$j}_mv = (up + down)/2
  let step{$j}_mv = (up + down)/62
  if offsets[$j] < 0
    let share{$j}_pct = -100*offsets[$j]/up
  else
    let share{$j}_pct = 100*offsets[$j]/down
  end
  print offset{$j}_mv shift{$j}_mv range{$j}_mv step{$j}_mv share{$j}_pct
  let shifts[$j] = abs(shift{$j}_mv)
  let steps[$j] = step{$j}_mv
  let shares[$j] = share{$j}_pct
end
let worst_offset_mv = vecmax(abs(offsets[0,15]))
let worst_shift_mv = vecmax(shifts)
let worst_step_mv = vecmax(steps)
let worst_share_pct = vecmax(shares)
print worst_offset_mv worst_shift_mv worst_step_mv worst_share_pct
.endc

.end

Notfa window block: DC offset of each comparator with its squarer, at both taps and at the end of its trim
.include ../spice/notfa_window_core.spice
.include supplies.spice
.include window_trim_fixture.spice

vinsrc vinw 0 dc 0.6 ac 1

.control
option klu
save vinw vdd xcore.f16 vinsrc#branch
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save t$j
end
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xcore.tap$j
end
let offsets = unitvec(48)*0
let centres = unitvec(16)*0
let crossings = unitvec(16)*0

* SETTINGS
* 0 and 1: trim zero on the low taps (f1..f15) and the high ones (f17..f31), W0 on f16 in both.
* 2: on the low taps, the whole trim in the direction that each comparator's offset needs, one
* comparator at a time, since no DC current joins one comparator to another's trim.
* A DC point costs some 30 Newton iterations here, since signoff's HSPICE compatibility mode solves
* each point of a sweep from a cold start, so the sweeps are kept short. Setting 0 finds each
* crossing to within 3 mV in steps of 4 mV over the whole window, setting 1 starts from the tap
* and the offset of setting 0, and setting 2 from a sweep in steps of 4 mV over 16 to 84 mV on
* the side that the trim moves the crossing (the range was 45 to 53 mV at the four corners in the
* sign-off run of 6e71a70, nominal devices). Fine sweeps in steps of 1 mV then interpolate t
* across the crossing. With the whole trim into o on all sixteen comparators at once, most cold
* starts needed gmin stepping, and setting 2 took four fifths of a run's iterations.
foreach setting 0 1 2
  if $setting = 1
    foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      alter vsel$j dc = $&vdd
    end
    op
    let centres[0] = offsets[0]/1000 + v(xcore.f16)
    foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let centres[$j] = offsets[$j]/1000 + v(xcore.tap$j)
    end
    set reach = 2m
  else
    if $setting = 2
      foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        alter vsel$j dc = 0
      end
    else
      dc vinsrc 0.26 0.66 4m
      let half = v(vdd)[0]/2
      set level = "$&half"
      foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        meas dc coarse$j find v(vinw) when v(t$j)=$level rise=1
        let centres[$j] = coarse$j
      end
    end
    set reach = 3m
  end
  set start = $curplot

* PER COMPARATOR
* The tap is read where t crosses, so string error stays out of the comparator offset.
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    setplot $start
    if $setting = 2
      foreach b 0 1 2 3 4
        alter vtrim{$j}_$b dc = $&vdd
      end
      let crossing = crossings[$j]
      if offsets[$j] > 0
        alter vtrim{$j}_5 dc = $&vdd
        let low = crossing - 84m
        let high = crossing - 16m
      else
        let low = crossing + 16m
        let high = crossing + 84m
      end
      set low = "$&low"
      set high = "$&high"
      dc vinsrc $low $high 4m
      meas dc coarse$j find v(vinw) when v(t$j)=$level rise=1
      let centres[$j] = coarse$j
      setplot $start
    end
    let centre = centres[$j]
    let low = centre - $reach
    let high = centre + $reach
    set low = "$&low"
    set high = "$&high"
    dc vinsrc $low $high 1m
    if $j = 0
      meas dc tap$j find v(xcore.f16) when v(t$j)=$level rise=1
    else
      meas dc tap$j find v(xcore.tap$j) when v(t$j)=$level rise=1
    end
    meas dc cross$j find v(vinw) when v(t$j)=$level rise=1
    let value = 1000*(cross$j - tap$j)
    set value = "$&value"
    if $setting = 0
      let crossings[$j] = cross$j
    end
    setplot $start
    let offsets[16*$setting + $j] = $value
    if $setting = 2
      foreach b 0 1 2 3 4 5
        alter vtrim{$j}_$b dc = 0
      end
    end
  end
end

* INPUT CAPACITANCE
* At 0.6 V with trim zero on the low taps, from the source current at 10 MHz
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3 4 5
    alter vtrim{$j}_$b dc = 0
  end
end
alter vinsrc dc = 0.6
ac lin 1 10meg 10meg
let vinw_cap_ff = 1e15*abs(imag(i(vinsrc)))/(2*pi*10e6)
print vinw_cap_ff

* FIGURES
* The trim is read on the side that the offset needs, 31 steps from zero.
let shifts = unitvec(16)*0
let steps = unitvec(16)*0
let shares = unitvec(16)*0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let offset{$j}_mv = offsets[$j]
  let shift{$j}_mv = offsets[16 + $j] - offsets[$j]
  let range{$j}_mv = abs(offsets[32 + $j] - offsets[$j])
  let step{$j}_mv = range{$j}_mv/31
  let share{$j}_pct = 100*abs(offsets[$j])/range{$j}_mv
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

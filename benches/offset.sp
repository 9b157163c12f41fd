Notfa offset: DC transfer of each comparator with its squarer
.include ../spice/notfa.spice
.include core_fixture.spice

.control
save vin vdd
foreach k 1 2 3 4 5 6 7
  save t$k xcore.tap$k
end

* COARSE SWEEP
* Steps of 5 mV find the step in which each crossing lies, and a 0.2 mV sweep of that step, with
* 0.4 mV either side, measures it. One sweep of the whole range at 0.25 mV took over two minutes a
* mismatch sample on the extracted core.
dc vinsrc 0.3 0.9 5m
let half = v(vdd)[0]/2
let lows = unitvec(7)*0
foreach k 1 2 3 4 5 6 7
  meas dc coarse find v(vin) when v(t$k)=$&half rise=1
  let lows[$k - 1] = 0.3 + 5m*floor((coarse - 0.3)/5m) - 0.4m
end
let offsets = unitvec(7)*0
set coarse = $curplot
set level = "$&half"

* PER TAP
* The tap is read where t crosses, so ladder error stays out of the comparator offset.
foreach k 1 2 3 4 5 6 7
  setplot $coarse
  let low = lows[$k - 1]
  let high = low + 5.8m
  set low = "$&low"
  set high = "$&high"
  dc vinsrc $low $high 0.2m
  meas dc cross find v(vin) when v(t$k)=$level rise=1
  meas dc tap find v(xcore.tap$k) when v(t$k)=$level rise=1
  let offset{$k}_mv = 1000*(cross - tap)
  print offset{$k}_mv
  let size = abs(offset{$k}_mv)
  set size = "$&size"
  setplot $coarse
  let offsets[$k - 1] = $size
end
let worst_offset_mv = vecmax(offsets)
print worst_offset_mv
.endc

.end

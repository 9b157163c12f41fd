Notfa offset: DC transfer of each comparator with its squarer
.include ../spice/notfa.spice
.include core_fixture.spice

.control
save vin vdd
foreach k 1 2 3 4 5 6 7
  save t$k xcore.tap$k
end
dc vinsrc 0.25 0.95 0.25m

* PER TAP
* The tap is read where t crosses, so ladder error stays out of the comparator offset.
let half = v(vdd)[0]/2
let offsets = unitvec(7)*0
foreach k 1 2 3 4 5 6 7
  meas dc cross find v(vin) when v(t$k)=$&half rise=1
  meas dc tap find v(xcore.tap$k) when v(t$k)=$&half rise=1
  let offset{$k}_mv = 1000*(cross - tap)
  print offset{$k}_mv
  let offsets[$k - 1] = abs(offset{$k}_mv)
end
let worst_offset_mv = vecmax(offsets)
print worst_offset_mv
.endc

.end

Notfa headroom: operating points of each comparator around its tap
.include ../spice/notfa.spice
.include core_fixture.spice

.control
save vin vdd vrp vrn
foreach k 1 2 3 4 5 6 7
  save xcore.o$k t$k xcore.tail$k xcore.tap$k
end
* Steps of 0.5 mV. At tt they moved every V_M gap by less than 0.5 mV from a 0.25 mV sweep, which
* took twice the run time.
dc vinsrc 0.25 0.95 0.5m

* PER TAP
* V_o0 and A_v at vin = tap, V_M where t crosses vdd/2, the high rest one LSB below the tap.
* The drops are V_SD of MV and MT at balance. Their saturation margins need device probes, which
* the extracted core renumbers, so benches/saturation.sp prints those on the schematic.
let half = v(vdd)[0]/2
let lsb = (v(vrp)[0] - v(vrn)[0])/8
let gaps = unitvec(7)*0
let mv_drops = unitvec(7)*0
let mt_drops = unitvec(7)*0
let high_rests = unitvec(7)*0
let gains = unitvec(7)*0
foreach k 1 2 3 4 5 6 7
  let tap = v(xcore.tap$k)[0]
  let below = tap - lsb
  let slope = -deriv(v(xcore.o$k))
  meas dc vo0 find v(xcore.o$k) at=$&tap
  meas dc tail find v(xcore.tail$k) at=$&tap
  meas dc gain find slope at=$&tap
  meas dc high find v(xcore.o$k) at=$&below
  meas dc vm find v(xcore.o$k) when v(t$k)=$&half
  let vo0{$k}_mv = 1000*vo0
  let vm{$k}_mv = 1000*vm
  let vm_gap{$k}_mv = 1000*(vm - vo0)
  let mv_drop{$k}_mv = 1000*(tail - vo0)
  let mt_drop{$k}_mv = 1000*(v(vdd)[0] - tail)
  let high_rest{$k}_mv = 1000*(high - vm)
  let gain{$k} = gain
  print vo0{$k}_mv vm{$k}_mv vm_gap{$k}_mv mv_drop{$k}_mv mt_drop{$k}_mv high_rest{$k}_mv gain{$k}
  let gaps[$k - 1] = abs(vm_gap{$k}_mv)
  let mv_drops[$k - 1] = mv_drop{$k}_mv
  let mt_drops[$k - 1] = mt_drop{$k}_mv
  let high_rests[$k - 1] = high_rest{$k}_mv
  let gains[$k - 1] = gain
end

* WORST OVER TAPS
let worst_vm_gap_mv = vecmax(gaps)
let least_mv_drop_mv = vecmin(mv_drops)
let least_mt_drop_mv = vecmin(mt_drops)
let least_high_rest_mv = vecmin(high_rests)
let least_gain = vecmin(gains)
print worst_vm_gap_mv least_mv_drop_mv least_mt_drop_mv least_high_rest_mv least_gain
.endc

.end

Notfa headroom: operating points of each comparator around its tap
.include ../spice/notfa.spice

.param vdd=1.8 vrp=0.9 vrn=0.3

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vrpsrc vrpin 0 {vrp}
rrp vrpin vrp 50
vrnsrc vrnin 0 {vrn}
rrn vrnin vrn 50
ibn bn 0 10u

* INPUT
vinsrc vinin 0 {vrn}
rin vinin vin 500

xcore vin vrp vrn bn t1 t2 t3 t4 t5 t6 t7 vdd vss notfa_core

* NEXT STAGE
xbuf1 t1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_1
xbuf2 t2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_1
xbuf3 t3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_1
xbuf4 t4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_1
xbuf5 t5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_1
xbuf6 t6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_1
xbuf7 t7 vss vss vdd vdd d7 sky130_fd_sc_hd__buf_1

.control
save vin vdd vrp vrn
foreach k 1 2 3 4 5 6 7
  save xcore.o$k t$k xcore.tail$k xcore.tap$k
  save @m.xcore.xc{$k}.xmv.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  save @m.xcore.xc{$k}.xmt.msky130_fd_pr__pfet_01v8[vdsat]
end
dc vinsrc 0.25 0.95 0.25m

* PER TAP
* V_o0 and A_v at vin = tap, V_M where t crosses vdd/2, the high rest one LSB below the tap.
let half = v(vdd)[0]/2
let lsb = (v(vrp)[0] - v(vrn)[0])/8
let gaps = unitvec(7)*0
let mv_margins = unitvec(7)*0
let mt_margins = unitvec(7)*0
let high_rests = unitvec(7)*0
let gains = unitvec(7)*0
foreach k 1 2 3 4 5 6 7
  let tap = v(xcore.tap$k)[0]
  let below = tap - lsb
  let slope = -deriv(v(xcore.o$k))
  meas dc vo0 find v(xcore.o$k) at=$&tap
  meas dc tail find v(xcore.tail$k) at=$&tap
  meas dc mv_sat find @m.xcore.xc{$k}.xmv.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tap
  meas dc mt_sat find @m.xcore.xc{$k}.xmt.msky130_fd_pr__pfet_01v8[vdsat] at=$&tap
  meas dc gain find slope at=$&tap
  meas dc high find v(xcore.o$k) at=$&below
  meas dc vm find v(xcore.o$k) when v(t$k)=$&half
  let vo0{$k}_mv = 1000*vo0
  let vm{$k}_mv = 1000*vm
  let vm_gap{$k}_mv = 1000*(vm - vo0)
  let mv_margin{$k}_mv = 1000*(tail - vo0 - abs(mv_sat))
  let mt_margin{$k}_mv = 1000*(v(vdd)[0] - tail - abs(mt_sat))
  let high_rest{$k}_mv = 1000*(high - vm)
  let gain{$k} = gain
  print vo0{$k}_mv vm{$k}_mv vm_gap{$k}_mv mv_margin{$k}_mv mt_margin{$k}_mv high_rest{$k}_mv gain{$k}
  let gaps[$k - 1] = abs(vm_gap{$k}_mv)
  let mv_margins[$k - 1] = mv_margin{$k}_mv
  let mt_margins[$k - 1] = mt_margin{$k}_mv
  let high_rests[$k - 1] = high_rest{$k}_mv
  let gains[$k - 1] = gain
end

* WORST OVER TAPS
let worst_vm_gap_mv = vecmax(gaps)
let least_mv_margin_mv = vecmin(mv_margins)
let least_mt_margin_mv = vecmin(mt_margins)
let least_high_rest_mv = vecmin(high_rests)
let least_gain = vecmin(gains)
print worst_vm_gap_mv least_mv_margin_mv least_mt_margin_mv least_high_rest_mv least_gain
.endc

.end

Notfa saturation: V_SD - V_DSsat of each pair and tail at balance, schematic only
.include ../spice/notfa.spice
.include core_fixture.spice

.control
save vin vdd vrp vrn
foreach k 1 2 3 4 5 6 7
  save xcore.o$k xcore.tail$k xcore.tap$k
  save @m.xcore.xc{$k}.xmv.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  save @m.xcore.xc{$k}.xmt.msky130_fd_pr__pfet_01v8[vdsat]
end
dc vinsrc 0.25 0.95 0.25m

* PER TAP
* Device probes need the schematic's device names, so this deck runs only with --schematic.
let mv_margins = unitvec(7)*0
let mt_margins = unitvec(7)*0
foreach k 1 2 3 4 5 6 7
  let tap = v(xcore.tap$k)[0]
  meas dc vo0 find v(xcore.o$k) at=$&tap
  meas dc tail find v(xcore.tail$k) at=$&tap
  meas dc mv_sat find @m.xcore.xc{$k}.xmv.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tap
  meas dc mt_sat find @m.xcore.xc{$k}.xmt.msky130_fd_pr__pfet_01v8[vdsat] at=$&tap
  let mv_margin{$k}_mv = 1000*(tail - vo0 - abs(mv_sat))
  let mt_margin{$k}_mv = 1000*(v(vdd)[0] - tail - abs(mt_sat))
  print mv_margin{$k}_mv mt_margin{$k}_mv
  let mv_margins[$k - 1] = mv_margin{$k}_mv
  let mt_margins[$k - 1] = mt_margin{$k}_mv
end
let least_mv_margin_mv = vecmin(mv_margins)
let least_mt_margin_mv = vecmin(mt_margins)
print least_mv_margin_mv least_mt_margin_mv
.endc

.end

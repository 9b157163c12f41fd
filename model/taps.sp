Notfa model: ladder taps at the operating point
.include ../spice/notfa.spice
.include ../benches/core_fixture.spice

.control
save vrp vrn xcore.tap1 xcore.tap2 xcore.tap3 xcore.tap4 xcore.tap5 xcore.tap6 xcore.tap7
op
let vrp_v = v(vrp)
let vrn_v = v(vrn)
print vrp_v vrn_v
foreach k 1 2 3 4 5 6 7
  let tap{$k}_v = v(xcore.tap$k)
  print tap{$k}_v
end
.endc

.end

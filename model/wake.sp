Notfa model: wake-up of the comparator bank from power-down
.include ../spice/notfa.spice
.include ../benches/core_fixture.spice

* INPUT
* At the centre of code 0, so every t must fall from its power-down high. The source carries the
* level into the control section and drives nothing.
vcentre centre 0 {vrn + 0.5*lsb}

.control
save centre vdd
op
let centre = v(centre)
let level = v(vdd)
set centre = "$&centre"

* POWER-DOWN
* en and the bias sink start low and rise together at 20 ns, as the converter's power-down bench
* restarts its sink with en. The fixture ties en to vdd through ven, so ven steps from -vdd to 0.
let rise = 20n
let edge = 100p
let enable = vector(6)
let enable[0] = 0
let enable[1] = -level
let enable[2] = rise
let enable[3] = -level
let enable[4] = rise + edge
let enable[5] = 0
let sink = vector(6)
let sink[0] = 0
let sink[1] = 0
let sink[2] = rise
let sink[3] = 0
let sink[4] = rise + edge
let sink[5] = 10u
alter @ven[pwl] = enable
alter @ibn[pwl] = sink
alter vinsrc dc = $centre

* WAKE-UP
* The step is capped at 200 ps, well under the 10 ns clock period that the wake-up is counted in.
save en vdd t1 t2 t3 t4 t5 t6 t7
tran 20p 480n 0 200p

* TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(en) v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc

.end

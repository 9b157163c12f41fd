Notfa decision: late input moves across each tap
.include ../spice/notfa.spice
.include fixture.spice

* INPUT
* Four cycles per tap k, each value held 10 ns: tap - 1 LSB, tap + 10 mV, tap + 1 LSB, tap - 10 mV.
* Cycle j moves at 2 ns + 10 ns j, 1 ns after its rising edge and 4 ns before its falling edge.
.func count(t) {floor((t - 2n)/10n)}
.func held(j) {min(max(j, 0), 27)}
.func offset(p) {p == 0 ? -lsb : p == 1 ? 10m : p == 2 ? lsb : -10m}
.func level(j) {vrn + (floor(held(j)/4) + 1)*lsb + offset(held(j) - 4*floor(held(j)/4))}
.func ramp(t) {min((t - 2n - 10n*count(t))/100p, 1)}
bvin vinin 0 v = level(count(time) - 1) + (level(count(time)) - level(count(time) - 1))*ramp(time)
rin vinin vin 500

xdut vin vrp vrn bn clk b2 b1 b0 vdd vss notfa

* SQUARER REPLICA
vom om 0 0.6
xsqm om tm vdd vss notfa_squarer
xbufm tm vss vss vdd vdd dm sky130_fd_sc_hd__buf_1

.control
* SWITCHING THRESHOLD
save om tm vdd
dc vom 0.3 1.2 2m
let half = v(vdd)[0]/2
meas dc vm find v(om) when v(tm)=$&half fall=1
let vm_mv = 1000*vm
print vm_mv
set threshold = "$&vm"

* MOVES
delete all
save clk vin vrp vrn vdd r2 r1 r0 vrpin vrnin xdut.gate
foreach k 1 2 3 4 5 6 7
  save xdut.xcore.o$k xdut.t$k
end
tran 20p 290n 0 20p

* CODE TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codes.txt v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0)

* TIMES PER UPWARD MOVE
* Each time counts from the start of the move to tap + 10 mV, in cycle 4k - 3. The next move
* starts 10 ns later, so a time beyond 10 ns is a crossing that came only after it.
let half = v(vdd)[0]/2
let lsb = (v(vrpin)[0] - v(vrnin)[0])/8
let decisions = unitvec(7)*0
foreach k 1 2 3 4 5 6 7
  let start = 2n + 10n*(4*$k - 3)
  let near = v(vrnin)[0] + $k*lsb + 9m
  meas tran vin_at$k when v(vin)=$&near rise=1 td=$&start
  meas tran o_at$k when v(xdut.xcore.o$k)=$threshold fall=1 td=$&start
  meas tran t_at$k when v(xdut.t$k)=$&half rise=1 td=$&start
  meas tran gate_at$k when v(xdut.gate)=$&half fall=1 td=$&start
  let vin{$k}_ns = 1e9*(vin_at$k - start)
  let o{$k}_ns = 1e9*(o_at$k - start)
  let t{$k}_ns = 1e9*(t_at$k - start)
  let gate{$k}_ns = 1e9*(gate_at$k - start)
  print vin{$k}_ns o{$k}_ns t{$k}_ns gate{$k}_ns
  let decisions[$k - 1] = t{$k}_ns
end
let decide_ns = vecmax(decisions)
print decide_ns
.endc

.end

Notfa window power-down: supply current with enw low, and the codes through power-down and wake-up
.include ../spice/notfa_window.spice
.include supplies.spice
.include window_registers.spice

* PINS
* Reset, then calibration at sp = 8 until 338 ns. The trims must hold through power-down.
vsp3 sp3 0 {vdd}
vsp2 sp2 0 0
vsp1 sp1 0 0
vsp0 sp0 0 0
vrstn rstn 0 pwl(0 0 18n 0 18.1n {vdd})
vcal cal 0 pwl(0 0 18n 0 18.1n {vdd} 338n {vdd} 338.1n 0)

* BIAS
* Runs in power-down until 560 ns, stops by 570 ns, and restarts with enw at 1128 ns.
ibnw bnw 0 pwl(0 10u 560n 10u 570n 0 1128n 0 1128.1n 10u)

* ENABLE
* Falls 2 ns after the falling edge of clk at 396 ns.
venw enw 0 pwl(0 {vdd} 398n {vdd} 398.1n 0 1128n 0 1128.1n {vdd})

* CLOCK
* Held low from 450 ns to 1020 ns, switching only in low phases.
vclkfree clkfree 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vclkrun clkrun 0 pwl(0 1 450n 1 450.1n 0 1018n 0 1018.1n 1)
bclk clkin 0 v = v(clkfree)*v(clkrun)
rclk clkin clk 50

* INPUT
* From the centre of code 5 to that of code 12 while enw is low, so that W14, W15 and W0 to W4
* must change state across the power-down.
vinsrc vinwin 0 pwl(0 {vrn + 13.5*(vrp - vrn)/32} 421n {vrn + 13.5*(vrp - vrn)/32} 421.1n {vrn + 20.5*(vrp - vrn)/32})
rin vinwin vinw 500

xdut vinw vrp vrn bnw enw rstn cal sp3 sp2 sp1 sp0 clk w3 w2 w1 w0 over cal_done vdd vss notfa_window

.control
save clk vinw vrp vrn vdd r3 r2 r1 r0 rover cal cal_done sp3 sp2 sp1 sp0 enw vdd#branch
* The step is capped at 1 ns. At tt the codes, the wake-up and the power-down current came out as
* with a 100 ps cap (the current within 0.1 %), with a third of the time points, in 47 % of the
* time (253 s against 539 s on one idle core).
tran 20p 1560n 0 1n

* CODE TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codes.txt v(clk) v(vinw) v(vrp) v(vrn) v(vdd) v(r3) v(r2) v(r1) v(r0) v(rover) v(cal) v(cal_done) v(sp3) v(sp2) v(sp1) v(sp0) v(enw)

* SUPPLY CURRENT
* Ten whole periods at the end of each state. The current drawn from vdd is -i(vdd).
meas tran sink_average avg i(vdd) from=460n to=560n
meas tran idle_average avg i(vdd) from=910n to=1010n
meas tran clock_average avg i(vdd) from=1021n to=1121n
let pd_sink_current_ua = -1e6*sink_average
let pd_current_ua = -1e6*idle_average
let pd_clock_current_ua = -1e6*clock_average
print pd_sink_current_ua pd_current_ua pd_clock_current_ua
.endc

.end

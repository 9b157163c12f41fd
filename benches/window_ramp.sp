Notfa window ramp: calibration at sp = 8, then a slow ramp of vinw up and down across the window
.include ../spice/notfa_window.spice
.include supplies.spice
.include window_registers.spice

* BIAS AND PINS
ibnw bnw 0 10u
venw enw 0 {vdd}
vsp3 sp3 0 {vdd}
vsp2 sp2 0 0
vsp1 sp1 0 0
vsp0 sp0 0 0
vrstn rstn 0 pwl(0 0 18n 0 18.1n {vdd})
vcal cal 0 pwl(0 0 18n 0 18.1n {vdd} 338n {vdd} 338.1n 0)

* CLOCK
* Runs for 34 periods, reset and calibration, and is held low from 340 ns.
vclkfree clkfree 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vclkrun clkrun 0 pwl(0 1 340n 1 340.1n 0)
bclk clkin 0 v = v(clkfree)*v(clkrun)
rclk clkin clk 50

* INPUT
* From half a step below f9 to half a step above f24 at 0.5 mV/ns and back. Each t's crossing is
* averaged over the two directions, which cancels its delay.
vinsrc vinwin 0 pwl(0 {vrn + 16.5*(vrp - vrn)/32} 340n {vrn + 16.5*(vrp - vrn)/32}
+ 360n {vrn + 8.5*(vrp - vrn)/32} 400n {vrn + 8.5*(vrp - vrn)/32}
+ 1000n {vrn + 24.5*(vrp - vrn)/32} 1600n {vrn + 8.5*(vrp - vrn)/32})
rin vinwin vinw 500

xdut vinw vrp vrn bnw enw rstn cal sp3 sp2 sp1 sp0 clk w3 w2 w1 w0 over cal_done vdd vss notfa_window

.control
save vinw vrp vrn vdd xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15
* The step is capped at 1 ns: with the clock held, the ramp moves 0.5 mV in that time, and the
* truncation error kept the step near 0.5 ns at each crossing of t0. At tt the transitions came
* within 0.02 mV of those with a 200 ps cap, in 62 % of the time (208 s against 337 s on one idle
* core).
tran 50p 1610n 0 1n

* RAMP TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.txt v(vinw) v(vrp) v(vrn) v(vdd) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
.endc

.end

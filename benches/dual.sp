Notfa dual: both converters on one input source, full-scale steps, with power
.include ../spice/notfa.spice
.include ../spice/notfa_window.spice
.include fixture.spice

* WINDOW PINS
* The window converts at sp = 8 from its reset, uncalibrated: every level of the step lies some
* 110 mV beyond the window's end taps, where trim makes no difference.
ibnw bnw 0 10u
venw enw 0 {vdd}
vsp3 sp3 0 {vdd}
vsp2 sp2 0 0
vsp1 sp1 0 0
vsp0 sp0 0 0
vrstn rstn 0 pwl(0 0 8n 0 8.1n {vdd})
vcal cal 0 0

* INPUT
* One source drives vin and vinw through 500 ohm each. It alternates at each rising edge from
* 11 ns between the centres of codes 0 and 7, from the reference pins as in the short step bench.
.param pinlow={vrn} pinlsb={lsb}
vinsrc vinin 0 pulse({pinlow + 0.5*pinlsb} {pinlow + 7.5*pinlsb} 11n 100p 100p 9.9n 20n)
rin vinin vin 500
rinw vinin vinw 500

xdut vin vrp vrn bn en clk b2 b1 b0 vdd vss notfa
xwin vinw vrp vrn bnw enw rstn cal sp3 sp2 sp1 sp0 clk w3 w2 w1 w0 over cal_done vdd vss notfa_window

* WINDOW REGISTERS
xregw3 clk w3 vss vss vreg vreg rw3 sky130_fd_sc_hd__dfxtp_1
xregw2 clk w2 vss vss vreg vreg rw2 sky130_fd_sc_hd__dfxtp_1
xregw1 clk w1 vss vss vreg vreg rw1 sky130_fd_sc_hd__dfxtp_1
xregw0 clk w0 vss vss vreg vreg rw0 sky130_fd_sc_hd__dfxtp_1
xregwover clk over vss vss vreg vreg rwover sky130_fd_sc_hd__dfxtp_1
xregwdone clk cal_done vss vss vreg vreg rwdone sky130_fd_sc_hd__dfxtp_1

.control
* REFERENCE PINS
save vrp vrn
op
let pin_low = v(vrn)
let pin_lsb = (v(vrp) - v(vrn))/8
set pin_low = "$&pin_low"
set pin_lsb = "$&pin_lsb"
alterparam pinlow = $pin_low
alterparam pinlsb = $pin_lsb
reset

* STEPS
delete all
save clk vin vrp vrn vdd r2 r1 r0 rw3 rw2 rw1 rw0 rwover vrpin vrnin vdd#branch vrpsrc#branch vrnsrc#branch
tran 20p 211n 0 50p

* CODE TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codes.txt v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0) v(rw3) v(rw2) v(rw1) v(rw0) v(rwover)

* POWER
* Both converters, from the second period on. ngspice gives a source's current into its
* positive node, and the power it delivers is -v*i.
let supply_power = -v(vdd)*i(vdd)
let vrp_power = -v(vrpin)*i(vrpsrc)
let vrn_power = -v(vrnin)*i(vrnsrc)
meas tran supply_average avg supply_power from=11n to=211n
meas tran vrp_average avg vrp_power from=11n to=211n
meas tran vrn_average avg vrn_power from=11n to=211n
let power_mw = 1000*(supply_average + abs(vrp_average) + abs(vrn_average))
print power_mw
.endc

.end

Notfa transfer: 1 mV steps through each tap at 100 MS/s
.include ../spice/notfa.spice

.param vdd=1.8 vrp=0.9 vrn=0.3
.param lsb={(vrp - vrn)/8}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vrpsrc vrpin 0 {vrp}
rrp vrpin vrp 50
vrnsrc vrnin 0 {vrn}
rrn vrnin vrn 50
ibn bn 0 10u

* CLOCK
* Rises at 1 ns and falls at 6 ns in each 10 ns period. The latches start unknown and get a whole
* high phase before the first conversion.
vclksrc clkin 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clkin clk 50

* INPUT
* Conversion m holds from rising edge m to rising edge m + 1. Conversions 41(k - 1) to 41k - 1 step
* from tap k - 20 mV to tap k + 20 mV. There are no settling cycles between taps, because the jump
* to the next ramp keeps vin 20 mV clear of every tap and flips no comparator.
.func count(t) {floor((t - 1n)/10n)}
.func held(m) {min(max(m, 0), 286)}
.func level(m) {vrn + (floor(held(m)/41) + 1)*lsb + (held(m) - 41*floor(held(m)/41) - 20)*1m}
.func ramp(t) {min((t - 1n - 10n*count(t))/100p, 1)}
bvin vinin 0 v = level(count(time) - 1) + (level(count(time)) - level(count(time) - 1))*ramp(time)
rin vinin vin 500

xdut vin vrp vrn bn clk b2 b1 b0 vdd vss notfa

* REGISTERS
vreg vreg 0 {vdd}
xreg2 clk b2 vss vss vreg vreg r2 sky130_fd_sc_hd__dfxtp_1
xreg1 clk b1 vss vss vreg vreg r1 sky130_fd_sc_hd__dfxtp_1
xreg0 clk b0 vss vss vreg vreg r0 sky130_fd_sc_hd__dfxtp_1

.control
save clk vin vrp vrn vdd r2 r1 r0
* A 30 ps step, not 20 ps, holds the run near five CPU minutes.
tran 30p 2880n 0 30p

* CODE TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codes.txt v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0)
.endc

.end

Notfa conversion: one clocked conversion at each code centre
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
* Moves to the next code centre at each rising edge of clk
vinsrc vinin 0 pwl(
+ 0 {vrn + 0.5*lsb} 11n {vrn + 0.5*lsb}
+ 11.1n {vrn + 1.5*lsb} 21n {vrn + 1.5*lsb}
+ 21.1n {vrn + 2.5*lsb} 31n {vrn + 2.5*lsb}
+ 31.1n {vrn + 3.5*lsb} 41n {vrn + 3.5*lsb}
+ 41.1n {vrn + 4.5*lsb} 51n {vrn + 4.5*lsb}
+ 51.1n {vrn + 5.5*lsb} 61n {vrn + 5.5*lsb}
+ 61.1n {vrn + 6.5*lsb} 71n {vrn + 6.5*lsb}
+ 71.1n {vrn + 7.5*lsb})
rin vinin vin 500

xdut vin vrp vrn bn clk b2 b1 b0 vdd vss notfa

* REGISTERS
vreg vreg 0 {vdd}
xreg2 clk b2 vss vss vreg vreg r2 sky130_fd_sc_hd__dfxtp_1
xreg1 clk b1 vss vss vreg vreg r1 sky130_fd_sc_hd__dfxtp_1
xreg0 clk b0 vss vss vreg vreg r0 sky130_fd_sc_hd__dfxtp_1

.control
save clk vin vrp vrn vdd r2 r1 r0
tran 20p 90n 0 20p

* CODE TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codes.txt v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0)
.endc

.end

Notfa window: calibration, code centres at three set points, staircase, recovery and set point ramp
.include ../spice/notfa_window.spice
.include window_fixture.spice
.include window_stimulus.spice

rin vinwin vinw 500

xdut vinw vrp vrn bnw enw rstn cal sp3 sp2 sp1 sp0 clk w3 w2 w1 w0 over cal_done vdd vss notfa_window

* The step is capped at 200 ps, which gave the same codes and figures as a 100 ps cap at tt with a
* quarter fewer time points.
.tran 20p {window_stop} 0 200p

.control
save clk vinw vrp vrn vdd r3 r2 r1 r0 rover cal cal_done sp3 sp2 sp1 sp0 vrpin vrnin vdd#branch vrpsrc#branch vrnsrc#branch
run

* CODE TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codes.txt v(clk) v(vinw) v(vrp) v(vrn) v(vdd) v(r3) v(r2) v(r1) v(r0) v(rover) v(cal) v(cal_done) v(sp3) v(sp2) v(sp1) v(sp0)

* POWER
* Over the staircase of the track phase, cycles 96 to 161 of the schedule. ngspice gives a
* source's current into its positive node, and the power it delivers is -v*i.
let supply_power = -v(vdd)*i(vdd)
let vrp_power = -v(vrpin)*i(vrpsrc)
let vrn_power = -v(vrnin)*i(vrnsrc)
meas tran supply_average avg supply_power from=961n to=1621n
meas tran vrp_average avg vrp_power from=961n to=1621n
meas tran vrn_average avg vrn_power from=961n to=1621n
let power_mw = 1000*(supply_average + abs(vrp_average) + abs(vrn_average))
print power_mw
.endc

.end

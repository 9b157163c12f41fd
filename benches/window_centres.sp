Notfa window main job: reset, calibration at sp = 8 and every code centre at sp = 8
.include ../spice/notfa_window.spice
.include window_fixture.spice
.include window_stimulus.spice

rin vinwin vinw 500

xdut vinw vrp vrn bnw enw rstn cal sp3 sp2 sp1 sp0 clk w3 w2 w1 w0 over cal_done vdd vss notfa_window

* The main bench's schedule up to the end of its first 17 levels at sp = 8, cycle 67, and one
* period more for the registers.
.tran 20p 690n 0 200p

.control
save clk vinw vrp vrn vdd r3 r2 r1 r0 rover cal cal_done sp3 sp2 sp1 sp0
run

* CODE TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codes.txt v(clk) v(vinw) v(vrp) v(vrn) v(vdd) v(r3) v(r2) v(r1) v(r0) v(rover) v(cal) v(cal_done) v(sp3) v(sp2) v(sp1) v(sp0)
.endc

.end

Notfa code reading, ideal sources
vdd vdd 0 1.71
vrp vrp 0 0.9
vrn vrn 0 0.3
vclk clk 0 pulse(0 1.71 0 0.2n 0.2n 4.8n 10n)
vin vin 0 pwl(0 0.33750 7n 0.33750 7.1n 0.41250 17n 0.41250 17.1n 0.48750 27n 0.48750 27.1n 0.56250 37n 0.56250 37.1n 0.63750 47n 0.63750 47.1n 0.71250 57n 0.71250 57.1n 0.78750 67n 0.78750 67.1n 0.86250 77n 0.86250 77.1n 0.86250 87n 0.86250)

* REGISTER COUNTING 0 TO 7
vr0 r0 0 pulse(0 1.71 20.3n 0.1n 0.1n 9.9n 20n)
vr1 r1 0 pulse(0 1.71 30.3n 0.1n 0.1n 19.9n 40n)
vr2 r2 0 pulse(0 1.71 50.3n 0.1n 0.1n 39.9n 80n)

.control
tran 1n 90n
set wr_singlescale
set wr_vecnames
wrdata codes_wrdata.txt v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0)
.endc
.end

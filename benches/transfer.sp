Notfa transfer: 2 mV steps through each tap at 100 MS/s
.include ../spice/notfa.spice
.include fixture.spice

* INPUT
* Conversion m holds from rising edge m to rising edge m + 1. Conversions 21(k - 1) to 21k - 1 step
* from tap k - 20 mV to tap k + 20 mV in 2 mV. There are no settling cycles between taps, because the
* jump to the next ramp keeps vin 20 mV clear of every tap and flips no comparator. Steps of 1 mV
* took over 30 minutes a run on the extracted core.
.func count(t) {floor((t - 1n)/10n)}
.func held(m) {min(max(m, 0), 146)}
.func level(m) {vrn + (floor(held(m)/21) + 1)*lsb + (held(m) - 21*floor(held(m)/21) - 10)*2m}
.func ramp(t) {min((t - 1n - 10n*count(t))/100p, 1)}
bvin vinin 0 v = level(count(time) - 1) + (level(count(time)) - level(count(time) - 1))*ramp(time)
rin vinin vin 500

xdut vin vrp vrn bn clk b2 b1 b0 vdd vss notfa

.control
save clk vin vrp vrn vdd r2 r1 r0
* A 30 ps step, not 20 ps, to save run time.
tran 30p 1480n 0 30p

* CODE TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codes.txt v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0)
.endc

.end

Notfa sine: full-scale sine near Nyquist at 100 MS/s
.include ../spice/notfa.spice
.include fixture.spice

* RECORD
* benches/codes.tcl reads the record from this line, model/bench.tcl converts the same one on the
* model, and tests/codes.test holds the two equal.
.param sine_cycles=63 sine_record=128 sine_settle=8

* INPUT
* Rises from mid-scale at t = 0 and swings from pin to pin, as the model's bench drives the model.
* The pins sit a few mV inside vrp and vrn, so .control reads them from an operating point and
* sets pinmid and pinswing before the transient.
.param pinmid={(vrp + vrn)/2} pinswing={(vrp - vrn)/2}
vinsrc vinin 0 sin({pinmid} {pinswing} {sine_cycles/(sine_record*10n)})
rin vinin vin 500

* RUN LENGTH
* Read by .control, so that the run ends after the falling edge that closes the record
vlength length 0 {(sine_settle + sine_record + 1)*10n}

xdut vin vrp vrn bn en clk b2 b1 b0 vdd vss notfa

.control
* REFERENCE PINS
save vrp vrn length
op
let pin_mid = (v(vrp) + v(vrn))/2
let pin_swing = (v(vrp) - v(vrn))/2
let stop_time = v(length)
let pin_mid_mv = 1000*pin_mid
let pin_swing_mv = 1000*pin_swing
print pin_mid_mv pin_swing_mv
set pin_mid = "$&pin_mid"
set pin_swing = "$&pin_swing"
set stop_time = "$&stop_time"
alterparam pinmid = $pin_mid
alterparam pinswing = $pin_swing
reset

* SINE
delete all
save clk vin vrp vrn vdd r2 r1 r0
* The step is capped at 200 ps, which gave the same 136 codes and vin within 0.1 mV of a 50 ps cap
* at tt in 58 % of the run time.
tran 20p $stop_time 0 200p

* CODE TABLE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codes.txt v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0)
.endc

.end

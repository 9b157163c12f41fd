Notfa model: comparator delays at four overdrives in both directions
.include ../spice/notfa.spice
.include ../benches/core_fixture.spice
.include thresholds.spice

* THRESHOLDS
* Tap plus offset of each comparator, from the operating point and the offset sweep. The sources
* carry the values into the control section and drive nothing.
vthreshold1 threshold1 0 {threshold1}
vthreshold2 threshold2 0 {threshold2}
vthreshold3 threshold3 0 {threshold3}
vthreshold4 threshold4 0 {threshold4}
vthreshold5 threshold5 0 {threshold5}
vthreshold6 threshold6 0 {threshold6}
vthreshold7 threshold7 0 {threshold7}

.control
save threshold1 threshold2 threshold3 threshold4 threshold5 threshold6 threshold7 vdd
op
let half = v(vdd)/2
let thresholds = vector(7)
foreach k 1 2 3 4 5 6 7
  let thresholds[$k - 1] = v(threshold$k)
end

* INPUT
* For each comparator and overdrive: rest half an LSB below its threshold, up to threshold plus
* overdrive, rest half an LSB above, down to threshold minus overdrive. Each move takes 100 ps as
* on the converter's input. The rests sit at code centres, so no other comparator is near its
* threshold while one is measured. Each hold after a crossing move is at least 1.6 times the
* longest delay at that overdrive at tt and ss_cold.
compose overdrives values 5m 10m 20m 60m
compose holds values 25n 15n 10n 6n
foreach i 0 1 2 3
  let overdrive{$i}_mv = 1000*overdrives[$i]
  let hold{$i}_ns = 1e9*holds[$i]
  print overdrive{$i}_mv hold{$i}_ns
end
let rest = 6n
let edge = 100p
let wave = vector(4*7*17 + 4)
let starts = vector(7*17)
let level = thresholds[0] - 37.5m
let now = rest
let wave[0] = 0
let wave[1] = level
let point = 2
foreach k 1 2 3 4 5 6 7
  let threshold = thresholds[$k - 1]
  let levels = vector(17)
  let times = vector(17)
  let levels[0] = threshold - 37.5m
  let times[0] = rest
  foreach i 0 1 2 3
    let levels[4*$i + 1] = threshold + overdrives[$i]
    let levels[4*$i + 2] = threshold + 37.5m
    let levels[4*$i + 3] = threshold - overdrives[$i]
    let levels[4*$i + 4] = threshold - 37.5m
    let times[4*$i + 1] = holds[$i]
    let times[4*$i + 2] = rest
    let times[4*$i + 3] = holds[$i]
    let times[4*$i + 4] = rest
  end
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let starts[17*($k - 1) + $step] = now
    let wave[point] = now
    let wave[point + 1] = level
    let level = levels[$step]
    let wave[point + 2] = now + edge
    let wave[point + 3] = level
    let point = point + 4
    let now = now + edge + times[$step]
  end
end
let wave[point] = now + rest
let wave[point + 1] = level
let stop = now + rest
set stop = "$&stop"
alter @vinsrc[pwl] = wave
set setup = $curplot

* MOVES
* The step is capped at 500 ps, which moved no delay by more than 60 ps from a 200 ps cap at tt
* in half the run time.
save vin t1 t2 t3 t4 t5 t6 t7
tran 20p $stop 0 500p

* PER COMPARATOR
* Delay from vin crossing the threshold to t crossing vdd/2. A delay longer than its hold ran past
* the next move and is no measurement.
let half = {$setup}.half
foreach k 1 2 3 4 5 6 7
  let threshold = {$setup}.thresholds[$k - 1]
  foreach i 0 1 2 3
    let up = {$setup}.starts[17*($k - 1) + 4*$i + 1]
    let down = {$setup}.starts[17*($k - 1) + 4*$i + 3]
    meas tran vin_up when v(vin)=$&threshold rise=1 td=$&up
    meas tran t_up when v(t$k)=$&half rise=1 td=$&up
    meas tran vin_down when v(vin)=$&threshold fall=1 td=$&down
    meas tran t_down when v(t$k)=$&half fall=1 td=$&down
    let rise{$k}_{$i}_ns = 1e9*(t_up - vin_up)
    let fall{$k}_{$i}_ns = 1e9*(t_down - vin_down)
    print rise{$k}_{$i}_ns fall{$k}_{$i}_ns
  end
end
.endc

.end

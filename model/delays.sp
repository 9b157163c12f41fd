Notfa model: comparator delays at five overdrives from three starts in both directions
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
save threshold1 threshold2 threshold3 threshold4 threshold5 threshold6 threshold7 vdd vrp vrn
op
let half = v(vdd)/2
let pin_low = v(vrn)
let pin_high = v(vrp)
let thresholds = vector(7)
foreach k 1 2 3 4 5 6 7
  let thresholds[$k - 1] = v(threshold$k)
end

* STARTS
* Each move leaves a rest half an LSB, one LSB or the far end of the range from the threshold. The
* far end is the reference pin, or two LSB where the pin is nearer (comparator 1 upward and 7
* downward), so that the three starts stay apart. A rest at the far end lasts 10 ns, about the
* half period of a sine near Nyquist, and the others 6 ns.
let lows = vector(21)
let highs = vector(21)
foreach k 1 2 3 4 5 6 7
  let threshold = thresholds[$k - 1]
  let lows[3*($k - 1)] = threshold - 37.5m
  let lows[3*($k - 1) + 1] = threshold - 75m
  let lows[3*($k - 1) + 2] = pin_low
  if threshold - pin_low < 150m
    let lows[3*($k - 1) + 2] = threshold - 150m
  end
  let highs[3*($k - 1)] = threshold + 37.5m
  let highs[3*($k - 1) + 1] = threshold + 75m
  let highs[3*($k - 1) + 2] = pin_high
  if pin_high - threshold < 150m
    let highs[3*($k - 1) + 2] = threshold + 150m
  end
  foreach s 0 1 2
    let from{$k}_{$s}_up_mv = 1000*(threshold - lows[3*($k - 1) + $s])
    let from{$k}_{$s}_down_mv = 1000*(highs[3*($k - 1) + $s] - threshold)
    print from{$k}_{$s}_up_mv from{$k}_{$s}_down_mv
  end
end
compose rests values 6n 6n 10n

* RAMPS
* A move from the far end is a ramp at the steepest slope of a full-scale sine within the
* converter's band, pi times 50 MHz times vrp - vrn, as a fast input crosses a threshold. The
* other moves take 100 ps as on the converter's input.
let slope = pi*50e6*(pin_high - pin_low)
compose ramped values 0 0 1
compose crossing values 0 1 0 1

* INPUT
* For each comparator, start and overdrive: rest at the low start, up to threshold plus overdrive,
* rest at the high start, down to threshold minus overdrive. Each hold after a crossing move is
* at least twice the longest delay at that overdrive at every corner.
compose overdrives values 5m 10m 20m 60m 150m
compose holds values 25n 15n 10n 8n 6n
foreach i 0 1 2 3 4
  let overdrive{$i}_mv = 1000*overdrives[$i]
  let hold{$i}_ns = 1e9*holds[$i]
  print overdrive{$i}_mv hold{$i}_ns
end
let edge = 100p
let moves = 7*3*5*4
let wave = vector(4*moves + 4)
let starts = vector(moves)
let level = lows[0]
let now = rests[0]
let wave[0] = 0
let wave[1] = level
let point = 2
let move = 0
foreach k 1 2 3 4 5 6 7
  let threshold = thresholds[$k - 1]
  foreach s 0 1 2
    foreach i 0 1 2 3 4
      let levels = vector(4)
      let times = vector(4)
      let levels[0] = lows[3*($k - 1) + $s]
      let levels[1] = threshold + overdrives[$i]
      let levels[2] = highs[3*($k - 1) + $s]
      let levels[3] = threshold - overdrives[$i]
      let times[0] = rests[$s]
      let times[1] = holds[$i]
      let times[2] = rests[$s]
      let times[3] = holds[$i]
      foreach phase 0 1 2 3
        let duration = edge
        if ramped[$s]*crossing[$phase] > 0
          let duration = abs(levels[$phase] - level)/slope
        end
        let starts[move] = now
        let wave[point] = now
        let wave[point + 1] = level
        let level = levels[$phase]
        let wave[point + 2] = now + duration
        let wave[point + 3] = level
        let point = point + 4
        let now = now + duration + times[$phase]
        let move = move + 1
      end
    end
  end
end
let wave[point] = now + 6n
let wave[point + 1] = level
let stop = now + 6n
set stop = "$&stop"
alter @vinsrc[pwl] = wave
set setup = $curplot

* MOVES
* The step is capped at 500 ps, which moved no delay by more than 60 ps from a 200 ps cap at tt
* in half the run time.
save vin d1 d2 d3 d4 d5 d6 d7
tran 20p $stop 0 500p

* PER COMPARATOR
* Delay from vin crossing the threshold to the output of t's buffer crossing vdd/2, where the
* converter's latch takes it. A delay longer than its hold ran past the next move and is no
* measurement.
let half = {$setup}.half
foreach k 1 2 3 4 5 6 7
  let threshold = {$setup}.thresholds[$k - 1]
  foreach s 0 1 2
    foreach i 0 1 2 3 4
      let up = {$setup}.starts[60*($k - 1) + 20*$s + 4*$i + 1]
      let down = {$setup}.starts[60*($k - 1) + 20*$s + 4*$i + 3]
      meas tran vin_up when v(vin)=$&threshold rise=1 td=$&up
      meas tran d_up when v(d$k)=$&half rise=1 td=$&up
      meas tran vin_down when v(vin)=$&threshold fall=1 td=$&down
      meas tran d_down when v(d$k)=$&half fall=1 td=$&down
      let rise{$k}_{$s}_{$i}_ns = 1e9*(d_up - vin_up)
      let fall{$k}_{$s}_{$i}_ns = 1e9*(d_down - vin_down)
      print rise{$k}_{$s}_{$i}_ns fall{$k}_{$s}_{$i}_ns
    end
  end
end
.endc

.end

# Notfa datasheet

Notfa is a 3-bit, 100 MS/s flash converter on SKY130 for the fast transient path of a digitally controlled buck regulator.
It converts the divided output node between vrn = 0.3 V and vrp = 0.9 V in 75 mV steps, once per clock, so that the controller sees a load step within one clock.
The comparator bank is drawn in Magic and signed off extracted, and the latches and encoder are sky130_fd_sc_hd cells.
A power-down input en turns the comparator bank off.

```
 vrp ─┬─ R8 ─ tap7 ─ R7 ─ ... ─ tap1 ─ R1 ─┬─ vrn          shorted dummy unit at each end
      │         │                    │
 vin ─┴─── comparator 7 ─ o7 ─ squarer 7 ─ t7      ...      comparator 1 ─ o1 ─ squarer 1 ─ t1
 bn  ─── MB (bias unit) ─ vb ─ tails of the seven comparators
 en  ─── xmpd on vb, enb ─ clamps on o1..o7, wake-up timer ─ en_squarer ─ squarers
                                   notfa_core
 ────────────────────────────────────────────────────────────────────────────────────────────
 t7..t1 ─ buf_1 ─ dlxtp_1 latches ─ q7..q1 ─ and2b_1 one-hot ─ or4_1 ─ b2 b1 b0
 clk ─ clkbuf_2 ─ latch GATE                              sky130_fd_sc_hd cells
```

## Design

The ladder is eight res_high_po units of 2 kohm between vrp and vrn, with taps at 375 mV to 825 mV.
Each tap has a five-transistor comparator with a pfet_01v8_lvt input pair (vin on one side, the tap on the other), an nfet_01v8 mirror load and a pfet_01v8 tail copied from the bias unit MB in 10 uA units.
Its output o falls when vin rises above the tap, and a NAND2 of o and the enable squares o into t_k, which is high when vin is above tap k.

The squarer sets the converter's systematic offset.
Its switching threshold V_M must sit at the comparator's balanced output V_o0, or the difference appears at the input divided by the comparator's gain.
The squarer's nfet on o is sized for V_M near V_o0 at tt, and its pull-up is a long lvt pfet whose current at V_M changes only a few times over the corners, so V_M follows V_o0 within 40 mV from -40 to 125 C and 1.71 to 1.89 V.
The largest nominal offset of the seven comparators is then 2.2 mV without trim.
Only one pull-up and one nfet of the squarer sit on o, so the capacitance at the decision point is 42 to 57 fF, and a full-scale step settles well inside the high phase of clk.

Each t_k passes a buf_1 to a dlxtp_1 latch.
The one-hot stage takes h_k = q_k and not q_(k+1), with q7 standing for code 7, and three or4_1 gates give b2, b1 and b0.

## Normal operation

The references come from a low-impedance source (the benches use 50 ohm), the bias is 10 uA sunk from bn, and clk runs at 100 MHz with a 50 % duty cycle.
The comparators run continuously.
While clk is high the latches pass t7..t1 to the encoder, and at the falling edge of clk they hold.
The code settles after the falling edge and is taken by the controller's flip-flop at the next rising edge, half a period after the input was taken.
The latches start in an unknown state and are defined after the first high phase of clk.

## Power-down

en is a 1.8 V logic input, high to convert.
With en low the bias line is pulled to vdd, every tail is off, every comparator output is clamped to vss and every squarer output is held high.
The core then has no path from vdd to vss but leakage.

| Node or output | State with en low |
|---|---|
| vb, the bias line | At vdd through xmpd, so MB and every tail are off |
| o1..o7 | Clamped to vss |
| t1..t7 | High |
| b2 b1 b0, clk running | 1 1 1 (code 7) from the first high phase of clk after en falls |
| b2 b1 b0, clk stopped low | The code latched at the last falling edge of clk |
| bn | Any current still sunk from bn flows from vdd through xmpd |

The controller must stop clk in power-down, since the clock buffer and the latches draw some microamperes at 100 MHz, and it may stop the bias sink.
The sink must run again from the moment en rises.
When en rises, vb falls to its operating point on the sink and the comparators come up, each at the rate of its own tail.
A timer in the core then releases all seven squarers together, so the code reads 7 until the first right code and is right from then on.

The currents below are those of the vdd source alone, averaged over whole clock periods once settled, and the wake-up runs from en rising to the falling edge of clk that takes the first right code, with vin moved to another code while en was low.
They come from the power-down bench on the extracted core in the sign-off run named under Electrical characteristics.

| Corner | clk and sink stopped (uA) | clk running, sink stopped (uA) | Sink running, clk stopped (uA) | Wake-up (ns) |
|---|---|---|---|---|
| tt | 0.032 | 7.50 | 10.10 | 208 |
| ss_cold | 0.029 | 6.73 | 10.10 | 228 |
| ss_hot | 0.044 | 6.97 | 10.14 | 188 |
| ff_hot | 0.070 | 8.54 | 10.16 | 178 |

The wake-up is measured to a clock edge, so it moves in steps of 10 ns.
The current with clk and the sink stopped is read 600 ns into power-down and still holds the drift of the floating tail nodes, so it is an upper bound on the leakage.
With the sink running, its own 10 uA flows through xmpd.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | Converted input, 0.3 to 0.9 V |
| vrp | input | Top of the ladder, 0.9 V |
| vrn | input | Bottom of the ladder, 0.3 V |
| bn | bias | Bias current of 10 uA, sunk from bn to ground |
| en | input | High to convert, low for power-down. 1.8 V logic |
| clk | input | 100 MHz, 50 % duty. The latches follow while clk is high and hold from its falling edge |
| b2 b1 b0 | output | Code, settling after the falling edge of clk and taken by the controller at the next rising edge |
| vdd | supply | 1.8 V (1.71 to 1.89 V) |
| vss | ground | |

## Electrical characteristics

The corners are tt (1.8 V, 25 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C), with high resistors and capacitors at the slow corners and low ones at ff_hot.
Transistor figures come from the extracted core (Magic, capacitance only) with the latches, encoder and buffers as kit-cell schematics.
Worst is the worst over the four corners, and the sigma rows use 30 fixed-seed mismatch samples at each corner.
Every figure below comes from the sign-off run that `make test` made on a clean clone of commit 72e3f09 (`signoff run signoff/notfa.toml` and `signoff run signoff/notfa_core.toml`), unless the row names another run.

| Row | Limit | Worst | Corner | From | Status |
|---|---|---|---|---|---|
| Eight clocked conversions at tt (convert_tt) | 0 wrong codes | 0 | tt | extracted core | met |
| Eight clocked conversions at every corner (convert) | 0 wrong codes | 0 | all | extracted core | met |
| Transitions on a slow ramp, nominal devices, no trim (transitions) | 0.2 LSB | 0.039 LSB | ss_cold | extracted core | met |
| Offset sigma of comparators 1 to 7 with their squarers, no trim (offset_sigma_1 to 7) | 10 mV | 6.55, 6.06, 7.14, 8.25, 7.62, 7.10 and 5.85 mV | ff_hot | extracted core, 30 samples | met |
| Full-scale step in every cycle of 100 (full_scale_step) | 0 wrong codes | 0 | all | extracted core | met |
| Move from one LSB below each tap to 10 mV past it, 4 ns before the falling edge (late_move) | 0 wrong codes | 7 (1 at ff_hot) | tt, ss_cold, ss_hot | extracted core | out of reach |
| Power from vdd, vrp and vrn at 100 MS/s (power) | 0.8 mW | 0.724 mW | tt | extracted core | met |
| Model transitions against the transistors' (model_thresholds) | 4 mV | 0.99 mV | ss_hot | model against the extracted core | met |
| ENOB for a full-scale sine near Nyquist, stretch (model_enob) | 2.8 bits at least | 2.81 bits | ss_cold | model | met, gates nothing |
| Self-checking bench of the logic around the model (logic_bench) | 0 failed checks | 0 | | RTL | met |
| Outputs unknown after the first clock from power-up (logic_reset) | 0 outputs | 0 | | RTL in Icarus | met |
| Worst setup slack, slow and fast, 5 % derate (flow_setup) | 0 ns at least | 0.74 ns | fast | routed logic | met |
| Worst hold slack, slow and fast, 5 % derate (flow_hold) | 0 ns at least | 0.39 ns | fast | routed logic | met |
| Routing DRC and antenna violations (flow_violations) | 0 | 0 | | routed logic | met |
| Largest nominal offset of the seven comparators (systematic_offset) | 3 mV | 2.22 mV | ss_cold | extracted core | met |
| Largest abs(V_M - V_o0) of the seven squarers (squarer_match) | 60 mV | 39.9 mV | ss_cold | extracted core | met |
| Model transitions against the transistors' at tt (model_thresholds_tt) | 4 mV | 0.79 mV | tt | model against the extracted core | met |
| Full-scale step in every cycle of 20 on each of 16 mismatch samples (step_mismatch) | 0 wrong codes | 0 | all | extracted core, 16 samples | met |
| Full-scale step in every cycle of 20, levels 23 mV beyond the end taps (step_margin) | 0 wrong codes | 0 | all | extracted core | met |
| Current from vdd in power-down, clk and bias sink stopped (pd_current_ua) | 1 uA | 0.070 uA | ff_hot | extracted core | met |
| From en rising to the first right code, every later code right (wake_ns) | 500 ns | 228 ns | ss_cold | extracted core | met |
| Codes other than 7 from en falling to the first right code (powerdown_codes) | 0 codes | 0 | all | extracted core | met |
| First conversion at a code centre after 0 V or 1.2 V (overrange) | 0 wrong codes | 0 | all | extracted core | met |
| Codes at 0 V and at 1.2 V other than 0 and 7 (beyond_range) | 0 | 0 | all | extracted core | met |
| Core alone: DRC, LVS, LEF and nominal offset (signoff/notfa_core.toml) | 3 mV | 2.22 mV | ss_cold | extracted core | SIGNOFF PASS |

The last eleven rows are the project's own.
systematic_offset and squarer_match hold the match of the squarer to the comparator, which no row of the specification holds alone, and model_thresholds_tt is the row on which the model fault is judged.
step_mismatch and step_margin check the full-scale step on 16 mismatch samples and with reduced overdrive, the power-down rows the power-down input, and overrange and beyond_range the inputs beyond the references.
The model's ENOB is 2.91, 2.81, 2.97 and 2.92 bits at tt, ss_cold, ss_hot and ff_hot, and the transistors' on the same sine are given under Model.

### Dynamic margin

The short step bench (step_short) converts a full-scale step in every cycle of 20 and prints the least time from the last t to cross vdd/2 to GATE falling, over the upward and over the downward steps.
step_margin runs it with nominal devices and its levels 23 mV beyond the end taps, about two sigma of the end comparators' offset nearer than the code centres, and step_mismatch at the code centres on each of 16 fixed-seed mismatch samples.
A mismatch sample whose comparator 1 trips near three sigma below its tap was seen reading code 1 for code 0 after each downward step at ss_hot, so the step at the code centres does not hold on every part.

| Corner | step_margin errors | Least time up / down (ns) | step_mismatch errors, worst sample | Least time over the samples, up / down (ns) |
|---|---|---|---|---|
| tt | 0 | 1.74 / 0.99 | 0 | 1.86 / 0.93 |
| ss_cold | 0 | 0.76 / 1.11 | 0 | 0.98 / 1.14 |
| ss_hot | 0 | 1.12 / 0.53 | 0 | 1.31 / 0.48 |
| ff_hot | 0 | 2.43 / 0.91 | 0 | 2.50 / 0.75 |

### Inputs beyond the range

The overrange bench holds vin for one cycle at 0 V or at 1.2 V, then at a code centre for three, for every code centre.
1.2 V stands for the highest that the buck's divided output is taken to reach.

| Corner | Codes other than 0 at 0 V and 7 at 1.2 V (beyond_range) | Wrong first conversions back in range (overrange) | Cycles to recover |
|---|---|---|---|
| tt | 0 | 0 | 0 |
| ss_cold | 0 | 0 | 0 |
| ss_hot | 0 | 0 | 0 |
| ff_hot | 0 | 0 | 0 |

### Late move and overdrive

late_move is out of reach within this architecture at 0.8 mW, because the comparator and the squarer are two single-pole stages that need several times their gain-bandwidth product to build a gain of 90 in 4 ns (doc/late_move.md).
`make overdrive` ran the decision bench on the extracted core of commit b5d7d2a at 10, 15, 20, 30 and 40 mV past each tap, 4 ns before the falling edge.
The least overdrive below is the smallest at which it and every larger one of the sweep were latched right at all seven taps.

| Corner | Upward | Downward |
|---|---|---|
| tt | 20 mV | 30 mV |
| ss_cold | 40 mV | 30 mV |
| ss_hot | 30 mV | 30 mV |
| ff_hot | 15 mV | 30 mV |

## Timing of the outputs

The latches and encoder were also placed and routed by the stock OpenROAD flow on sky130hd (flow/run.tcl), and timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, with t7..t1 settling up to 4 ns after the rising edge.

| Parameter | Figure | Corner |
|---|---|---|
| t7..t1 settled after the rising edge of clk, as constrained | 4.0 ns at most | |
| b2..b0 settled after the rising edge of clk | 6.93 ns at most | slow |
| b2..b0 held after the next rising edge of clk | 0.54 ns at least | fast |
| Setup slack of b2..b0, with 2 ns left for the controller's wire and setup | 0.87 ns | slow |
| Worst setup slack of the logic (flow_setup) | 0.74 ns | fast |
| Worst hold slack of the logic (flow_hold) | 0.39 ns | fast |

The controller's flip-flop takes the code at the rising edge 10 ns after the one that opened the latches, so b2..b0 are stable from 6.93 ns to 10.54 ns after it.
The figures come from the routed logic (layout, the flow's own extraction), in the run of `tclsh flow/run.tcl` by the sign-off run named above.

## Views

| View | File | Made by |
|---|---|---|
| Schematic (SPICE) | spice/notfa_core.spice with spice/notfa_ladder.spice, spice/notfa_comparator.spice and spice/notfa_squarer.spice; spice/notfa.spice for the converter | Written by hand. It is the netlist that LVS compares with the layout |
| Layout (GDS) | build/gds/notfa_core.gds | `make layout`, Magic drawing the core with the kit's device generators (layout/notfa_core.tcl) |
| Abstract (LEF) | build/lef/notfa_core.lef | `make layout`, Magic writing the LEF of the drawn cell |
| Extracted netlist | build/signoff/notfa/netlists/notfa_core.spice | `signoff run signoff/notfa.toml`, which extracts the GDS with Magic (capacitance only) and simulates every row on it |
| Real-number model | model/notfa_core_model.sv and model/notfa_model.sv, with a parameter file per corner | The model bench writes params.txt for its corner from block simulations of the extracted core, in build/signoff/notfa/spec/model/CORNER after `signoff run`, or in the folder that `signoff sim signoff/notfa.toml model --corner CORNER --out FOLDER` names. model/params_tt.txt is the tt file, made that way and committed for the logic bench |
| Logic (RTL) | rtl/notfa_logic.sv | Written by hand. flow/run.tcl places and routes it on sky130hd with the OpenROAD flow scripts |

The latches and encoder of the converter are sky130_fd_sc_hd cells in spice/notfa.spice, and rtl/notfa_logic.sv describes the same function for the chip's logic simulation.
The GDS, the LEF and the extracted netlist are not committed, and come from the commands above.

## Changes from the published circuit

The published circuit is the textbook 3-bit flash converter of the reference Flash ADC (3 bit), section Signal path, after Chan Carusone, Johns and Martin, Analog Integrated Circuit Design, 2nd ed., on Nyquist-rate flash converters.
Notfa changes it as follows.

- A pfet_01v8_lvt input pair in place of the NMOS pair, because an NMOS pair cannot bias at the 375 mV bottom tap when slow and cold.
- Pair wells tied per tap (comparators 1 to 4 to vdd, 5 to 7 to their own tail node), to keep every comparator inside its common-mode window from ff_hot to ss_cold.
- A squarer whose switching threshold is centred on the comparator's balanced output, in place of a plain logic NAND, so that systematic offset stays within a few millivolts without trim. Its second input is the enable, so o drives one pull-up and one nfet.
- A power-down input en, with a pull-up on the bias line, a clamp on each comparator output and a wake-up timer that releases the squarers together.
- A buf_1 between each squarer and its latch, because the squarer's output is slow near V_M.
- Tails of 350 uA in all instead of the published 10 uA, split 60 uA on comparator 1, 70 uA on comparator 7, 50 uA on 3 and 4 and 40 uA on 2, 5 and 6, because after a full-scale step the end comparators swing furthest and the middle taps see the highest ladder resistance.

## Model

model/notfa_core_model.sv is a real-number model of notfa_core for the chip's simulations in Verilator, and model/notfa_model.sv joins it to the latches and encoder of rtl/notfa_logic.sv.
Both take en.
Each comparator holds its tap as a fraction of vrp - vrn, its offset and its delays, read from a parameter file for one corner together with the wake-up time of the bank.

A comparator switches once the input has stayed past its threshold for its delay, and a crossing back cancels the move.
The delay is read at the largest overdrive since the input crossed the threshold and at the depth, the farthest that the input had gone on the other side since the comparator last switched.
A fast input leaves the comparator at its far rest and keeps driving it well past the threshold, so its delays differ from those of a step from half an LSB.
The table for each comparator and direction holds moves to 5, 10, 20, 60 and 150 mV of overdrive from three starts: steps from half an LSB and from one LSB, and a ramp from the far end of the range at the steepest slope of a full-scale sine in band (pi times 50 MHz times vrp - vrn).
Each delay runs to the output of the buf_1 after t, where the converter's latch takes it, since the model's latches are the RTL's and have no delay of their own.
With en low every t is high, so the model reads code 7 while clk runs.
When en rises, every t takes its settled state at once after the wake-up time.

The model bench makes the parameter file from block simulations of the extracted core at the same corner, never from a deck that the model is judged against.
The taps come from an operating point of the core, the offsets from the DC sweep of each comparator with its squarer, the delays from a transient of the moves (model/delays.sp), and the wake-up from a transient out of power-down with vin at the centre of code 0 (model/wake.sp).
The bench then compares the model's transitions with the transistors' on the transfer deck, converts the sine, and runs the model through a power-down with the input moved while en is low, failing on any code other than 7 before the first right code.
In the sign-off run named under Electrical characteristics it gave:

| Corner | threshold_error_mv | enob_bits | inl_lsb | dnl_lsb | Bank wake-up, block simulation (ns) | Model wake-up to the first right code (ns) | Transistors' wake-up, power-down bench (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0.788 | 2.910 | 0.0036 | 0.0063 | 203.9 | 206 | 208 |
| ss_cold | 0.858 | 2.812 | 0.0054 | 0.0094 | 228.8 | 236 | 228 |
| ss_hot | 0.986 | 2.966 | 0.0063 | 0.0096 | 182.5 | 186 | 188 |
| ff_hot | 0.495 | 2.922 | 0.0029 | 0.0029 | 174.6 | 176 | 178 |

ENOB is taken from a three-parameter sine fit of 128 conversions of a full-scale sine at 49.2 MHz (63 cycles) after 8 conversions to settle, and INL and DNL from the model's slow ramp against the line through its first and last transitions.
The model's wake-up is one clock period later than the transistors' at ss_cold, where the bank's last t settles 0.8 ns after the falling edge at which the converter's latch already takes the right code.

### Agreement on a sine near Nyquist

`make sine` converts the same full-scale sine through the whole converter on the extracted core (benches/sine.sp) and through the model (the model bench) at each corner.
Both swing between the reference pins as the operating point gives them, and both ENOBs come from the sine fit of model/enob.tcl.
It ran on commit aac18fb, whose model and core are those of the sign-off run.

| Corner | Transistor ENOB (bits) | Model ENOB (bits) | Model minus transistors (bits) |
|---|---|---|---|
| tt | 2.960 | 2.910 | -0.050 |
| ss_cold | 2.752 | 2.812 | +0.060 |
| ss_hot | 2.938 | 2.966 | +0.028 |
| ff_hot | 2.927 | 2.922 | -0.005 |

An ideal 3-bit converter gives 2.962 bits on this record.
The model lies within 0.06 bit of the transistors at every corner.
Before the model took its delays from three starts it read 0.06 to 0.11 bits below them (2.881, 2.689, 2.843 and 2.816 bits).
At ss_cold the transistors themselves give 2.75 bits, below the 2.8 bits that the model_enob row asks of the model.

## Plots

The plots are made by `make plots` (scripts/datasheet.tcl with gnuplot) from the figures of the sign-off run that each one names.

![Transfer characteristic and transition error](transfer.png)

![Comparator offset over corners](offset.png)

![Late-move decision time per tap and corner](decision.png)

![Codes through power-down and wake-up at each corner](powerdown.png)

![Layout of notfa_core](notfa_core.png)

The layout picture is made by `make picture` (layout/picture.tcl) from the GDS that layout/notfa_core.tcl draws.

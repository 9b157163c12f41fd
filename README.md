# Notfa

Notfa is a 3-bit, 100 MS/s flash converter on SKY130 for the fast transient path of a digitally controlled buck regulator.
It converts its input between the references vrn = 0.3 V and vrp = 0.9 V in 75 mV steps, once per clock, and hands the controller a binary code half a clock after the input is taken.
With en low it powers down to leakage and reads code 7.
Every circuit is hand-written SPICE at transistor level on the kit's nfet_01v8, pfet_01v8 and pfet_01v8_lvt, with the latches and encoder from sky130_fd_sc_hd.
The datasheet is doc/datasheet.md.
Beside it, the window converter notfa_window resolves 18.75 mV steps over a 300 mV window placed by a 4-bit set point, with sixteen comparators trimmed once by a foreground calibration (section Window converter). It is built in SPICE on the schematic and not yet drawn.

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

Each comparator is a five-transistor amplifier with a pfet_01v8_lvt input pair (vin on MV, its tap on MR), an nfet_01v8 mirror load and a pfet_01v8 tail copied in 10 uA units from the bias device MB.
The output o falls when vin rises above the tap.
A NAND2 of o and the enable squares it into t, which is 1 when vin is above the tap.

The squarer is what sets the converter's systematic offset.
With the enable high its enable devices are a near short at the foot of the stack and off in the pull-up, so o meets one lvt pull-up (xpa) and one nfet (xna).
xna is sized so that the switching threshold V_M sits near the amplifier's balance output V_o0 at tt, and with xpa it follows V_o0 within 40 mV over process and temperature.
The pull-up is a long lvt pfet, whose current at V_M changes only a few times over the corners, where a plain NAND of pfet_01v8 devices would change by two decades (doc/failures.md).
The earlier squarer drove both stack devices from o, and its gate-drain capacitance, multiplied by the squarer's gain, made up most of the capacitance on o.
With one stack gate on o the squarer's gain at V_M fell from 71 to 24 at tt, and C_o at the decision point from 180 to 200 fF to 42 to 51 fF (`make chain`, schematic, doc/late_move.md).

en is a 1.8 V logic input, high to convert.
With en low, xmpd pulls vb to vdd, so MB and every tail are off, xmc1..xmc7 clamp every o to vss, and every t is held high, so the latches pass code 7 while clk runs.
The clamps matter at wake-up, because an o left floating keeps its charge through power-down and the squarer would act on that stale level.
When en rises, vb falls to its bias point on the 10 uA sink and the comparators come up, each at the rate of its own tail.
The squarers therefore take en_squarer from a wake-up timer rather than en itself, so that a latch never catches some comparators awake and others not.
A copy of the bias at a twentieth of MB's W/L charges the gate of a small nfet once the tails are on, and two inverters turn that into en_squarer, which releases all seven squarers together some 40 to 55 ns after the comparators have come up.
The code reads 7 until the first right code and is right from then on.
The timer draws no current once its node is at vdd, and in power-down enb empties it.

The pair wells of comparators 1 to 4 are tied to vdd, where body effect lifts their tail nodes clear of V_o0 at ff_hot.
Those of comparators 5 to 7 are tied to their own tail nodes, which leaves their tails headroom at ss_cold.
The comparator therefore brings its tail node out as a port (vin tap vb well tail o vdd vss).
The tails are 60 uA on comparator 1, 70 uA on comparator 7, 50 uA on 3 and 4 and 40 uA on 2, 5 and 6, 350 uA in all, because after a full-scale step the end comparators must swing furthest on half an LSB of overdrive.
There is no feedback amplifier and no self-biased block, since the bias current comes from outside, so no stability or start-up check applies.

### Changes from the published circuit

The published circuit is the textbook 3-bit flash converter of the reference Flash ADC (3 bit), section Signal path, after Chan Carusone, Johns and Martin, Analog Integrated Circuit Design, 2nd ed., on Nyquist-rate flash converters.
Notfa changes it as follows.

- A pfet_01v8_lvt input pair in place of the NMOS pair, because an NMOS pair cannot bias at the 375 mV bottom tap when slow and cold.
- Pair wells tied per tap, to keep every comparator inside its common-mode window.
- A squarer whose switching threshold is centred on the comparator's balance output, in place of a plain logic NAND. Its second input is en, so o drives only one pull-up and one stack device.
- A power-down input en, with a pull-up on vb, a clamp on each o and a wake-up timer that releases the squarers together.
- A buf_1 between each squarer and its latch.
- A larger tail current than the published 10 uA, split between the taps.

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

## Files

| Path | Contents |
|---|---|
| spice/notfa_ladder.spice | Eight res_high_po units of 2 kohm and two shorted dummies |
| spice/notfa_comparator.spice | The five-transistor comparator, sized per tap by its parameters |
| spice/notfa_squarer.spice | The squaring NAND2 |
| spice/notfa_core.spice | Bias, ladder, comparators and squarers, the schematic that LVS compares with the layout |
| spice/notfa.spice | The converter: core, buffers, latches and encoder |
| rtl/notfa_logic.sv | The latches and encoder as SystemVerilog |
| spice/notfa_string.spice | The window's 32 res_high_po_5p73 units of about 470 ohm and two shorted dummies |
| spice/notfa_trimmed.spice | The window comparator: five transistors, trim current on the mirror load and the input switch |
| spice/notfa_selector.spice | The 2:1 tap selector of W1..W15 with its local inverter |
| spice/notfa_window_core.spice | The window bank: bias, replica, power-down, wake-up timer, string, selectors, sixteen comparators and squarers, the leaf of signoff/notfa_window.toml |
| spice/notfa_window_logic.spice | The window logic in ngspice: its RTL through d_cosim, bridges, and the kit inverters and buffers on its outputs |
| spice/notfa_window.spice | The window converter: bank, buffers, latches and logic |
| rtl/notfa_window_logic.sv | Set point register, selects, trims, calibration search and ones counter |
| model/ | The real-number model of the core in Verilator with its enable and wake-up, the model bench with its block decks, the threshold extractor, the sine fit, the wake-up reader and the logic check around the model |
| flow/ | The OpenROAD flow of the logic on sky130hd and its slack and violation readers |
| layout/notfa_core.tcl | The Magic script that draws notfa_core from the kit's device generators and writes its LEF |
| layout/antenna.tcl | Magic's antenna check of the drawn core (`make antenna`) |
| layout/antenna_report.tcl | Reads that check's log and prints its violations |
| layout/picture.tcl | Draws doc/notfa_core.png from the layout (`make picture`) |
| benches/ | ngspice decks, the code readers benches/codes.tcl and benches/window_codes.tcl with the window's schedule, the window's drift and logic benches, and configurations for the crossings, the sine near Nyquist, the window's main job and the schematic-only analysis |
| scripts/overdrive.tcl | Collects the overdrive sweep of the decision bench (`make overdrive`) |
| scripts/sine.tcl | Puts the transistors' ENOB for a sine near Nyquist beside the model's (`make sine`) |
| scripts/datasheet.tcl | Draws the datasheet's plots from a sign-off run (`make plots`) |
| scripts/window_stimulus.tcl | Writes benches/window_stimulus.spice, the main window bench's stimulus, from benches/window_schedule.tcl |
| scripts/window_synth.tcl, scripts/window_cells.tcl | Synthesize the window logic into kit cells with Yosys and write it as a SPICE subcircuit (`make window-cells`) |
| signoff/ | The sign-off configurations (notfa, notfa_core, notfa_window), the locked limits and the pending list |
| doc/ | The datasheet with its plots, the design review table, the design failures, the late-move note with its three recorded attempts, and the layout picture |

## Layout

layout/notfa_core.tcl draws notfa_core in Magic from the kit's device generators into build/gds/notfa_core.gds and writes its LEF, build/lef/notfa_core.lef, from the drawn cell.
doc/notfa_core.png is its picture, made by layout/picture.tcl.
The ladder's ten res_high_po strips lie side by side in one substrate ring, a shorted dummy at each end, above the comparator bank.
The bank is a row of the bias unit, the wake-up timer and seven slices, each a comparator with its squarer and clamp, with vss, vb, vin (one met3 track for every pair) and vdd running the length of the row.
en_squarer and enb run on met3 along the foot of the bank, over the vss rail and away from every o, and en keeps to the bias unit's piece of that track.
The bias unit holds MB, and below it the power-down pull-up xmpd and the inverter that makes enb.
The timer, a cell of its own beside the bias unit, holds xtp in the nwell band with its gate on the vb line, xtr and the capacitor xtc below, and the two inverters, from whose output en_squarer drops straight to its track.
Each input pair is common-centroid in the order dummy, MR, MR, MV, MV, MV, MV, MR, MR, dummy, and each mirror load is interdigitated.
The squarer's nfets and the clamp stand in one row on the load's ring line, with xpa and xpb above them.
xna has two fingers, so that t sits on a single inner stripe with half the junction of one wide finger, and t leaves it on met2, down to the port and up to the drains of xpa and xpb.
o reaches xna's gate, the clamp's drain and xpa's gate on one short met1 column.
The widths of xna, xnb and xmpd are read from the defaults in the netlist, and the drawing holds for wa from 2.2 to 3.6 um, wb from 2 to 5 um and wpd from 0.5 to 3 um. A value outside these stops `make layout`.
The taps come down from the ladder on met3 tracks in the channel between, with tap4 straight above its slice.
signoff/notfa_core.toml checks the core alone (DRC with the kit's KLayout deck and Magic's rules, LVS with netgen, extraction of capacitance, the LEF) and holds its nominal offset to 3 mV at every corner.
signoff runs no antenna rules on an analog block, so `make antenna` runs Magic's antenna check on the drawn core.
Every row of signoff/notfa.toml simulates the extracted core.

## Results

The figures below come from the extracted core (Magic, capacitance only) with the kit cells as schematics, in the run `signoff run signoff/notfa.toml` that `make test` made on a clean clone of commit 72e3f09 at the corners tt, ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C).
signoff labels these rows "on the schematic" because the kit cells stay schematics; its netlist folder holds the extracted notfa_core that every row simulated.
Worst means the worst over those corners. The sigma rows use 30 fixed-seed mismatch samples at each corner, and step_mismatch 16.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| Conversion at tt (convert_tt) | 0 codes | 0 | tt | met |
| Conversion at every corner (convert) | 0 codes | 0 | all | met |
| Transitions on a slow ramp, 1 mV steps | 0.2 LSB | 0.039 LSB | ss_cold | met |
| Offset sigma, comparators 1 to 7 | 10 mV | 5.8 to 8.2 mV | ff_hot | met |
| Full-scale step, 100 cycles | 0 codes | 0 | all | met |
| Late move, 10 mV past each tap 4 ns before the falling edge | 0 codes | 7 (1 at ff_hot) | tt, ss_cold, ss_hot | out of reach, pending |
| Power at tt and 100 MS/s | 0.8 mW | 0.724 mW | tt | met |
| Largest nominal offset (systematic_offset) | 3 mV | 2.22 mV | ss_cold | met |
| Largest abs(V_M - V_o0) (squarer_match) | 60 mV | 39.9 mV | ss_cold | met |
| Short full-scale step over 16 mismatch samples (step_mismatch) | 0 codes | 0 | all | met |
| Short full-scale step 23 mV beyond the end taps (step_margin) | 0 codes | 0 | all | met |
| Current from vdd in power-down, clk and sink stopped (pd_current_ua) | 1 uA | 0.070 uA | ff_hot | met |
| From en rising to the first right code (wake_ns) | 500 ns | 228 ns | ss_cold | met |
| Codes other than 7 before the first right code (powerdown_codes) | 0 codes | 0 | all | met |
| First conversion after 0 V or 1.2 V (overrange) | 0 codes | 0 | all | met |
| Codes at 0 V and 1.2 V (beyond_range) | 0 codes | 0 | all | met |
| Core alone: DRC, LVS, LEF, extraction, nominal offset (signoff/notfa_core.toml) | 3 mV | 2.22 mV | ss_cold | SIGNOFF PASS |
| Model transitions against the transistors' (model_thresholds) | 4 mV | 0.99 mV | ss_hot | met |
| Model ENOB, sine near Nyquist, stretch (model_enob) | 2.8 bits at least | 2.81 bits | ss_cold | met, gates nothing |
| Logic bench around the model (logic_bench) | 0 checks | 0 | RTL | met |
| Unknown outputs after the first clock, Icarus (logic_reset) | 0 outputs | 0 | RTL | met |
| Routed logic, worst setup and hold slack, 5 % derate (flow_setup, flow_hold) | 0 ns at least | 0.74 and 0.39 ns | fast | met |
| Routed logic, DRC and antenna violations (flow_violations) | 0 | 0 | | met |

The drawn core is 6865 um2, and Magic extracts 835 fF of wiring in all, 8.0 to 10.1 fF on each o, 2.1 fF on each t, 40 fF on vin and 40 fF on en_squarer.
`make antenna` found no violation of the kit's antenna rules in the drawn core (Magic's antennacheck on commit 2dbad8f, the layout of this run).
The largest nominal offset is 0.83, 2.22, 1.73 and 1.14 mV at tt, ss_cold, ss_hot and ff_hot, and V_M sits 8 to 13 mV below V_o0 at tt, 35 to 40 mV below at ss_cold, 20 to 25 mV below at ss_hot and 10 to 15 mV above at ff_hot.
The model rows compare the real-number model with the extracted core at the same corner, the logic rows come from the RTL, and the flow rows from the routed logic on sky130hd.
The whole CI run on a clean clone of commit 4dd6fc3 took 102 minutes on 8 cores of a 2.0 GHz Xeon (18:31 to 20:13), over the 30 that CI aims at, with the configurations side by side on five cores for the window, three for the coarse converter and one for the drawn core: notfa.toml 6084 s, notfa_core.toml 198 s and notfa_window.toml 4408 s, and 424 tests passed beside them.
Their decks took 240, 4.1 and 333 core-minutes (command benches aside), and the window's main bench up to 16.9 minutes a run.
The coarse converter ran alone for its last 28 minutes, so make test now gives it half the cores; that share has not been timed in a whole run.
The run of commit 87f22c2, the configurations one after another with every core and the window's decks before the cuts of doc/failures.md, took 140 minutes on the same host, and the same benches took 69 minutes on the host of the clean-clone run of commit 6f888ac.
The datasheet, doc/datasheet.md, gives every row with its corner and source, the timing of the outputs and the model's figures per corner.

The short step bench (benches/step_short.sp) also prints the least time from the last t to cross vdd/2 to GATE falling, over the upward and over the downward steps.
With nominal devices at 23 mV beyond the end taps, and over the 16 mismatch samples at the code centres:

| Corner | At 23 mV, up / down (ns) | Least over 16 samples, up / down (ns) |
|---|---|---|
| tt | 1.74 / 0.99 | 1.86 / 0.93 |
| ss_cold | 0.76 / 1.11 | 0.98 / 1.14 |
| ss_hot | 1.12 / 0.53 | 1.31 / 0.48 |
| ff_hot | 2.43 / 0.91 | 2.50 / 0.75 |

Before the revision t7 crossed vdd/2 4.8 ns after the step and GATE fell 5.2 ns after it at ss_cold, 0.4 ns at the code centres with nominal devices.
The overrange bench reads code 0 at 0 V and code 7 at 1.2 V, and every first conversion back at a code centre right, at every corner, so recovery takes no extra cycle.
1.2 V stands for the highest input that the buck's divided output is taken to reach.

In power-down the current from vdd is 0.029 to 0.070 uA with clk and the bias sink stopped, 6.7 to 8.5 uA with clk running and the sink stopped, and 10.1 to 10.2 uA with the sink running and clk stopped, which is the sink's own current through xmpd.
The wake-up times are 208, 228, 188 and 178 ns at tt, ss_cold, ss_hot and ff_hot.
The model, with its wake-up from a block simulation of the extracted core out of power-down, reads its first right code 206, 236, 186 and 176 ns after en rises at the same corners (model bench, same run).

The late move is out of reach within this architecture (doc/late_move.md).
The revision brought decide_ns from 7.44 to 5.39 ns at tt and from 9.77 to 6.95 ns at ss_cold, and ff_hot now misses only tap 4 upward.
`make overdrive` ran the decision bench on the extracted core of commit b5d7d2a at each corner and overdrive, and recorded the least overdrive at which that overdrive and every larger one of the sweep were latched right 4 ns before the falling edge:

| Corner | Least overdrive upward | Least overdrive downward |
|---|---|---|
| tt | 20 mV | 30 mV |
| ss_cold | 40 mV | 30 mV |
| ss_hot | 30 mV | 30 mV |
| ff_hot | 15 mV | 30 mV |

`make crossings` ran every transistor bench once on the extracted core at the crossings of process against supply (ff_hot at 1.71 V, ss_cold at 1.89 V) and of transistors against passives (benches/crossings.toml), with nominal devices, on commit 8749b26, and the power-down bench again on commit 559732d, which has the wake-up timer.
The short step ran 23 mV beyond the end taps at the supply crossings and at the code centres at the passives crossings.

| Crossing | Conversion errors | Transitions (LSB) | Step errors | Power (mW) | Short step errors, least up / down (ns) | Overrange errors | Late move errors up / down | Largest offset (mV) | Largest abs(V_M - V_o0) (mV) | Wake-up (ns), stale codes, power-down current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot, 1.71 V | 0 | 0.014 | 0 | 0.741 | 0, 2.18 / 1.01 | 0 | 3 / 7 | 1.09 | 9.6 | 178, 0, 0.066 |
| ss_cold, 1.89 V | 0 | 0.018 | 0 | 0.726 | 0, 1.47 / 1.12 | 0 | 7 / 7 | 0.70 | 12.8 | 228, 0, 0.028 |
| ss_cold, low resistors and capacitors | 0 | 0.041 | 0 | 0.649 | 0, 1.70 / 1.99 | 0 | 7 / 7 | 2.22 | 40.0 | 228, 0, 0.029 |
| ff_hot at 1.71 V, high resistors and capacitors | 0 | 0.018 | 0 | 0.729 | 0, 2.65 / 1.58 | 0 | 4 / 7 | 1.09 | 9.6 | 178, 0, 0.066 |
| tt, high resistors and capacitors | 0 | 0.018 | 0 | 0.720 | 0, 2.36 / 1.71 | 0 | 7 / 7 | 0.83 | 12.9 | 208, 0, 0.032 |

Every row but the late move holds at the crossings. The headroom bench's least drops there are 330 mV of V_SD on MV (ff_hot at 1.71 V with high resistors), 138 mV on MT (ss_cold with low resistors), and 204 mV of o's high rest above V_M (ff_hot at 1.71 V).

`make sine` converted a full-scale sine of 63 cycles in 128 conversions (49.2 MHz at 100 MS/s), after 8 settling conversions, on the transistors (benches/sine.sp on the extracted core) and on the model (the model bench), at each corner on commit aac18fb.
Both take the same input, swinging between the reference pins as the operating point gives them, and both ENOBs come from the sine fit of model/enob.tcl.
One transistor run took 163 s of CPU at tt.

| Corner | Transistor ENOB (bits) | Model ENOB (bits) | Model minus transistors (bits) |
|---|---|---|---|
| tt | 2.960 | 2.910 | -0.050 |
| ss_cold | 2.752 | 2.812 | +0.060 |
| ss_hot | 2.938 | 2.966 | +0.028 |
| ff_hot | 2.927 | 2.922 | -0.005 |

An ideal 3-bit converter gives 2.962 bits on this record.
The model lies within 0.06 bit of the transistors at every corner, where before it took its delays from three starts it read 0.06 to 0.11 bits below them.
At ss_cold the transistors give 2.75 bits, below the 2.8 bits that the model_enob row asks of the model.

The list of open items is signoff/pending, which `make test` prints.

## Logic bench and faults

The logic bench (benches/logic.tcl) runs the reset test in Icarus and model/logic_check.tcl, which drives the model of the core at tt around the latches and encoder of rtl/notfa_logic.sv.
The input takes its level at every rising edge of clk, and in 269 of the 443 conversions moves again just after the falling edge, to the centre of a code other than the one just taken.
The code is read 1 ns after the falling edge and again just before the next rising edge, and both reads must give the code of the level held at the falling edge.
In the other 174 the input stays put while clk is low, because the next level lies near a transition and is reached from the centre of its own code.
Every move that crosses a transition ends half an LSB or more past it and a full decision time at tt before the read that it affects, so a failure points at the latches or the encoder and not at the comparators.

Each fault below is a patch with a deliberate bug that signoff applies to a copy of the project, and the row or check it names must then fail.

| Patch | Bug | Fails |
|---|---|---|
| tests/faults/buffer_slip.patch | The buffer of comparator 3 reads t4, so code 3 reads as 2 | convert_tt |
| tests/faults/latch_neighbour.patch | Latch 4 reads the buffer of comparator 5, so transition 4 moves up to tap 5 | model_thresholds_tt |
| tests/faults/logic_slip.patch | b1 of the encoder takes h5 in place of h6, so code 5 reads as 7 and code 6 as 4 | logic_bench |
| tests/faults/latch_phase.patch | The latches are transparent while clk is low and hold from its rising edge | logic_bench |
| tests/faults/tap_strap.patch | tap2 takes the met3 track of tap3 | lvs of signoff/notfa_core.toml |

The bench also runs the model through a power-down, en low from 48 to 350 ns with the input moved from code 5 to code 2 while en is low, and every code from en falling to the first right code must be 7 and every code after it right.
That adds 80 checks, so the bench makes 966.

A latch open on the wrong phase reads the right code after the falling edge, so only the second read catches it.
`signoff sim signoff/notfa.toml logic` on a copy of commit 629b6a5 with latch_phase.patch applied counted 269 failures in 886 checks, every one on a read before the rising edge, and the same command on the unpatched commit counted none.
The patched logic bench took 13 s inside `signoff run --only faults`, so latch_phase runs with the other faults.
In the sign-off run of commit 72e3f09 each patch was applied to a copy, and the row or check that it names failed every time.

## Window converter

The window converter, notfa_window, resolves a quarter of the coarse step over a 300 mV window that a 4-bit set point places, for regulation around the set point and for a soft start that ramps it.
It converts vinw in LSB_w = (vrp - vrn)/32 = 18.75 mV steps, once per clock, into a 4-bit code w and an over flag, on the same references, clock and supplies as the coarse converter.
Sixteen comparators W0..W15 share a 32-unit string and are rotated over its taps by the set point, and each is trimmed once by a foreground calibration at start-up.
The figures of this section come from the schematic of notfa_window_core with estimated wire loads and junction areas, and the logic runs as its RTL through d_cosim.

```
 vrp ─┬─ 32 units of res_high_po_5p73 ─ f31 ... f1 ─┬─ vrn          shorted dummy unit at each end
      │        │                                    │
      │   selector j (f_j or f_j+16)               trim replica on f15 and f16 ─ vt
 vinw ─┴─ input switch ─ Wj (MV) ── tap (MR) ── o_j ─ squarer ─ t_j       W0 on f16, j = 1..15
 bnw ─── MBW ─ tails of W0..W15 and the replica     enw ─ pull-up, clamps, wake-up timer
                                  notfa_window_core
 ────────────────────────────────────────────────────────────────────────────────────────────
 t_j ─ buf_1 ─ dlxtp_1 ─ q_j ─ ones counter ─ w3..w0, over              clk ─ clkbuf_4 ─ latch GATE
 sp3..sp0, cal, rstn ─ set point register, selects, sixteen 6-bit trims, search ─ inv_1 ─ bank
                                  notfa_window_logic (RTL, d_cosim in ngspice)
```

### Design

With set point sp, comparator Wj sits on f_(j+16) when j <= sp and on f_j when j > sp, and W0 always sits on f16.
At every set point the sixteen comparators hold f_(sp+1)..f_(sp+16) once each, so the number of comparators that read vinw above their tap is the code whichever comparator holds which tap.
The encoder is a ones counter of the latched outputs, w = min(count, 15) and over = (count = 16), so a comparator that reads wrong near its own transition moves the code by one at most.
Window transition k lies at f_(sp+k), and w reads 8 from 0.45 V + sp x 18.75 mV, so the controller's error is w - 8.

Each comparator is the coarse five-transistor amplifier with a pfet_01v8_lvt pair, an nfet_01v8 mirror load of 6.4/0.5 and a 17.5 uA tail, followed by the coarse notfa_squarer.
Every comparator meets both of its taps, 300 mV apart, so the pair wells are all on vdd and the pair size follows the taps that a comparator can take.
W1 to W5 reach the 0.319 V bottom tap and take a 12/1 pair, whose larger V_SG keeps MV saturated at ff_hot.
W11 to W15 reach the 0.881 V top tap and take a 20/0.5 pair, whose lower V_SG leaves the tail its headroom at ss_cold.
W0 and W6 to W10 take 16/0.75.
The squarer's xna is 4.4 um here, which puts V_M on V_o0 at ff_hot, where the bottom taps have the least gain, so the offset changes little between a comparator's two taps.

The trim is a binary-weighted current, a sign bit and five magnitude bits, sunk from the diode side of the mirror load to raise the trip point or from the output to lower it.
Its unit comes from a replica pair at the comparators' current per square with one string unit (f15 to f16) across its gates, so that the unit current is gm x 18.75 mV and the input-referred step is a fixed share of LSB_w at every corner and temperature.
Each 0.5 um trim finger copies a sixth of the replica's difference current, and the finger width follows the pair size (0.44, 0.5 and 0.56 um) so that the step is alike for every comparator.
In calibration an input switch puts each comparator's MV gate on its own tap, so that the comparator reports only its offset.
The search decides the sign at trim zero and then the five magnitude bits from the top, all sixteen comparators in parallel, each decision read from the comparator's own latch four cycles after the trim changed.
The trim and search registers run on a clock through a sky130_fd_sc_hd__dlclkp_1 that runs only in calibration and reset, so in conversion only the set point register runs on clk.
What calibration cannot remove is the string's own mismatch, since each comparator is trimmed to its tap, so the string units are 7.1 um of res_high_po_5p73 (about 470 ohm, 0.5 % a unit) and the transitions are judged against vrn_pin + m (vrp_pin - vrn_pin)/32 from the reference pins.

Power-down works as in the coarse converter. With enw low, bnw is pulled to vdd, every o is clamped, every t is high, and the latches give count 16, so w reads 15 with over set.
The trim registers keep their codes through power-down, so no calibration is needed after wake-up.

### Ports

| Port | Direction | Description |
|---|---|---|
| vinw | input | Converted input, 0.3 to 0.9 V, with its own 500 ohm path from the divided node |
| vrp, vrn | input | The references, shared with the coarse converter |
| bnw | bias | Bias current of 10 uA, sunk from bnw to ground |
| enw | input | High to convert, low for power-down. 1.8 V logic |
| rstn | input | Low clears the trims and the search |
| cal | input | High starts a calibration at the next rising edge of clk |
| sp3..sp0 | input | Set point, taken at each rising edge of clk |
| clk | input | 100 MHz, shared with the coarse converter |
| w3..w0, over | output | Code and over flag, settling within 2 ns after the falling edge of clk and taken at the next rising edge. A one-LSB move of vinw shows in the code from the second falling edge after the move, and the first conversion may still read the old code. |
| cal_done | output | High from the end of a calibration while cal stays high |
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V) and ground |

### Start-up and set point changes

The sequence at start-up is rstn low, enw high, the wake-up of the bank, then cal high until cal_done, at most 30 cycles later.
The calibration must run at the set point that the converter will use first, and it holds at the others.
A new sp is taken at a rising edge and the selectors switch in that high phase, so the conversion at that falling edge may be wrong and the next one is right.

### Input paths

vin and vinw must each have their own source path.
On one 500 ohm source the window's input capacitance (0.50 to 0.59 pF at 0.6 V on the schematic, block bench) and its kickback would land on the coarse converter's input, whose full-scale step keeps only 0.5 to 0.8 ns of margin at the slow corners.
The chip drives both from the divided node through a resistor each, and the dual bench drives one source through two 500 ohm resistors.

### Results

The figures below come from `signoff run signoff/notfa_window.toml` on commit 6e71a70 in the working tree (schematic of notfa_window_core, kit cells as schematics, the logic as RTL through d_cosim), at tt, ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C).
In that run the main bench's reader took the two conversions after the move from 0.9 V to code 0's centre at ss_hot, 11.8 mV apart, for two levels and gave no figure at ss_hot, so those codes were read again by the committed reader from the same run's table.
The sigma, trim range and common-mode rows use 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Conversion at tt (window_convert_tt), wrong codes | 0 | 1 | | | | missed, pending |
| Conversion at every corner (window_convert) | 0 | 1 | 2 | 2 | 0 | missed, pending |
| Staircase, two cycles a level, second conversion judged (window_track, window_track_tt) | 0 | 0 | 0 | 0 | 0 | met |
| Recovery from 0.3 V and 0.9 V (window_recovery) | 0 | 0 | 0 | 1 | 0 | missed, pending |
| Set point ramp and jump (window_setpoint) | 0 | 0 | 1 | 2 | 0 | missed, pending |
| Calibration cycles (window_cal_cycles) | 30 | 25 | 25 | 25 | 25 | met |
| Largest transition error on a slow ramp (window_transitions) | 3.75 mV | 1.17 | 1.60 | 1.25 | 0.49 | met |
| Offset sigma, W0 to W15 (window_offset_sigma_0 to _15) | 8 mV | 4.80 to 7.17 | | | | met |
| Largest trim step (window_trim_step) | 2 mV | 1.60 | 1.59 | 1.62 | 1.76 | met |
| Largest offset as a share of its trim range (window_trim_range) | 75 % | 42.2 | | | | met |
| Largest offset change between a comparator's taps (window_cm_shift) | 1.5 mV | 0.56 | | | | met |
| Transition error at -40 and 125 C, trims from 27 C (window_drift) | 3.75 mV | 1.33 | | | | met |
| Window power on the staircase (window_power) | 0.7 mW | 0.604 | | | | met |
| Both converters on full-scale steps (dual_power) | 1.5 mW | 1.387 | | | | met |
| Coarse step with both inputs on one source (dual_step), wrong codes | 0 | 0 | 10 | 0 | 0 | missed, pending |
| Power-down current from vdd, clk and sink stopped (window_pd_current) | 0.5 uA | 0.033 | 0.029 | 0.062 | 0.390 | met |
| Wake-up to the first right code (window_wake) | 500 ns | 158 | 178 | 148 | 138 | met |
| Codes other than 15 with over in power-down (window_powerdown_codes) | 0 | 0 | 0 | 0 | 0 | met |
| Logic bench (window_logic_bench), failed checks of 950 | 0 | 0 | | | | met, RTL |
| Unknown outputs after reset, Icarus (window_logic_reset) | 0 | 0 | | | | met, RTL |
| Logic power, synthesized kit cells (window_logic_power) | 0.1 mW | 0.025 | | | | met |
| Logic leakage, clk stopped (window_logic_leakage) | 0.5 uA | 0.008 | 0.006 | 0.012 | 0.378 | met |

The untrimmed nominal offsets are 1.2, 2.3, 2.2 and 0.04 mV at most, the trim step 1.46 to 1.76 mV and its range 45 to 53 mV at the four corners, and vinw's capacitance at 0.6 V is 0.53, 0.50, 0.59 and 0.59 pF (block bench, nominal devices).
The search found 25 cycles from cal rising to cal_done at every corner.
In power-down the current from vdd is 10.2 to 10.6 uA with the sink running (it flows through the pull-up) and 14.9 to 20.1 uA with clk running, so the controller stops clk and the sink in power-down as for the coarse converter.
The window's miss at the slow corners is one kind: a comparator that must leave a deep state, after a move across the window or a change of tap, and end 9.4 mV on the other side does not decide within the 15 ns to the second conversion, and after sp changes by fifteen the kick of fifteen selectors switching at once moves vinw and the taps by some 10 mV.
The one-LSB staircase, where each comparator starts only 9.4 mV on the other side, is right at every corner on the second conversion after each step.
The first conversion after a one-LSB step was seen wrong at ss_cold whatever the phase of the move, and at tt when vinw moves late in the low phase of clk.
On a full-scale step in every cycle at ss_cold, the window's first conversion at the high level reads count 15 for 16, while the coarse converter keeps every code and its margin with the window on the same source.
doc/failures.md keeps the cases, and signoff/pending the rows.

The window configuration took 35.7 minutes of wall time and 232 core-minutes in that run, against the 60 core-minutes that the window is given in CI: the main bench 73 core-minutes (4 runs, up to 19.5 minutes each), the block bench 70 (34 runs, 30 of them mismatch samples), power-down 35, dual 25, ramp 19, and the logic's decks 11.
A DC point of the block bench costs some 40 Newton iterations under signoff's HSPICE compatibility mode, and each simulated microsecond of the whole window some 8 core-minutes.
In the clean-clone CI run of commit 4dd6fc3 on 8 cores of a 2.0 GHz Xeon, with five of them for the window, its decks took 333 core-minutes against 466 in the run of commit 87f22c2 on the same host: the main bench 63 (up to 16.9 minutes a run), the block bench 185, dual 29, power-down 19, ramp 15 and the logic's decks 22. Its decks keep trtol at 7 and factor with KLU, the block bench trims one comparator at a time in its third setting, and the ramp and power-down decks cap the step at 1 ns (doc/failures.md, "CI passed its 120-minute limit"). Every count of wrong codes, the calibration cycles and the faults came out as in the run of commit 87f22c2, the transitions within 0.01 mV, the trim steps within 0.002 mV and the window's power 0.606 mW against 0.604.
`make window-mismatch` has not been run, since it would take some nine core-hours at the main bench's 16 minutes a run at tt on an idle core.

### Faults

| Patch | Bug | Fails |
|---|---|---|
| tests/faults/window_select_swap.patch | The selector of W5 takes its taps in the wrong order | window_drift |
| tests/faults/window_search_slip.patch | The search keeps a magnitude bit on the wrong decision | window_logic_bench |

With the search fault applied to a copy, the logic bench counted 214 failures in 950 checks, and none without it.

## Running it

The project needs the SKY130 kit under $PDK_ROOT (sky130A), ngspice 45, Magic 8.3, netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under $FLOW_HOME, tclsh 8.6, make, patch, g++, and the sign-off command `signoff`.
`signoff` judges every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off.

- `make` runs the main job: the eight clocked conversions at tt, which print the eight codes.
- `make window` runs the window's main job: reset, calibration at sp = 8 and every code centre at sp = 8 at tt, which print the code read at each centre (16 for over) and the calibration's cycles.
- `make layout` draws the core into build/gds/notfa_core.gds and writes build/lef/notfa_core.lef.
- `make antenna` runs Magic's antenna check on the drawn core and prints its violations.
- `make test` runs the project's own tests, draws the layout, then runs `signoff run` on each configuration in signoff/ side by side, prints each one's output and the time of each bench once it has ended, and prints signoff/pending.
- `make crossings`, `make overdrive`, `make sine`, `make saturation` and `make chain` run the longer sweeps and the schematic-only analysis outside CI.
- `make window-mismatch` runs the calibrated window converter over 8 fixed-seed mismatch samples at tt and ss_cold (main bench and ramp) outside CI and prints each run's rows, failures too.
- `make cosim` builds the window logic for d_cosim with Verilator, and `make window-cells` synthesizes it into kit cells with Yosys. `make test` builds both.
- `make plots RUN="..."` draws the datasheet's plots from the sign-off run in build/signoff/notfa, and installs Debian's gnuplot-nox for it.

On a fresh machine `bash .ci/run` installs the Debian packages it needs and then calls `make test`.

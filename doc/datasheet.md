# Notfa datasheet

Notfa is a 3-bit, 100 MS/s flash converter on SKY130 for the fast transient path of a digitally controlled buck regulator.
It converts the divided output node between vrn = 0.3 V and vrp = 0.9 V in 75 mV steps, once per clock, so that the controller sees a load step within one clock.
The comparator bank is drawn in Magic and signed off extracted, and the latches and encoder are sky130_fd_sc_hd cells.

```
 vrp ─┬─ R8 ─ tap7 ─ R7 ─ ... ─ tap1 ─ R1 ─┬─ vrn          shorted dummy unit at each end
      │         │                    │
 vin ─┴─── comparator 7 ─ o7 ─ squarer 7 ─ t7      ...      comparator 1 ─ o1 ─ squarer 1 ─ t1
 bn  ─── MB (bias unit) ─ vb ─ tails of the seven comparators
                                   notfa_core
 ────────────────────────────────────────────────────────────────────────────────────────────
 t7..t1 ─ buf_1 ─ dlxtp_1 latches ─ q7..q1 ─ and2b_1 one-hot ─ or4_1 ─ b2 b1 b0
 clk ─ clkbuf_2 ─ latch GATE                              sky130_fd_sc_hd cells
```

## Design

The ladder is eight res_high_po units of 2 kohm between vrp and vrn, with taps at 375 mV to 825 mV.
Each tap has a five-transistor comparator with a pfet_01v8_lvt input pair (vin on one side, the tap on the other), an nfet_01v8 mirror load and a pfet_01v8 tail copied from the bias unit MB in 10 uA units.
Its output o falls when vin rises above the tap, and a NAND2 with both inputs on o squares o into t_k, which is high when vin is above tap k.

The squarer sets the converter's systematic offset.
Its switching threshold V_M must sit at the comparator's balanced output V_o0, or the difference appears at the input divided by the comparator's gain.
The nfet stack of the squarer is sized for V_M = V_o0 at tt, and its pull-up is a long lvt pfet whose current at V_M changes only a few times over the corners, so V_M follows V_o0 within 28 mV from -40 to 125 C and 1.71 to 1.89 V.
The largest nominal offset of the seven comparators is then 2.7 mV without trim.

Each t_k passes a buf_1 to a dlxtp_1 latch.
The one-hot stage takes h_k = q_k and not q_(k+1), with q7 standing for code 7, and three or4_1 gates give b2, b1 and b0.

## Normal operation

The references come from a low-impedance source (the benches use 50 ohm), the bias is 10 uA sunk from bn, and clk runs at 100 MHz with a 50 % duty cycle.
The comparators run continuously.
While clk is high the latches pass t7..t1 to the encoder, and at the falling edge of clk they hold.
The code settles after the falling edge and is taken by the controller's flip-flop at the next rising edge, half a period after the input was taken.
The latches start in an unknown state and are defined after the first high phase of clk.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | Converted input, 0.3 to 0.9 V |
| vrp | input | Top of the ladder, 0.9 V |
| vrn | input | Bottom of the ladder, 0.3 V |
| bn | bias | Bias current of 10 uA, sunk from bn to ground |
| clk | input | 100 MHz, 50 % duty. The latches follow while clk is high and hold from its falling edge |
| b2 b1 b0 | output | Code, settling after the falling edge of clk and taken by the controller at the next rising edge |
| vdd | supply | 1.8 V (1.71 to 1.89 V) |
| vss | ground | |

## Electrical characteristics

The corners are tt (1.8 V, 25 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C), with high resistors and capacitors at the slow corners and low ones at ff_hot.
Transistor figures come from the extracted core (Magic, capacitance only) with the latches, encoder and buffers as kit-cell schematics.
Worst is the worst over the four corners, and the sigma rows use 30 fixed-seed mismatch samples at each corner.
Every figure below comes from RUN_LABEL, unless the row names another run.

ROWS_TABLE

late_move is out of reach within this architecture at 0.8 mW, because the comparator and the squarer are two single-pole stages that need several times their gain-bandwidth product to build a gain of 90 in 4 ns (doc/late_move.md).
The least overdrive that each corner latches right 4 ns before the falling edge, from `make overdrive` on the extracted core of commit 421e368, is:

| Corner | Upward | Downward |
|---|---|---|
| tt | 40 mV | 40 mV |
| ss_cold | above 40 mV | 40 mV |
| ss_hot | above 40 mV | above 40 mV |
| ff_hot | 30 mV | 40 mV |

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

## Changes from the published circuit

The published circuit is the textbook 3-bit flash converter of the reference Flash ADC (3 bit), section Signal path, after Chan Carusone, Johns and Martin, Analog Integrated Circuit Design, 2nd ed., on Nyquist-rate flash converters.
Notfa changes it as follows.

- A pfet_01v8_lvt input pair in place of the NMOS pair, because an NMOS pair cannot bias at the 375 mV bottom tap when slow and cold.
- Pair wells tied per tap (comparators 1 to 4 to vdd, 5 to 7 to their own tail node), to keep every comparator inside its common-mode window from ff_hot to ss_cold.
- A squarer whose switching threshold is centred on the comparator's balanced output, in place of a plain logic NAND, so that systematic offset stays within a few millivolts without trim.
- A buf_1 between each squarer and its latch, because the squarer's output is slow near V_M.
- Tails of 350 uA in all instead of the published 10 uA, split 60 uA on comparator 1, 70 uA on comparator 7, 50 uA on 3 and 4 and 40 uA on 2, 5 and 6, because after a full-scale step the end comparators swing furthest and the middle taps see the highest ladder resistance.

## Model

model/notfa_core_model.sv is a real-number model of notfa_core for the chip's simulations in Verilator, and model/notfa_model.sv joins it to the latches and encoder of rtl/notfa_logic.sv.
Each comparator holds its tap as a fraction of vrp - vrn, its offset, and its delay as a function of overdrive, read from a parameter file for one corner.
The model bench makes that file from block simulations of the extracted core at the same corner and compares the model's transitions with the transistors' on the transfer deck.

## Plots

The plots are made by `make plots` (scripts/datasheet.tcl with gnuplot) from the figures of the sign-off run that each one names.

![Transfer characteristic and transition error](transfer.png)

![Comparator offset over corners](offset.png)

![Late-move decision time per tap and corner](decision.png)

![Layout of notfa_core](notfa_core.png)

The layout picture is made by `make picture` (layout/picture.tcl) from the GDS that layout/notfa_core.tcl draws.

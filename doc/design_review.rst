Design review
=============

The plan was reviewed before design work from the requirements and the plan alone, by working concrete cases through it by hand at the worst corners (headroom, range, speed, power and CPU time) against the kit's model cards, mismatch coefficients and standard-cell Liberty.
The first transistor-level cut was then read against the plan and its benches were run at tt and at two supply crossings, together with trial variants of the comparator and squarer.
Findings R1 to R7 and S1 come from the plan, F1 to F6 from the first cut, G1 to G6 from the drawn core with extra runs on its extracted netlist (a short step over mismatch, inputs beyond the range, a sine through the transistors and the model), P1 to P4 from the plan of the core revision with short schematic runs of copies, and V1 to V5 from the plan of the window converter, worked by hand from the kit's models and the standard-cell Liberty.
Each finding is kept with the case that shows it, how severe it is, what was done, and the bench or run that covers it.
The benches in the last column run in ``signoff run signoff/notfa.toml``, on the extracted core once it is drawn, and those of V1 to V5 in ``signoff run signoff/notfa_window.toml`` on the schematic of notfa_window_core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Tap 7 at ss_hot and ss_cold, vin from one LSB below to 10 mV above the tap, 4 ns before the falling edge. The pair's gm is lower than first assumed and o swings up to 0.85 V, so the decision takes 4.0 to 5.3 ns.
     - Blocks late_move
     - A buf_1 after each squarer and a small squarer (about 17 fF on o). The tails were split 60 uA on comparator 1, 70 uA on comparator 7, 50 uA on 3 and 4 and 40 uA on 2, 5 and 6, because after a full-scale step the end taps must swing furthest and after a one-code move the middle taps decide last. The row is still missed (decide_ns 7.5 ns at tt on the extracted core, 5.39 ns after the core revision) and stays pending.
     - ``decision`` prints decide_ns and, per tap, when vin reaches tap + 9 mV, when o crosses V_M, when t crosses vdd/2 and when GATE falls, at every corner.
   * - R2
     - Comparator 1 at ff_hot (1.89 V, 125 C). The lvt threshold falls by 0.3 V, the tail node sits close to V_o0, MV leaves saturation and t1 sticks high.
     - Blocks convert, transitions and offset_sigma_1 to 3
     - Wells of comparators 1 to 4 on vdd, a load near moderate inversion, and longer, narrower pairs (16/0.75) on the bottom four taps.
     - ``headroom`` prints V_SD - V_DSsat of MV and o's high rest minus V_M per tap at every corner; ``conversion`` and ``offset`` run at ff_hot.
   * - R3
     - Comparator 7 at ss_cold (1.71 V, -40 C). V_SG of the pair rises and MT has no V_SD left, so the tail current sags.
     - Blocks late_move at ss_cold
     - Wells of comparators 5 to 7 on their own tail node, top pairs kept short (20/0.5), and a wider bias unit (32/0.5) for a lower V_DSsat.
     - ``headroom`` prints V_SD - V_DSsat of MT per tap; ``decision`` runs at ss_cold.
   * - R4
     - A plain NAND's V_M follows the pfet threshold while V_o0 follows the nfet. From tt to the corners the gap moves by 0.1 to 0.2 V, several millivolts of offset.
     - Erodes transitions
     - The squarer's pull-up is a long lvt pfet (0.42/1) whose current at V_M changes only a few times over the corners, and its o device is a short nfet (3.3/0.15 in two fingers) whose width puts V_M near V_o0 at tt. The stack does not copy the load's current density or length. The match over corners comes from the pull-up's own change against the short-channel nfet, so it is held by the rows below and not by construction.
     - ``headroom`` prints V_M - V_o0 and A_v per tap at every corner, held by the project row squarer_match.
   * - R5
     - The step bench at tt with 55 uA tails would draw 0.81 to 0.83 mW, and the power table did not add up.
     - Blocks power
     - 330 uA of tail current in all, under the 336 uA ceiling of the plan's power table (now 350 uA, 60, 40, 50, 50, 40, 40 and 70 uA on comparators 1 to 7, within the row as the step bench measures it), and power defined as vdd's power plus the magnitudes at vrp and vrn.
     - ``step`` prints power_mw; row power at tt.
   * - R6
     - A 700-cycle transfer ramp at every corner, rerun by the model bench and a fault, needs 170 to 300 core-minutes against 240.
     - Erodes margin, risks a time-out
     - A ramp of 33 conversions around each tap in 1 mV steps (16 mV either side, just past the 15 mV of the row), a maximum time step in every transient (200 ps in the step and transfer decks, 50 ps in the decision deck, which reads timing, and 20 ps in the short conversion deck), faults aimed at short benches.
     - The CI log prints the time of each signoff run and of each bench; the model bench runs benches/transfer.sp at every corner, and the model fault reruns the project row model_thresholds_tt alone.
   * - R7
     - All seven pairs kick their taps together on a full-scale step, and the taps take about 2.6 ns to settle to 1 mV.
     - Erodes margin
     - None needed: the step comes at the rising edge and the high phase is 5 ns.
     - ``step`` errors at every corner, row full_scale_step.
   * - S1
     - A top comparator at ss_cold with V_M 300 mV above V_o0 and A_v of 30 has 10 mV of systematic offset. That passes transitions, the sigma rows remove the mean, and late_move even improves, so the match could be lost with every row met.
     - Erodes the design's main feature
     - Two project rows at every corner: the largest nominal offset of the seven comparators (at most 3 mV) and the largest abs(V_M - V_o0) (at most 60 mV).
     - Rows systematic_offset (``offset.worst_offset_mv``) and squarer_match (``headroom.worst_vm_gap_mv``) in signoff/notfa.toml.
   * - F1
     - The decision bench at tt gives decide_ns 8.0 ns (10.0 ns at ss_cold, first cut; 7.5 and 9.8 ns on the extracted core as committed) against a latch that closes 4.15 ns after the move, with every code wrong at every corner. The comparator and squarer, as two single-pole stages, need about four times their GBW product to build a gain of 90 in time at ss_cold.
     - Blocks late_move
     - None within the architecture at 0.8 mW. The row stays pending with its best figure, and doc/late_move.md gives the gain-bandwidth analysis with the measured figures per tap. Three attempts are recorded in doc/late_move/.
     - ``decision`` at every corner, and ``make overdrive``, which records the least overdrive latched right in 4 ns per corner and direction.
   * - F2
     - The late move was counted from the ideal tap of the sources. The ladder current through the 50 ohm reference resistors moves the pins by 1.9 mV, so the move went 8.6 mV past tap 1 and 11.4 mV past tap 7.
     - Erodes the figure
     - The decision bench takes its levels from the reference pins after an operating point.
     - ``decision`` prints each tap's real overdrive at the falling edge in both directions.
   * - F3
     - Every downward late move is wrong at every corner, and no row holds the downward direction.
     - Erodes the function
     - errors_down stays printed, and the overdrive sweep, the README and doc/datasheet.md give both directions.
     - ``decision`` prints errors_down; ``make overdrive`` records both directions.
   * - F4
     - The squarer's comment claimed the stack runs at the load's current density, the notes gave the pull-up as 0.42/4, and an ideal-source check in the notes did not reproduce.
     - Erodes trust in the notes
     - Comments and doc/failures.md now say what the netlist does. The ideal-source check was rerun (-30, -3, -35 and -62 mV at tt, ss_cold, ss_hot and ff_hot). Two-in-series stacks at L = 0.18 were tried at four corners and tracked worse with the lvt pull-up (51 mV at ff_hot), so the stack stays at L = 0.15 (now two series devices of 6.6/0.15, each in two fingers of 3.3 um, doc/failures.md).
     - ``headroom`` and ``offset`` at four corners, rows squarer_match and systematic_offset.
   * - F5
     - The review table said the plan was reviewed by people.
     - Style
     - The introduction above says how the plan was reviewed, without people or meetings.
     - None needed.
   * - F6
     - The crossings ran conversion, offset and headroom only, and decision misses every code at both supply crossings.
     - Erodes closure of the corners
     - ``make crossings`` runs every transistor bench once at the crossings, on the extracted core, and the README records the results, failures too.
     - ``make crossings``.
   * - G1
     - A 20-cycle full-scale step with 8 fixed-seed mismatch samples on the extracted core read code 6 for 7 on every upward step in 3 samples at ss_cold and 2 at ss_hot. t7 crossed vdd/2 4.8 ns after the step and GATE fell 5.2 ns after it, so the nominal margin was 0.4 ns.
     - Blocks the step on real parts
     - The squarer became a NAND of o and en, so o drives one stack gate instead of two, and C_o at the decision point fell from 180 to 270 fF to 42 to 57 fF (``make chain``). No tail current was added. On the extracted core the short step is right on all 16 samples at every corner, with at least 0.48 ns from the slowest t to GATE falling (ss_hot, downward) in the sign-off run of commit 559732d.
     - Project row step_mismatch (``step_short`` over 16 fixed-seed samples at every corner).
   * - G2
     - vin alternating between 0 V and the centre of code 4 read 3 for 4 in every cycle at ss_cold on the extracted core.
     - Erodes the function at start-up and after a short
     - The faster comparator of the revision. The overrange bench reads every first conversion back in range right at every corner, from 0 V and from 1.2 V to each code centre.
     - Project rows overrange and beyond_range (``overrange`` at every corner).
   * - G3
     - The same full-scale sine near Nyquist through the model and the extracted transistors gave an ENOB 0.08, 0.15 and 0.27 bits lower in the model at tt, ss_cold and ff_hot. The model's delays came from steps that start half an LSB from the threshold, while a fast input leaves the comparator at its far rest and keeps driving it well past the threshold.
     - Erodes the model's use in the chip's simulations
     - model/delays.sp times every comparator's moves from half an LSB, from one LSB and from the far end of the range, where the far-end move is a ramp at the steepest slope of a full-scale sine in band, at 5 to 150 mV of overdrive, to the output of the buf_1 that the latch takes. The model reads a delay at the largest overdrive since the crossing and at the farthest the input went on the other side since the comparator last switched. On the sine the model now lies within 0.06 bit of the extracted transistors at every corner (``make sine`` on commit aac18fb).
     - ``make sine``, with its table per corner in the datasheet; rows model_thresholds and model_enob (``model`` at every corner).
   * - G4
     - The logic bench moved the model's input only at the rising edge, so a latch transparent while clk is low read the same codes and passed.
     - Erodes the logic check
     - The input also moves to another code centre just after the falling edge, and the code is read again just before the next rising edge. The logic bench also runs a power-down with the input moved while en is low. tests/faults/latch_phase.patch puts the latches on the wrong phase, and the logic bench on a copy with it applied counted 269 failures (README).
     - Row logic_bench (``logic``), and the latch_phase fault of signoff/notfa.toml, which ``signoff run`` applies to a copy in every CI run.
   * - G5
     - The third late-move attempt said that 350 uA of tails could not be taken under the power row, while the signed-off design draws 350 uA at 0.728 mW. R4 above said that the squarer's stack copies the load's density and length, which the netlist does not.
     - Erodes trust in the notes
     - A dated line under the third attempt says what came later, and R4 says what the design does.
     - None needed.
   * - G6
     - The drawn core had no LEF, and no antenna rules were run on it.
     - Erodes integration
     - ``make layout`` writes the LEF with Magic from the drawn cell, and signoff/notfa_core.toml lists it under its lef key. ``make antenna`` runs Magic's antenna check on the drawn core.
     - The lef check of ``signoff run signoff/notfa_core.toml``; ``make antenna`` (0 violations, README).
   * - P1
     - Powered down for 1 us at ss_cold with vin unchanged, the code read 5 for 15 cycles after en rose, because o floats with its old charge and t couples back through the squarer.
     - Blocks wake-up
     - A minimum nfet from each o to vss (xmc1 to xmc7), gated by en inverted inside the core. A copy of the core without the clamps read the pre-power-down code 13 times at tt on the power-down bench. With the clamps alone the comparators still woke one by one, and a latch read 6 for one cycle between 7 and the right code at tt, so the squarers take en_squarer from a wake-up timer that releases every t at once (doc/failures.md).
     - Project rows powerdown_codes and wake_ns (``powerdown`` at every corner, which converts first and moves vin while en is low).
   * - P2
     - With clk running, power-down draws 7 to 9 uA in the latches and the clock buffer.
     - Blocks a 1 uA row
     - The row is taken with clk and the bias sink stopped, the datasheet says that the controller stops clk in power-down, and it gives the current with clk running and with the sink running.
     - Project row pd_current_ua; ``powerdown`` also prints pd_clock_current_ua and pd_sink_current_ua.
   * - P3
     - Four more tail units would take the converter to 0.793 to 0.800 mW at tt, with no margin under the power row.
     - Erodes margin
     - No tail current was added, so the tails stay at 350 uA.
     - Row power (``step`` at tt).
   * - P4
     - At ss_cold a 1 ns nominal timing margin tolerates only 2.4 sigma of adverse offset, so 16 samples would pass one seed set in four.
     - Erodes margin
     - The margin is held as an overdrive. The nominal step must read right with its levels 23 mV beyond the end taps, about two sigma nearer than the code centres, and the time from the slowest t to GATE falling is printed.
     - Project row step_margin (``step_short`` at tap 7 + 23 mV and tap 1 - 23 mV, every corner).
   * - V1
     - One dfxtp_1 costs about 46 fJ a cycle at tt, so some 92 free-running flops of trims, set point and search would take 0.42 mW, and a d_cosim model of the logic draws nothing from vdd, so a power row on ngspice alone would pass while the block misses.
     - Blocks window_power
     - The trim and search registers run on a clock gated by a sky130_fd_sc_hd__dlclkp_1 that runs only in calibration and reset, so the set point register alone runs on clk. The same RTL is synthesized by Yosys into kit cells, and its power and leakage are simulated as transistors in rows of their own. The tails total 280 uA and the string takes 40 uA.
     - Rows window_power (``window`` at tt), window_logic_power (``window_logic_power``) and window_logic_leakage (``window_logic_leakage`` at every corner).
   * - V2
     - The coarse short step keeps 0.53 ns at ss_hot downward with 23 mV of overdrive. A window of 0.5 to 0.6 pF behind the same 500 ohm adds about 0.8 ns and its kickback lands on the same node.
     - Blocks dual_step
     - vin and vinw each have their own 500 ohm path from the source, and the README says so.
     - Row dual_step (``dual`` at every corner, one source through two 500 ohm resistors), and dual_power at tt.
   * - V3
     - A trim unit that is a share of the bias gives a step of I/gm, 1.5 to 1.7 times larger at 125 C than at -40 C, and four magnitude bits cannot cover the spread of 128 offsets.
     - Blocks window_trim_range or the transitions at one end of the temperature range
     - Sign and five magnitude bits. The unit current is the difference current of a replica lvt pair with one string unit across its gates, copied a sixth to each 0.5 um trim finger, and the trim fingers follow each pair size's gm. The step is 1.46 to 1.76 mV over the four corners on the schematic (``window_block``).
     - Rows window_trim_step and window_trim_range (``window_block``), window_drift (``window_drift``, calibrated at 27 C and converted at -40 and 125 C), window_cm_shift (``window_block``, both taps of each comparator).
   * - V4
     - A 469 ohm unit on the 1.41 um resistor matches to 2.3 %, so a middle tap sits 1.2 mV sigma off, and calibration trims each comparator to its own tap. Judged against the taps, the transitions would hide it.
     - Blocks window_transitions
     - Units of res_high_po_5p73, 7.1 um long (about 470 ohm, 0.5 % a unit), with a shorted dummy at each end. Transitions are judged against vrn_pin + m (vrp_pin - vrn_pin)/32 from the reference pins.
     - Row window_transitions (``window_ramp``), and the mismatch target ``make window-mismatch``.
   * - V5
     - The calibrated window over mismatch, 8 samples at four corners, takes some five core-hours, against a CI of 240 core-minutes.
     - Blocks the CI aim
     - Mismatch in CI on the DC block bench (30 samples at tt for the offset sigma, trim range and common-mode shift rows), the whole converter over mismatch as ``make window-mismatch`` at tt and ss_cold, and the window model with the offsets and steps of block simulations later.
     - The bench times that ``make test`` prints, and ``make window-mismatch``.

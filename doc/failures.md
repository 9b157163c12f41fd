# Design failures

Each entry is a failure met while the converter was brought up, with its cause and fix.
Figures are from the schematic unless an entry says the extracted core. They come from `signoff sim` runs of single benches while the design moved, and the last figures of each entry from the sign-off run, as each entry says.

## Input pair at L = 0.35 um had almost no gain

- Seen: A_v of 4 to 11 at tt over the seven comparators, and 0.6 for comparator 1 at ff_hot, where the offset bench showed -33 mV.
- Cause: the pfet_01v8_lvt at 0.35 um has gm/gds near 11 at 15 uA. At ff_hot the lvt threshold falls by about 0.3 V, the tail node of comparator 1 sits only 75 mV above V_o0 and MV leaves saturation.
- Fix: longer pairs, and narrower ones on the bottom taps so that V_SG and the tail node rise (now 16/0.75 for comparators 1 to 4 and 20/0.5 for 5 to 7). In the sign-off run A_v is at least 14.7 at tt and 9.4 at ff_hot, and the MV margin of comparator 1 at ff_hot went from negative to 115 mV.

## A squarer with a pfet_01v8 pull-up missed V_o0 by up to 300 mV

- Seen: V_M - V_o0 from -60 mV at ss_cold to +300 mV at ff_hot for pull-ups of 0.42/0.5 to 0.42/2.
- Cause: at V_M the pfet_01v8 sits near its threshold, so its current changes by two decades between ss_cold at 1.71 V and ff_hot at 1.89 V, and the nfet stack must absorb it.
- Fix: long pfet_01v8_lvt pull-ups (now two 0.42/2 in parallel), which are in strong inversion at V_M and change only a few times over corners.
- An earlier version of this note said that the stack alone, under an ideal current source, tracked V_o0 within 10 mV. That did not reproduce. With a fixed 3 uA in place of the pull-up and the 5.5/0.15 stack, the headroom bench gave V_M - V_o0 of -30 mV at tt, -3 mV at ss_cold, -35 mV at ss_hot and -62 mV at ff_hot (`signoff sim signoff/notfa.toml headroom` on a scratch copy with the pull-up replaced, schematic). The lvt pull-up's own change over the corners is therefore part of the match, and the committed squarer keeps V_M within 28 mV of V_o0 at every corner.

## The replica stack was too large at the first load density

- Seen: with ML at 24/0.5 for 15 uA, a stack that matched its current density needed 7/0.5 devices, about 80 fF of gate on o.
- Cause: the stack area grows with the load's width per microampere and with the square of its length.
- Fix: a denser, shorter load (now 11.2/0.35 for 20 uA, V_o0 0.68 V at tt) and a stack at minimum length (4/0.15, later 5.5/0.15).

## A matched squarer of 60 fF made the converter miss codes at tt

- Seen: with long pairs (12/1), a 0.42/4 lvt pull-up and a 4/0.5 stack, conversion read seven of eight codes one low at tt, and the decision bench showed o crossing V_M 5 to 8 ns after the input moved.
- Cause: the squarer put about 60 fF on o, and the input pairs about 1 pF on vin. At 10 mV of overdrive the pair gives only gm times 10 mV, 2 to 3 uA, to slew o.
- Fix: a squarer of about 17 fF (0.42/2 lvt pull-ups, 4/0.15 stack), loads at 0.35 um, and pairs of 16/0.75 and 20/0.5. Conversion, step and transfer now pass at tt.

## A fast squarer that sat 100 mV above V_o0 passed upward moves only

- Seen: a 0.42/1 pull-up with a 2/0.15 stack gave decide_ns of 2.6 ns at tt with every upward move right, and every downward move wrong.
- Cause: V_M was 100 mV above V_o0. The upward move reaches it early, and the downward move, whose o settles only A_v times 10 mV above V_o0, never reaches it. The sign of the error would only have moved to the other direction.
- Fix: none taken. The squarer stays centred on V_o0, which the row squarer_match now holds, and late_move stays open.

## The full-scale step failed at the hot corners

- Seen: 49 codes wrong in 100 at ss_hot and ff_hot, every code 0 after a code 7 read as 1.
- Cause: after the step down, o1 must climb from 0 V to V_M, about 0.7 V, on the overdrive of half an LSB, while the kickback of all seven pairs pulls tap1 down by 25 mV for about 2 ns. With 30 uA, o1 reached V_M 4.5 ns after the step and t1 fell just after the latch closed.
- Fix: the bottom four tails went from 30 uA to 40 uA and the top three from 60 uA to 50 uA, 310 uA in all as before. The step bench then read 0 errors at all four corners with its 20 ps time step, but 49 at ss_hot with 10 ps and with 40 ps, so the pass was a numerical accident on a knife edge.
- Second fix: comparators 1 and 2 went to 50 uA, 330 uA in all against the 336 uA ceiling. The step bench reads 0 errors at all four corners with 10 ps and 40 ps steps, and power at tt is 0.70 mW.

## Comparator 1 had 5.7 mV of offset at ff_hot

- Seen: with a 4/0.15 stack the offset bench gave 1.6 mV at tt and 5.7 mV at ff_hot, where V_M sat 49 mV above V_o0 and A_v of comparator 1 fell to 9.
- Cause: the stack at minimum length tracks V_o0 less closely than one at the load's length, and it was centred on tt.
- Fix: a 5.5/0.15 stack, which puts V_M from 30 mV below V_o0 (ss_cold) to 20 mV above it (ff_hot). The largest nominal offset at any corner fell to 2.1 mV (ff_hot).

## A 6/0.15 stack lost two codes at ss_cold

- Seen: a 6/0.15 stack held every nominal offset under 1.9 mV, but the conversion bench read codes 3 and 4 one low at ss_cold in the full sign-off run, after trial runs had shown no error.
- Cause: V_M sat 36 mV below V_o0 at ss_cold, so o of comparators 3 and 4 had further to fall on half an LSB of overdrive. The trial runs had been made on copies of the squarer without junction areas on the stack, which were faster than the real netlist.
- Fix: the 5.5/0.15 stack, checked on the netlist as committed. Conversion reads 0 errors at all four corners with 10, 20 and 40 ps time steps, and the step bench with 20 ps at all corners and 10 ps at ss_cold, ss_hot and ff_hot.

## late_move is still missed

- Seen: decide_ns of 13.7 ns (first cut), 7.1 ns (small squarer), 6.7 ns (tail split), 8.2 ns (6/0.15 stack, V_M 14 mV below V_o0 at tt) and 8.0 ns (5.5/0.15 stack, in the sign-off run), against a latch that closes 4.15 ns after the move.
- Cause: at 10 mV of overdrive o slews 0.3 to 0.7 V on 2 to 4 uA, and the pull-up that holds V_M at V_o0 charges t on about 3 uA, so the squarer alone takes near 2 ns. More pull-up current needs a proportionally larger stack and adds to C_o. Moving all seven tails to 50 uA (350 uA, over the ceiling) still gave 6.1 ns.
- Fix: none yet. The row stays on the pending list with its figures.

## A two-in-series stack at L = 0.18 tracked worse with the lvt pull-up

- Seen: with 6.6/0.18 and 7.5/0.18 stacks, the largest abs(V_M - V_o0) was 51 and 44 mV at ff_hot and the largest nominal offset 6.0 and 4.9 mV there, against 20 mV and 2.1 mV for the committed 5.5/0.15 stack (headroom and offset benches at the four corners, schematic, scratch copies).
- Cause: the longer stack tracks V_o0 better at a fixed current, but the lvt pull-up's current rises at ff_hot, and the 5.5/0.15 stack's short-channel behaviour is what balances that rise.
- Fix: none taken. The 5.5/0.15 stack stays, and the layout draws it.

## Longer top pairs left the tails without headroom

- Seen: pairs of comparators 5 to 7 at 24/1 gave MT a margin of -18 mV at ss_cold.
- Cause: a longer pair has a larger V_SG at ss_cold, and the tail node then leaves MT no room.
- Fix: those pairs stay short (now 20/0.5), and the bias unit went from 16/0.5 to 32/0.5 to lower V_DSsat. The margin of MT at ss_cold is now about 90 mV.

## Bench and tool traps

- A DC sweep of the whole converter with its latches took 90 s for 2,800 points. The DC benches now drive notfa_core with a buf_1 on each t_k, its real next stage, and take 4 s.
- On the extracted core, where every finger is a device of its own, the offset bench's 2,800-point sweep took 130 s a run, and its 124 runs of a sign-off about 270 CPU minutes. It now finds each crossing in 5 mV steps and measures it in a 0.2 mV sweep of 10 mV around it, 28 s a run. At tt the seven nominal offsets agree with the full sweep's within 0.01 mV (`signoff sim signoff/notfa.toml offset --corner tt --samples 0` on both decks).
- In ngspice control loops, `$k` is not replaced inside a device name such as `@m.xcore.xc$k.xmv...`. Writing `{$k}` works.

- benches/crossings.toml listed no layout, so its three crossings of transistors against passives ran on the schematic, while the README gave them as extracted. It now lists the drawn core, and the crossings of this revision ran on the extracted core.
- Magic leaves with status 0 from a script that stopped on an error, so a GDS from an earlier run passed `make layout` unchanged. The target now deletes the GDS and the LEF before it draws.
- In an ngspice `.func`, a function call right after `?` fails with "no such function". The call works in brackets.
- In power-down the tail nodes float, and their leakage keeps falling for microseconds (10 nA 1 us after the sink stops and 4.5 nA after 2 us at tt, schematic). The power-down bench measures 600 ns into that state, so pd_current_ua includes the drift and is an upper bound.

## Extraction broke the full-scale step

- Seen: with the core drawn, the step bench read 99 wrong codes in 100 at ss_hot and 50 at ss_cold on the extracted core, where the schematic read none. A short step deck showed t7 rising 5.23 ns and t1 falling 5.31 ns after the step at ss_hot, against 3.97 and 4.35 ns on the schematic, and GATE falling 5.19 ns after it.
- Cause: wiring on o. Magic extracts about 10 fF on each o, against the 2 fF the schematic estimated, spread over couplings to vss, tail, d, vin and vdd. Removing the o capacitors from the extracted netlist alone brought the times back to 4.41 and 4.63 ns. Each of the couplings to tail, d, vin and t was worth 0.1 to 0.16 ns, so no single wire was at fault.
- First fix: the squarer's two parallel 0.42/2 lvt pull-ups, which act as one device with both NAND inputs on o, became one 0.42/1 of the same W/L, with a quarter of the gate area on o, and the stack went from 5.5 to 5.8 um to keep V_M centred. On the schematic this moved t7 and t1 at ss_hot to 3.39 and 3.67 ns. The largest nominal offset fell from 2.14 to 1.82 mV. The step then passed at ss_hot on the extracted core and still failed at ss_cold (t7 at 4.91 ns).
- Second fix: the tails were split 60, 40, 40, 40, 40, 40 and 70 uA for comparators 1 to 7, still 330 uA in all, with every load at the same current density. t7 at ss_cold came to 4.59 ns, and the step bench read no wrong code at any corner on the extracted core (single runs of `signoff sim signoff/notfa.toml step --corner CORNER`).
- Not taken, from runs of the schematic with wire loads estimated from the extraction: a squarer scaled up by a third (pull-up 0.42/0.75, stack 7.7 um) was 0.14 ns slower at ss_cold, because its larger input loads o. A ladder of 1 kohm units gained 0.1 to 0.18 ns for 45 uW.

## Two codes wrong at ss_cold on the extracted core

- Seen: after the tail split the conversion bench read codes 3 and 4 one low at ss_cold on the extracted core. A probe deck showed t3 and t4 crossing vdd/2 4.79 and 4.97 ns after the one-code move, and the buffered d3 and d4 at 5.05 and 5.23 ns, against GATE falling at 5.19 ns.
- Cause: the squarer's output. o3 reaches V_M 2.67 ns after the move, and the lvt pull-up then charges t on a few microamperes at -40 C for another 2.1 ns. Comparators 3 and 4 run at 40 uA.
- Tried on the schematic with the extracted wire loads copied in (probe deck, ss_cold): the stack's t junction halved moved d3 and d4 to 4.89 and 5.07 ns; that with the wire loads on t halved as well, to 4.67 and 4.83 ns; comparators 2 to 6 at 50 uA with 14 um loads, to 4.77 and 4.93 ns for 90 uW more.
- Fix: the layout, at no power. The squarer's stack is drawn as two devices of two 2.9 um fingers, nand_b as vss n vss and nand_a as n t n, so t is one inner stripe with half the drain junction of a single finger. t leaves that stripe straight down on met2, the pull-up sits 2.2 um lower beside the shorter stack, and a poly bridge above each device joins its first finger's gate to the second's pad, so o feeds the four gates from one bar above the stack. Extracted wiring on t3 fell from 3.19 to 2.34 fF, and on o3 rose from 7.8 to 8.4 fF with the longer jog and the gate bar. The conversion bench then read no wrong code at ss_cold on the extracted core (`signoff sim signoff/notfa.toml conversion --corner ss_cold`). A first drawing with a second o bar below the stack, 9.0 fF on o, still read one code wrong there.

## The two-finger stack moved V_M up at ff_hot

- Seen: with the stack in two 2.9 um fingers a device, the sign-off run on a clean clone read the largest nominal offset at 4.20 mV at ff_hot (comparator 5), against 3 mV, where the single 5.8 um finger had stayed under 1.8 mV at every corner. The headroom bench put V_M - V_o0 at +35 to +38 mV at ff_hot, +11 to +15 mV at tt, -4 to -9 mV at ss_hot and -15 to -20 mV at ss_cold. At ff_hot the comparator's gain is only about 8.5, so the gap reaches the input almost undivided.
- Cause: a 2.9 um finger is a narrower device for the models than one of 5.8 um, and its threshold rises more at ff_hot than at the other corners, so the stack's V_M rose by about 12 mV at ss_cold and about 20 mV at ff_hot.
- Tried, on the extracted core with nominal devices (`signoff sim signoff/notfa.toml offset headroom --corner CORNER --samples 0` and `conversion --corner ss_cold`): fingers of 3.2 um gave 3.01 mV at ff_hot; 3.3 um gave 2.67 mV at ff_hot and two codes wrong at ss_cold; 3.6 um gave 0.23, 1.62, 1.43 and 1.86 mV at tt, ss_cold, ss_hot and ff_hot and four codes wrong at ss_cold. A wider stack lowers V_M at every corner, and at ss_cold o then has further to fall on an upward move, with more gate load on o.
- Also tried, on the schematic at nominal devices (`signoff sim signoff/notfa.toml offset headroom --corner CORNER --samples 0 --schematic`, which gave 4.36 mV at ff_hot for the committed squarer against 4.20 mV extracted): nand_b as one 5.8 um finger with nand_a in two fingers gave 2.83 mV at ff_hot; nand_a at 2 x 2.9 um with nand_b at 7.2 or 8.0 um gave 2.94 or 2.60 mV at ff_hot, but put V_M 28 or 31 mV below V_o0 at ss_cold, against 21 mV for the committed squarer, where the 3.3 um fingers above had already lost codes.
- Fix: 3.3 um fingers for the offset at ff_hot, and 50 uA instead of 40 uA on comparators 3 and 4 for the speed at ss_cold that the lower V_M there costs, 36 uW more. On the extracted core with nominal devices this gave 2.67 mV at ff_hot and 1.42 mV at ss_cold, V_M from 26 mV below V_o0 (ss_cold) to 28 mV above it (ff_hot), and every conversion right at ss_cold and ff_hot (single runs of the offset, headroom and conversion benches). The sign-off run holds the rest.

## The transfer ramp timed out on the extracted core

- Seen: in the same run every transfer run stopped at the 30-minute limit, so the row transitions was not measured.
- Cause: 287 conversions at 1 mV a step, with every finger of the extracted core a device of its own, and eight runs sharing the cores.
- Fix: 21 conversions a tap at 2 mV a step over the same 40 mV window, half the simulated time. The transition is read midway between the last code below and the first above, so its resolution is 1 mV, against the row's 15 mV.
- Later fix: the step bench and the transfer deck cap the time step at 200 ps instead of 20 and 30 ps. At tt on the extracted core this gave the same seven transitions and 100 right codes with power within 0.1 %, in a seventh to an eighth of the run time (single runs of the committed decks with only the cap changed). The transfer ramp then went back to 1 mV a step. The decision deck went to 50 ps, because at 200 ps its crossing times moved by 30 ps, where 50 ps kept o and t within 0.3 ps of a 20 ps cap. The short conversion deck keeps 20 ps.

## A narrower o device in the squarer raised the offset at ff_hot

- Seen: with the squarer as a NAND of o and en, xna at 2.5 um gave a largest nominal offset of 4.8 mV at ff_hot, and 3.3 mV at 2.8 um, against 1.5 mV at 3.3 um (offset bench, schematic, scratch copies with xnb at 2.2 and 3.3 um, which moved the offset by 0.2 mV at most).
- Cause: a narrower xna raises V_M at every corner. At ff_hot V_M already sits above V_o0 and the comparator's gain is lowest, so the gap reaches the input almost undivided. It bought only 0.15 ns more between the slowest t and GATE falling on the short step at ss_cold.
- Fix: xna stays at 3.3 um in two fingers, and xnb matches it.

## A latch caught the comparators waking one by one

- Seen: in the sign-off run of commit 8749b26 on the extracted core, the power-down bench read 7, then 6 for one cycle, then the right code 2 after en rose at tt (stale_codes 1). The other three corners went from 7 straight to 2.
- Cause: with the squarers enabled by en itself, each comparator releases its t as soon as its own o crosses V_M. The tails come up together as vb falls, but each o charges at the rate of its own tail, so comparator 7 (70 uA) crossed before comparators 3 to 6, and a falling edge of clk landed between them. Any clock phase can meet such a window, so the corners that passed did so by chance.
- Fix: a wake-up timer in the core. A copy of the bias at a twentieth of MB's W/L charges a small gate capacitor once the tails are on, and two inverters turn it into en_squarer, which drives the squarers' second input. On the schematic en_squarer rises 40 to 55 ns after the last o has crossed V_M, every t is released within 0.1 ns of the others, stale_codes is 0 and wake_ns 158 to 208 ns at the four corners, and the power-down current at ff_hot is 0.051 uA (`signoff sim signoff/notfa.toml powerdown --corner CORNER --schematic` and a copy of that deck with the internal nodes saved). A first buffer of 0.15 um devices took the power-down current at ff_hot to 0.30 uA through its leakage, so the buffer devices are 0.5 um long.

## Far-end steps made the model slower than the transistors on a sine

- Seen: with delays from steps at 100 ps edges that start at the far end of the range, the model gave 2.736 bits at tt on the sine near Nyquist, 0.22 bit below the extracted transistors (a transistor sine deck at one corner at a time, before `make sine` existed).
- Cause: a step from the far end drives the comparator with its whole overdrive at once from its deepest rest, while on the sine the input reaches the far end slowly and crosses the threshold at its steepest, so the comparator starts nearer and is driven harder as it goes.
- Fix: the far-end move in model/delays.sp is a ramp at the steepest slope of a full-scale sine in band, and the table runs to 150 mV of overdrive, since a fast input keeps going well past 60 mV.

## Delays to t left the model fast at ss_cold

- Seen: with every delay measured to t, the model read 0.110 bit above the transistors at ss_cold on the same sine.
- Cause: the converter's latch takes t through a buf_1, whose delay is longest at ss_cold, and the model's latches are the RTL's, with no delay of their own.
- Fix: every delay runs to the output of the buf_1 after t. The model then lies within 0.06 bit of the transistors at every corner (`make sine` on commit aac18fb).

## Every tail of the window bank was off

- Seen: the first operating point of notfa_window_core drew no current from vdd, with bnw at -0.99 V and every tail node at 0 V (`signoff sim signoff/notfa_window.toml window_block --corner tt`).
- Cause: ngspice 45 reads a node of a subcircuit call as an expression when a .param has its name and the node stands at the hundredth place or later, and the node then floats. signoff defines .param vdd, and vdd was the 134th port of the core. A call of 150 nodes with a resistor on its last two showed the same, and the same call with the supply first did not.
- Fix: notfa_window_core and notfa_window_logic take vdd and vss among their first ports, and every call passes them there.

## The first block bench took 2.5 minutes a run

- Seen: four DC sweeps of 0.26 to 0.66 V in 4 mV steps and a 0.5 mV sweep around each crossing took 151 s at tt, which over 30 samples is some 75 core-minutes.
- Cause: under signoff's HSPICE compatibility mode a DC point takes 32 to 40 Newton iterations here, about 0.12 s, where ngspice's own mode takes a few. A point on a comparator's crossing takes far more.
- Fix: three settings in place of four (the trim end is taken only in the direction that each comparator's offset needs), the high taps from the low taps' offsets without a coarse sweep, and fine sweeps in 1 mV steps, which moved the offsets by 0.03 mV at most against 0.5 mV steps. A run takes about 100 s. The 30 samples still run at tt alone.

## The common-mode shift at ff_hot was over 1.5 mV

- Seen: with the coarse squarer's xna of 3.3 um, W1's nominal offset was -2.9 mV on f1 and -0.9 mV on f17 at ff_hot, a shift of 1.99 mV (block bench).
- Cause: at ff_hot V_M sits above V_o0, and on the bottom taps MV has the least V_SD and the comparator the least gain, so the same gap reaches the input larger there than on the top taps.
- Fix: xna of 4.4 um lowers V_M onto V_o0 at ff_hot. With 4.0 and 4.8 um the worst shift was 0.52 and 0.55 mV of opposite sign (scratch copies), and with 4.4 um it is 0.11 to 0.76 mV at the four corners.

## The first trim range was only 21 to 27 mV

- Seen: with each trim unit a twelfth of the replica's difference current, the step was 0.68 to 0.89 mV at tt (block bench).
- Cause: the comparators sit in moderate inversion, so the replica pair at 8.75 uA gives less difference current for one string unit than weak inversion would.
- Fix: each 0.5 um trim finger copies a sixth, and the finger width follows the pair size (0.44, 0.5 and 0.56 um), for a step of 1.46 to 1.76 mV and a range of 45 to 53 mV at the four corners.

## The first conversion after a large move misses its level

- Seen: after a move of 262 mV vinw was still 5.2 mV from its level at the first falling edge, 5 ns later, and the reader took the two conversions for two levels (main bench at tt).
- Cause: the comparators that change state kick vinw through MV's gate capacitance, and the kick settles through the 500 ohm source and the tails in some 4 ns.
- Fix: none in the circuit, since only the second conversion of a level is judged. The reader matches the two conversions of a level within 15 mV, since levels differ by 18.75 mV at least. At ss_hot the first conversion after the move from 0.9 V to the centre of code 0 was 11.8 mV off.

## Decoupling the string taps slowed them

- Seen: at the change from sp = 0 to sp = 15, with vinw moving to code 0's centre at the same edge, W0 read 1 at the second conversion at tt (main bench, 836 ns). vinw overshot to 0.601 V, above f16, and W0 came back 0.5 ns too late.
- Trial: 0.5 pF of MIM capacitance on every tap kept W0 right, but f16 fell by 8.7 mV and the taps settled with some 20 ns, far too slow for the other comparators (scratch copy, run to 850 ns).
- Fix: not found yet. The capacitors were not kept, and the row window_convert_tt stands in signoff/pending with this case.

## The window's main bench timed out in CI

- Seen: in the clean-clone CI run of commit 6676f93 on 8 cores of a 2.0 GHz Xeon, none of the four runs of benches/window.sp finished within signoff's 30 minutes a run, so the window's main rows gave no value and the window_select_swap fault could not be judged. The same bench had taken up to 19.5 minutes a run in the sign-off run of commit 6e71a70 on another host.
- Cause: 2.21 us of the whole window on the schematic took 18.3 minutes at tt alone on an idle core of this host (one thread), and up to twice that among the parallel runs of CI.
- Fix: the bench is given 60 minutes a run. In the clean-clone run of commit 87f22c2 its runs took up to 36.6 minutes. The bench's cost is still over the window's CPU share.

## CI passed its 120-minute limit

- Seen: CI stopped the run of commit 16817ab at its limit of 120 minutes, in the window's configuration. The clean-clone run of commit 87f22c2 had taken 140 minutes on 8 cores of a 2.0 GHz Xeon: the configurations one after another, notfa.toml 39 minutes, notfa_window.toml 98.
- Cause: the window's decks took 466 core-minutes under CI's load, and two parts of its run kept most cores idle: the four main-bench runs, up to 36.6 minutes each, and the window_select_swap fault, which reran the main bench alone at tt for 37 minutes after every other run had ended. Every deck with the logic's d_cosim also ran with trtol lowered to 1, which XSPICE does for 'A' devices, and in the block bench the whole trim into o on all sixteen comparators at once sent most DC points of that setting into gmin stepping.
- Fix: the window's decks keep trtol at ngspice's 7 and factor with KLU (the main bench at tt took 16.1 minutes on an idle core against 18.3, with the same codes); the block bench trims one comparator at a time in its third setting (170 s against 264 s at tt, every range within 0.05 mV); the ramp and power-down decks cap the step at 1 ns (62 % and 47 % of the time at tt, the same codes and transitions within 0.02 mV); the selector fault is judged on window_drift, which read 297.4 mV with the fault in under two minutes; the coarse converter's decks factor with KLU too (a quarter to two fifths less time at tt, the same figures); and make test runs the configurations side by side on shares of the cores, with the project's tests beside them, so that their last long runs overlap. A first try gave every configuration all the cores (clean-clone run of commit 82a7103): with sixteen runs on eight cores most runs took 2.6 to 3 times as long as among eight, the block bench's 34 runs 22573 s against 8750, and the run was stopped after 78 minutes with the window's power-down and dual benches still running. The clean-clone run of commit 4dd6fc3, with five cores for the window and three for the coarse converter, passed in 102 minutes: the window took 4408 s and its decks 333 core-minutes, with every count of wrong codes as before, and the coarse converter 6084 s, running alone for its last 28 minutes, so it now has half the cores.

# late_move, attempt 1: the first tail split

The design of commit 88dab24 (all four bottom tails at 40 uA, the top three at 50 uA, 310 uA in all, and a squarer stack of 4/0.15) was run on today's decision bench, which counts the moves from the reference pins.
It had the shortest decide_ns of the five recorded attempts (6.7 ns at tt, in the late_move entry of the design failures), with its smaller squarer and a V_M 24 mV above today's.

## Change

The committed spice/ files against those of 88dab24:

```diff
diff --git a/spice/notfa_core.spice b/spice/notfa_core.spice
index 39d762e..b4b682c 100644
--- a/spice/notfa_core.spice
+++ b/spice/notfa_core.spice
@@ -13,15 +13,14 @@ xmb bn bn vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.
 xladder vrp vrn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss notfa_ladder
 
 * COMPARATORS
-* 50 uA for comparators 1, 2 and 5 to 7, 40 uA for 3 and 4, 330 uA in all. After a full-scale step
-* down, o1 and o2 must climb from 0 V to V_M on half an LSB of overdrive while the kickback of all
-* seven pairs pulls their taps down, so the bottom two need as much current as the top.
+* 40 uA for comparators 1 to 4 and 50 uA for 5 to 7, 310 uA in all. The bottom taps need nearly
+* as much as the top: after a full-scale step down their o must climb from 0 V to V_M.
 * Pairs of 1 to 4 are longer and narrower: the larger V_SG keeps MV saturated at ff_hot.
 * Pairs of 5 to 7 are short and wide for gm, and a longer pair would leave MT no headroom at ss_cold.
 * Wells of 1 to 4 on vdd: body effect lifts the tail node clear of V_o0 at ff_hot.
 * Wells of 5 to 7 on their tail: no body effect, for tail headroom at ss_cold.
-xc1 vin tap1 bn vdd tail1 o1 vdd vss notfa_comparator units=5 wpair=20 lpair=0.75 wload=14
-xc2 vin tap2 bn vdd tail2 o2 vdd vss notfa_comparator units=5 wpair=20 lpair=0.75 wload=14
+xc1 vin tap1 bn vdd tail1 o1 vdd vss notfa_comparator units=4 wpair=16 lpair=0.75 wload=11.2
+xc2 vin tap2 bn vdd tail2 o2 vdd vss notfa_comparator units=4 wpair=16 lpair=0.75 wload=11.2
 xc3 vin tap3 bn vdd tail3 o3 vdd vss notfa_comparator units=4 wpair=16 lpair=0.75 wload=11.2
 xc4 vin tap4 bn vdd tail4 o4 vdd vss notfa_comparator units=4 wpair=16 lpair=0.75 wload=11.2
 xc5 vin tap5 bn tail5 tail5 o5 vdd vss notfa_comparator units=5 wpair=20 lpair=0.5 wload=14
diff --git a/spice/notfa_squarer.spice b/spice/notfa_squarer.spice
index 3bcd545..cccfb42 100644
--- a/spice/notfa_squarer.spice
+++ b/spice/notfa_squarer.spice
@@ -8,10 +8,10 @@ xpa t o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.
 xpb t o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
 
 * PULL-DOWN STACK
-* Two 5.5/0.15 in series, sized so that at the pull-up's current they run at the current density
-* of the load ML. V_M then sits within 30 mV of V_o0 and follows it over process and temperature.
-* Minimum length keeps the whole squarer near 20 fF on o.
-xna t o n vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
-xnb n o vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
+* Two 4/0.15 in series, sized so that at the pull-up's current they run at the current density
+* of the load ML. V_M then sits near V_o0 and follows it over process and temperature.
+* Minimum length keeps the gate load on o near 10 fF.
+xna t o n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+xnb n o vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
 
 .ends notfa_squarer
```

## Run

The run used a scratch copy of the committed tree with the spice/ folder of 88dab24 and today's benches/decision.sp, on the schematic:

```
git archive HEAD | tar -x -C build/attempt_1
git archive 88dab24 spice | tar -x -C build/attempt_1
cp benches/decision.sp build/attempt_1/benches/
cd build/attempt_1
signoff sim signoff/notfa.toml decision --corner tt --out build/tt
signoff sim signoff/notfa.toml decision --corner ss_cold --out build/ss_cold
```

## Results

Times count from the start of the upward move of each tap, at 10 mV of overdrive: vin at tap + 9 mV, o at V_M, t at vdd/2.
GATE falls 4.15 ns after the move at tt and 4.19 ns at ss_cold.

| Tap | vin, tt (ns) | o, tt (ns) | t, tt (ns) | vin, ss_cold (ns) | o, ss_cold (ns) | t, ss_cold (ns) |
|---|---|---|---|---|---|---|
| 1 | 1.99 | 3.41 | 5.32 | 1.85 | 4.03 | 7.63 |
| 2 | 1.89 | 3.84 | 5.75 | 1.74 | 4.33 | 7.94 |
| 3 | 1.72 | 4.31 | 6.23 | 1.57 | 4.67 | 8.28 |
| 4 | 1.54 | 4.77 | 6.70 | 1.37 | 5.01 | 8.63 |
| 5 | 1.37 | 3.18 | 5.00 | 1.18 | 3.58 | 7.14 |
| 6 | 1.12 | 3.46 | 5.29 | 0.91 | 3.77 | 7.32 |
| 7 | 0.47 | 3.70 | 5.53 | 0.45 | 3.95 | 7.50 |

| Corner | decide_ns | GATE falls (ns) | errors | errors_down |
|---|---|---|---|---|
| tt | 6.70 | 4.15 | 7 | 7 |
| ss_cold | 8.63 | 4.19 | 7 | 7 |

## What it shows

The smaller squarer and the lower tail current give the same 6.7 ns at tt as when it was first recorded, and 8.6 ns at ss_cold, still 2.5 and 4.4 ns later than GATE, so every move is latched wrong in both directions.
Its 310 uA was replaced because the full-scale step failed at the hot corners, so even this fastest earlier cut is no route to late_move.

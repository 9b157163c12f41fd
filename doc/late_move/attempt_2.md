# late_move, attempt 2: short and wide pairs at the same gate area

Every input pair was shortened at its own gate area, so that its mismatch stays where it is and its gm per microampere rises as it moves towards weak inversion (the design review of the first cut, finding F1, names this lever).
Comparators 1 and 2 went from 20/0.75 to 30/0.5, 3 and 4 from 16/0.75 to 24/0.5, and 5 to 7 from 20/0.5 to 28.6/0.35, the shortest that pfet_01v8_lvt allows.
Tails, loads and squarers are unchanged.

## Change

```diff
--- a/spice/notfa_core.spice
+++ b/spice/notfa_core.spice
@@ -20,13 +20,13 @@
 * Pairs of 5 to 7 are short and wide for gm, and a longer pair would leave MT no headroom at ss_cold.
 * Wells of 1 to 4 on vdd: body effect lifts the tail node clear of V_o0 at ff_hot.
 * Wells of 5 to 7 on their tail: no body effect, for tail headroom at ss_cold.
-xc1 vin tap1 bn vdd tail1 o1 vdd vss notfa_comparator units=5 wpair=20 lpair=0.75 wload=14
-xc2 vin tap2 bn vdd tail2 o2 vdd vss notfa_comparator units=5 wpair=20 lpair=0.75 wload=14
-xc3 vin tap3 bn vdd tail3 o3 vdd vss notfa_comparator units=4 wpair=16 lpair=0.75 wload=11.2
-xc4 vin tap4 bn vdd tail4 o4 vdd vss notfa_comparator units=4 wpair=16 lpair=0.75 wload=11.2
-xc5 vin tap5 bn tail5 tail5 o5 vdd vss notfa_comparator units=5 wpair=20 lpair=0.5 wload=14
-xc6 vin tap6 bn tail6 tail6 o6 vdd vss notfa_comparator units=5 wpair=20 lpair=0.5 wload=14
-xc7 vin tap7 bn tail7 tail7 o7 vdd vss notfa_comparator units=5 wpair=20 lpair=0.5 wload=14
+xc1 vin tap1 bn vdd tail1 o1 vdd vss notfa_comparator units=5 wpair=30 lpair=0.5 wload=14
+xc2 vin tap2 bn vdd tail2 o2 vdd vss notfa_comparator units=5 wpair=30 lpair=0.5 wload=14
+xc3 vin tap3 bn vdd tail3 o3 vdd vss notfa_comparator units=4 wpair=24 lpair=0.5 wload=11.2
+xc4 vin tap4 bn vdd tail4 o4 vdd vss notfa_comparator units=4 wpair=24 lpair=0.5 wload=11.2
+xc5 vin tap5 bn tail5 tail5 o5 vdd vss notfa_comparator units=5 wpair=28.6 lpair=0.35 wload=14
+xc6 vin tap6 bn tail6 tail6 o6 vdd vss notfa_comparator units=5 wpair=28.6 lpair=0.35 wload=14
+xc7 vin tap7 bn tail7 tail7 o7 vdd vss notfa_comparator units=5 wpair=28.6 lpair=0.35 wload=14
 
 * SQUARERS
 xs1 o1 t1 vdd vss notfa_squarer
```

## Run

The run used a scratch copy of the committed tree with today's benches/decision.sp and the patch above (saved as build/attempt_2.diff), on the schematic:

```
git archive HEAD | tar -x -C build/attempt_2
cp benches/decision.sp build/attempt_2/benches/
patch -d build/attempt_2 -p1 < build/attempt_2.diff
cd build/attempt_2
signoff sim signoff/notfa.toml decision --corner tt --out build/tt
signoff sim signoff/notfa.toml decision --corner ss_cold --out build/ss_cold
```

## Results

Times count from the start of the upward move of each tap, at 10 mV of overdrive: vin at tap + 9 mV, o at V_M, t at vdd/2.
GATE falls 4.15 ns after the move at tt and 4.19 ns at ss_cold.

| Tap | vin, tt (ns) | o, tt (ns) | t, tt (ns) | vin, ss_cold (ns) | o, ss_cold (ns) | t, ss_cold (ns) |
|---|---|---|---|---|---|---|
| 1 | 1.70 | 2.66 | 4.63 | 1.59 | 3.11 | 7.00 |
| 2 | 1.59 | 2.90 | 4.87 | 1.46 | 3.27 | 7.14 |
| 3 | 1.43 | 3.65 | 5.74 | 1.29 | 3.96 | 7.99 |
| 4 | 1.27 | 3.97 | 6.06 | 1.12 | 4.18 | 8.21 |
| 5 | 1.12 | 2.39 | 4.55 | 0.97 | 2.88 | 7.36 |
| 6 | 0.94 | 2.61 | 4.74 | 0.79 | 3.05 | 7.43 |
| 7 | 0.48 | 2.83 | 4.95 | 0.49 | 3.23 | 7.52 |

| Corner | decide_ns | GATE falls (ns) | errors | errors_down |
|---|---|---|---|---|
| tt | 6.06 | 4.15 | 7 | 7 |
| ss_cold | 8.21 | 4.19 | 7 | 7 |

## What it shows

The shorter pairs bring o to V_M 1.1 to 1.8 ns sooner at tt and kick the taps less (4.0 to 11.4 mV against 6.7 to 14.7 mV), but t still crosses 4.6 to 6.1 ns after the move at tt and 7.0 to 8.2 ns at ss_cold, where the squarer alone takes near 4 ns.
Every move is still latched wrong, and the pairs at L = 0.35 um bring back the low gm/gds that the design failures record for the first cut, so the change was not taken and the offset and headroom benches were not run on it.

# Design failures

Each entry is a failure met while the first transistor-level cut was brought up, with its cause and fix.
All figures are from the schematic, in ngspice runs of benches/headroom.sp and benches/offset.sp unless another run is named.

## Input pair at L = 0.35 um had almost no gain

- Seen: A_v of 4 to 11 at tt over the seven comparators, and 0.6 for comparator 1 at ff_hot, where the offset bench showed -33 mV.
- Cause: the pfet_01v8_lvt at 0.35 um has gm/gds near 11 at 15 uA. At ff_hot the lvt threshold falls by about 0.3 V, the tail node of comparator 1 sits only 75 mV above V_o0 and MV leaves saturation.
- Fix: pairs of comparators 1 to 4 at 12/1 and 16/1, long and narrow so that V_SG and the tail node rise, and pairs of 5 to 7 at 24/0.75. A_v is now 24 to 27 at tt and at least 13 at ff_hot. The MV margin of comparator 1 at ff_hot went from negative to 137 mV.

## A squarer with a pfet_01v8 pull-up missed V_o0 by up to 300 mV

- Seen: V_M - V_o0 from -60 mV at ss_cold to +300 mV at ff_hot for pull-ups of 0.42/0.5 to 0.42/2.
- Cause: at V_M the pfet_01v8 sits near its threshold, so its current changes by two decades between ss_cold at 1.71 V and ff_hot at 1.89 V, and the nfet stack must absorb it.
- Fix: long pfet_01v8_lvt pull-ups (0.42/4), which are in strong inversion at V_M and change only a few times over corners. With an ideal current source in place of the pull-up, the stack alone tracked V_o0 within 10 mV over the four corners, so the remaining spread is the pull-up's.

## The replica stack was too large at the first load density

- Seen: with ML at 24/0.5 for 15 uA, a stack that matched its current density needed 7/0.5 devices, about 80 fF of gate on o.
- Cause: the stack area grows with the load's width per microampere.
- Fix: ML and MO at 12/0.5 for 15 uA (V_o0 0.67 V at tt) and a 4/0.5 stack. The MV margin of comparator 1 at ff_hot stays at 137 mV.

## Longer top pairs left the tails without headroom

- Seen: pairs of comparators 5 to 7 at 24/1 gave MT a margin of -18 mV at ss_cold.
- Cause: a longer pair has a larger V_SG at ss_cold, and the tail node then leaves MT no room.
- Fix: those pairs stay at 0.75 um, and the bias unit went from 16/0.5 to 32/0.5 to lower V_DSsat. The margin of MT at ss_cold is 28 mV, still short of the 50 mV that the common-mode window wants.

## Bench and tool traps

- A DC sweep of the whole converter with its latches took 90 s for 2,800 points. The DC benches now drive notfa_core with a buf_1 on each t_k, its real next stage, and take 4 s.
- In ngspice control loops, `$k` is not replaced inside a device name such as `@m.xcore.xc$k.xmv...`. Writing `{$k}` works.

* Squaring NAND2, both inputs on the comparator output o
.subckt notfa_squarer o t vdd vss

* PULL-UP
* With both inputs on o the NAND's two parallel pull-ups act as one device, so they are drawn as
* one 0.42/1 lvt pfet with the W/L of two 0.42/2. It gives about 3 uA at V_M with a quarter of
* their gate area on o. Its square-law current changes only a few times from ss_cold to ff_hot,
* where a pfet_01v8 near its threshold changes by two decades.
xp t o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-DOWN STACK
* Two 6.6/0.15 in series. The width puts V_M near V_o0 at tt. By W/L the stack is not a copy of
* ML's density, and the match at tt leans on short-channel effects at minimum length. With the
* lvt pull-up, V_M sits from 26 mV below V_o0 at ss_cold to 28 mV above it at ff_hot on the
* extracted core. A fixed 3 uA in place of the pull-up leaves it up to 62 mV off at ff_hot, so the
* pull-up's own change over the corners is part of the match. Minimum length keeps the squarer's
* load on o small.
* Each is two 3.3 um fingers: xna's drain is the one inner stripe, half the junction on t of a
* single finger, since the pull-up charges t on a few microamperes when o falls (ss_cold).
* Fingers of 2.9 um put V_M 38 mV above V_o0 at ff_hot, where the comparator's gain is 8.5.
xna t o n vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 nf=2 ad=1.089 as=2.046 pd=7.26 ps=14.44
xnb n o vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 nf=2 ad=1.089 as=2.046 pd=7.26 ps=14.44

.ends notfa_squarer

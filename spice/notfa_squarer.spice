* Squaring NAND2, both inputs on the comparator output o
.subckt notfa_squarer o t vdd vss

* PULL-UP
* With both inputs on o the NAND's two parallel pull-ups act as one device, so they are drawn as
* one 0.42/1 lvt pfet with the W/L of two 0.42/2. It gives about 3 uA at V_M with a quarter of
* their gate area on o. Its square-law current changes only a few times from ss_cold to ff_hot,
* where a pfet_01v8 near its threshold changes by two decades.
xp t o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-DOWN STACK
* Two 5.8/0.15 in series. The width puts V_M on V_o0 at tt. By W/L the stack is not a copy of
* ML's density, and the match at tt leans on short-channel effects at minimum length. With the
* lvt pull-up and two-finger devices, V_M sits from 20 mV below V_o0 at ss_cold to 38 mV above it
* at ff_hot on the extracted core, too high at ff_hot for a 3 mV offset there. A fixed
* 3 uA in place of the pull-up leaves it up to 62 mV off at ff_hot, so the pull-up's own change
* over the corners is part of the match. Minimum length keeps the squarer's load on o small.
* Each is two 2.9 um fingers: xna's drain is the one inner stripe, half the junction on t of a
* single finger, since the pull-up charges t on a few microamperes when o falls (ss_cold).
xna t o n vss sky130_fd_pr__nfet_01v8 w=5.8 l=0.15 nf=2 ad=0.957 as=1.798 pd=6.46 ps=12.84
xnb n o vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=0.15 nf=2 ad=0.957 as=1.798 pd=6.46 ps=12.84

.ends notfa_squarer

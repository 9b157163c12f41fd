* Window comparator: the five-transistor comparator with a trim current on its mirror load
* o falls when vinw rises above tap. With short high, the MV gate sits on tap and o reports the offset.
.subckt notfa_trimmed vinw tap short trim0 trim1 trim2 trim3 trim4 sign vb vt tail o vdd vss
+ wpair=16 lpair=0.75 wunit=0.5

* TAIL
* 14 fingers of MBW's 4 um finger at 10 uA for 8 fingers: 17.5 uA, 280 uA over sixteen comparators.
xmt tail vb vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64

* INPUT SWITCH
* Transmission gates: the nfet passes the bottom taps and the lvt pfet the top ones at 1.71 V.
* They charge only the MV gate, so small devices settle it well inside 1 ns.
xsvn vinw shortb g vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsvp vinw short g vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstn tap short g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp tap shortb g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshp shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshn shortb short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* Wells on vdd: body effect keeps MV saturated at the 0.319 V bottom tap at ff_hot. The size
* follows the comparator's taps, long for the low ones and short for the high ones (notfa_window_core).
xmv o g tail vdd sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} nf=4
+ ad={wpair/2*0.29} as={wpair*3/4*0.29} pd={4*(wpair/4+0.29)} ps={6*(wpair/4+0.29)}
xmr d tap tail vdd sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} nf=4
+ ad={wpair/2*0.29} as={wpair*3/4*0.29} pd={4*(wpair/4+0.29)} ps={6*(wpair/4+0.29)}

* MIRROR LOAD
* 6.4/0.5 for 8.75 uA is near the coarse load's current per square, so V_o0 is near the coarse
* one and notfa_squarer needs only a wider xna to meet it.
xml d d vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xmo o d vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96

* TRIM CURRENT
* Binary-weighted sinks of 4 um long fingers on vt. A finger of 0.5 um copies a sixth of the
* replica's difference current. wunit scales the finger so that the step in volts is alike for
* every pair size, since the step is the unit current over the pair's gm.
xti0 s0 vt vss vss sky130_fd_pr__nfet_01v8 w={wunit} l=4 nf=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58}
xti1 s1 vt vss vss sky130_fd_pr__nfet_01v8 w={2*wunit} l=4 nf=2 ad={wunit*0.29} as={2*wunit*0.29} pd={wunit+0.58} ps={2*wunit+1.16}
xti2 s2 vt vss vss sky130_fd_pr__nfet_01v8 w={4*wunit} l=4 nf=4 ad={2*wunit*0.29} as={3*wunit*0.29} pd={2*wunit+1.16} ps={3*wunit+1.74}
xti3 s3 vt vss vss sky130_fd_pr__nfet_01v8 w={8*wunit} l=4 nf=8 ad={4*wunit*0.29} as={5*wunit*0.29} pd={4*wunit+2.32} ps={5*wunit+2.9}
xti4 s4 vt vss vss sky130_fd_pr__nfet_01v8 w={16*wunit} l=4 nf=16 ad={8*wunit*0.29} as={9*wunit*0.29} pd={8*wunit+4.64} ps={9*wunit+5.22}
* The sum goes to d (sign low) to raise the trip point, or to o (sign high) to lower it.
xtb0 sum trim0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb1 sum trim1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb2 sum trim2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb3 sum trim3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb4 sum trim4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtd d signb sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto o sign sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgp signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgn signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRING
cwg g vss 3f

.ends notfa_trimmed

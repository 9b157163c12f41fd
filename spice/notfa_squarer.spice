* Squaring NAND2, both inputs on the comparator output o
.subckt notfa_squarer o t vdd vss

* PULL-UP
* Long lvt devices give about 2.5 uA at V_M, and their square-law current moves only a few times
* from ss_cold to ff_hot, so V_M moves by tens of millivolts, not hundreds as with pfet_01v8.
xpa t o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb t o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-DOWN STACK
* Two 4/0.5 in series make 4 squares at ML's length. At 2.5 uA that is ML's 0.63 uA per square,
* so V_M sits at V_o0 and follows it over process and temperature.
xna t o n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb n o vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends notfa_squarer

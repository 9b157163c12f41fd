* Window comparator bank: bias, trim replica, string, sixteen trimmed comparators with their squarers
.include notfa_string.spice
.include notfa_selector.spice
.include notfa_trimmed.spice
.include notfa_squarer.spice

* vdd and vss come early: ngspice 45 drops the connection of a node named like a .param (the
* corner's vdd) when it stands past the hundredth node of an instance.
.subckt notfa_window_core vinw vrp vrn bnw enw vdd vss short sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ sel9 sel10 sel11 sel12 sel13 sel14 sel15 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0
+ trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0
+ trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0
+ trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0
+ trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0
+ trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5
+ trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4
+ trim12_5 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 trim14_0 trim14_1 trim14_2 trim14_3
+ trim14_4 trim14_5 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5 t0 t1 t2 t3 t4 t5 t6 t7 t8
+ t9 t10 t11 t12 t13 t14 t15 wpd=3

* BIAS
* The bench sinks 10 uA from bnw. MBW is eight 4 um fingers, the unit that every tail copies.
xmb bnw bnw vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.22 pd=34.32 ps=38.61

* POWER-DOWN
* As in notfa_core: with enw low xmpd holds bnw at vdd, so every tail and the replica are off,
* and the clamps hold each o at vss so that no stale level reaches a squarer at wake-up.
xmpd bnw enw vdd vdd sky130_fd_pr__pfet_01v8 w={wpd} l=0.5 ad={wpd*0.29} as={wpd*0.29} pd={2*wpd+0.58} ps={2*wpd+0.58}
xinvp enb enw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn enb enw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WAKE-UP TIMER
* notfa_core's timer: en_squarer rises after the tails are on, so that every t is released at once.
xtp timer bnw vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xtc vss timer vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtr timer enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtip timer_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtin timer_b timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsep en_squarer timer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsen en_squarer timer_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STRING
xstring vrp vrn f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 vss notfa_string

* TRIM REPLICA
* A pair at the comparators' current per square, with one string unit across its gates, sends
* gm x 18.75 mV into xrd, and each 0.5 um trim finger copies a sixth of it. The input-referred step is then
* a fixed share of LSB_w at every corner and temperature, where a share of the bias current would
* give I/gm. The pair is 32/3 at 8.75 uA, the W/L of a 16/0.75 comparator pair at half its current,
* four times as long and eight times the area, for 1.6 mV of offset sigma, 8 % of the unit.
xrt rtail bnw vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=4.06 as=4.64 pd=32.03 ps=36.6
xrv vt f15 rtail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrr rd f16 rtail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrl rd rd vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=2 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76
xro vt rd vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=2 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76
* Six 0.5/4 fingers, the trim finger's
xrd vt vt vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=6 ad=0.435 as=0.58 pd=4.74 ps=6.32

* TAP SELECTORS
* W_j takes f_(j+16) with sel_j high and f_j with it low. W0 sits on f16 alone.
xsel1 f1 f17 sel1 tap1 vdd vss notfa_selector
xsel2 f2 f18 sel2 tap2 vdd vss notfa_selector
xsel3 f3 f19 sel3 tap3 vdd vss notfa_selector
xsel4 f4 f20 sel4 tap4 vdd vss notfa_selector
xsel5 f5 f21 sel5 tap5 vdd vss notfa_selector
xsel6 f6 f22 sel6 tap6 vdd vss notfa_selector
xsel7 f7 f23 sel7 tap7 vdd vss notfa_selector
xsel8 f8 f24 sel8 tap8 vdd vss notfa_selector
xsel9 f9 f25 sel9 tap9 vdd vss notfa_selector
xsel10 f10 f26 sel10 tap10 vdd vss notfa_selector
xsel11 f11 f27 sel11 tap11 vdd vss notfa_selector
xsel12 f12 f28 sel12 tap12 vdd vss notfa_selector
xsel13 f13 f29 sel13 tap13 vdd vss notfa_selector
xsel14 f14 f30 sel14 tap14 vdd vss notfa_selector
xsel15 f15 f31 sel15 tap15 vdd vss notfa_selector

* COMPARATORS
* Pair sizes follow the taps that each comparator can take. W1 to W5 reach the 0.319 V bottom tap,
* where the long 12/1 pair keeps MV saturated at ff_hot. W11 to W15 reach the 0.881 V top tap,
* where the short 20/0.5 pair's lower V_SG leaves MT its headroom at ss_cold. W0 and W6 to W10
* sit between, on 16/0.75. The trim fingers follow the pair's gm, 0.44 um on 12/1, 0.5 um on 16/0.75
* and 0.56 um on 20/0.5, for a step near 1.55 mV on each.
xw0 vinw f16 short trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 bnw vt tail0 o0 vdd vss notfa_trimmed wpair=16 lpair=0.75
xw1 vinw tap1 short trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 bnw vt tail1 o1 vdd vss notfa_trimmed wpair=12 lpair=1 wunit=0.44
xw2 vinw tap2 short trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 bnw vt tail2 o2 vdd vss notfa_trimmed wpair=12 lpair=1 wunit=0.44
xw3 vinw tap3 short trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 bnw vt tail3 o3 vdd vss notfa_trimmed wpair=12 lpair=1 wunit=0.44
xw4 vinw tap4 short trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 bnw vt tail4 o4 vdd vss notfa_trimmed wpair=12 lpair=1 wunit=0.44
xw5 vinw tap5 short trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 bnw vt tail5 o5 vdd vss notfa_trimmed wpair=12 lpair=1 wunit=0.44
xw6 vinw tap6 short trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 bnw vt tail6 o6 vdd vss notfa_trimmed wpair=16 lpair=0.75
xw7 vinw tap7 short trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 bnw vt tail7 o7 vdd vss notfa_trimmed wpair=16 lpair=0.75
xw8 vinw tap8 short trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 bnw vt tail8 o8 vdd vss notfa_trimmed wpair=16 lpair=0.75
xw9 vinw tap9 short trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 bnw vt tail9 o9 vdd vss notfa_trimmed wpair=16 lpair=0.75
xw10 vinw tap10 short trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 bnw vt tail10 o10 vdd vss notfa_trimmed wpair=16 lpair=0.75
xw11 vinw tap11 short trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 bnw vt tail11 o11 vdd vss notfa_trimmed wpair=20 lpair=0.5 wunit=0.56
xw12 vinw tap12 short trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 bnw vt tail12 o12 vdd vss notfa_trimmed wpair=20 lpair=0.5 wunit=0.56
xw13 vinw tap13 short trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 bnw vt tail13 o13 vdd vss notfa_trimmed wpair=20 lpair=0.5 wunit=0.56
xw14 vinw tap14 short trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 bnw vt tail14 o14 vdd vss notfa_trimmed wpair=20 lpair=0.5 wunit=0.56
xw15 vinw tap15 short trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5 bnw vt tail15 o15 vdd vss notfa_trimmed wpair=20 lpair=0.5 wunit=0.56

* SQUARERS AND CLAMPS
* xna at 4.4 um puts V_M on V_o0 at ff_hot, where the bottom taps have the least gain. The trim
* takes the offset at the other corners, and what is left is its change between the two taps.
xs0 o0 en_squarer t0 vdd vss notfa_squarer wa=4.4
xmc0 o0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1 o1 en_squarer t1 vdd vss notfa_squarer wa=4.4
xmc1 o1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 o2 en_squarer t2 vdd vss notfa_squarer wa=4.4
xmc2 o2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 o3 en_squarer t3 vdd vss notfa_squarer wa=4.4
xmc3 o3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 o4 en_squarer t4 vdd vss notfa_squarer wa=4.4
xmc4 o4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 o5 en_squarer t5 vdd vss notfa_squarer wa=4.4
xmc5 o5 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 o6 en_squarer t6 vdd vss notfa_squarer wa=4.4
xmc6 o6 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 o7 en_squarer t7 vdd vss notfa_squarer wa=4.4
xmc7 o7 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8 o8 en_squarer t8 vdd vss notfa_squarer wa=4.4
xmc8 o8 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9 o9 en_squarer t9 vdd vss notfa_squarer wa=4.4
xmc9 o9 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10 o10 en_squarer t10 vdd vss notfa_squarer wa=4.4
xmc10 o10 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11 o11 en_squarer t11 vdd vss notfa_squarer wa=4.4
xmc11 o11 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12 o12 en_squarer t12 vdd vss notfa_squarer wa=4.4
xmc12 o12 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13 o13 en_squarer t13 vdd vss notfa_squarer wa=4.4
xmc13 o13 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14 o14 en_squarer t14 vdd vss notfa_squarer wa=4.4
xmc14 o14 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15 o15 en_squarer t15 vdd vss notfa_squarer wa=4.4
xmc15 o15 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRING
* Estimated loads until the bank is drawn: vinw over sixteen slices of about 25 um on met3, vt
* along the bank, each tap about 60 um down from the string, and short local runs on o and t.
cvinw vinw vss 30f
cvt vt vss 40f
cwt0 f16 vss 8f
cwt1 tap1 vss 8f
cwt2 tap2 vss 8f
cwt3 tap3 vss 8f
cwt4 tap4 vss 8f
cwt5 tap5 vss 8f
cwt6 tap6 vss 8f
cwt7 tap7 vss 8f
cwt8 tap8 vss 8f
cwt9 tap9 vss 8f
cwt10 tap10 vss 8f
cwt11 tap11 vss 8f
cwt12 tap12 vss 8f
cwt13 tap13 vss 8f
cwt14 tap14 vss 8f
cwt15 tap15 vss 8f
cwo0 o0 vss 3f
cwo1 o1 vss 3f
cwo2 o2 vss 3f
cwo3 o3 vss 3f
cwo4 o4 vss 3f
cwo5 o5 vss 3f
cwo6 o6 vss 3f
cwo7 o7 vss 3f
cwo8 o8 vss 3f
cwo9 o9 vss 3f
cwo10 o10 vss 3f
cwo11 o11 vss 3f
cwo12 o12 vss 3f
cwo13 o13 vss 3f
cwo14 o14 vss 3f
cwo15 o15 vss 3f
cws0 t0 vss 2f
cws1 t1 vss 2f
cws2 t2 vss 2f
cws3 t3 vss 2f
cws4 t4 vss 2f
cws5 t5 vss 2f
cws6 t6 vss 2f
cws7 t7 vss 2f
cws8 t8 vss 2f
cws9 t9 vss 2f
cws10 t10 vss 2f
cws11 t11 vss 2f
cws12 t12 vss 2f
cws13 t13 vss 2f
cws14 t14 vss 2f
cws15 t15 vss 2f

.ends notfa_window_core

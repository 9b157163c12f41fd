* CORE WITH ITS OWN CONTROLS
* One source on each select and on each trim bit, all low at the start, so that a bench gives
* every comparator its own code and sets the set point with alter.
ibnw bnw 0 10u
venw enw 0 {vdd}
vshort short 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vtrim0_0 trim0_0 0 0
vtrim0_1 trim0_1 0 0
vtrim0_2 trim0_2 0 0
vtrim0_3 trim0_3 0 0
vtrim0_4 trim0_4 0 0
vtrim0_5 trim0_5 0 0
vtrim1_0 trim1_0 0 0
vtrim1_1 trim1_1 0 0
vtrim1_2 trim1_2 0 0
vtrim1_3 trim1_3 0 0
vtrim1_4 trim1_4 0 0
vtrim1_5 trim1_5 0 0
vtrim2_0 trim2_0 0 0
vtrim2_1 trim2_1 0 0
vtrim2_2 trim2_2 0 0
vtrim2_3 trim2_3 0 0
vtrim2_4 trim2_4 0 0
vtrim2_5 trim2_5 0 0
vtrim3_0 trim3_0 0 0
vtrim3_1 trim3_1 0 0
vtrim3_2 trim3_2 0 0
vtrim3_3 trim3_3 0 0
vtrim3_4 trim3_4 0 0
vtrim3_5 trim3_5 0 0
vtrim4_0 trim4_0 0 0
vtrim4_1 trim4_1 0 0
vtrim4_2 trim4_2 0 0
vtrim4_3 trim4_3 0 0
vtrim4_4 trim4_4 0 0
vtrim4_5 trim4_5 0 0
vtrim5_0 trim5_0 0 0
vtrim5_1 trim5_1 0 0
vtrim5_2 trim5_2 0 0
vtrim5_3 trim5_3 0 0
vtrim5_4 trim5_4 0 0
vtrim5_5 trim5_5 0 0
vtrim6_0 trim6_0 0 0
vtrim6_1 trim6_1 0 0
vtrim6_2 trim6_2 0 0
vtrim6_3 trim6_3 0 0
vtrim6_4 trim6_4 0 0
vtrim6_5 trim6_5 0 0
vtrim7_0 trim7_0 0 0
vtrim7_1 trim7_1 0 0
vtrim7_2 trim7_2 0 0
vtrim7_3 trim7_3 0 0
vtrim7_4 trim7_4 0 0
vtrim7_5 trim7_5 0 0
vtrim8_0 trim8_0 0 0
vtrim8_1 trim8_1 0 0
vtrim8_2 trim8_2 0 0
vtrim8_3 trim8_3 0 0
vtrim8_4 trim8_4 0 0
vtrim8_5 trim8_5 0 0
vtrim9_0 trim9_0 0 0
vtrim9_1 trim9_1 0 0
vtrim9_2 trim9_2 0 0
vtrim9_3 trim9_3 0 0
vtrim9_4 trim9_4 0 0
vtrim9_5 trim9_5 0 0
vtrim10_0 trim10_0 0 0
vtrim10_1 trim10_1 0 0
vtrim10_2 trim10_2 0 0
vtrim10_3 trim10_3 0 0
vtrim10_4 trim10_4 0 0
vtrim10_5 trim10_5 0 0
vtrim11_0 trim11_0 0 0
vtrim11_1 trim11_1 0 0
vtrim11_2 trim11_2 0 0
vtrim11_3 trim11_3 0 0
vtrim11_4 trim11_4 0 0
vtrim11_5 trim11_5 0 0
vtrim12_0 trim12_0 0 0
vtrim12_1 trim12_1 0 0
vtrim12_2 trim12_2 0 0
vtrim12_3 trim12_3 0 0
vtrim12_4 trim12_4 0 0
vtrim12_5 trim12_5 0 0
vtrim13_0 trim13_0 0 0
vtrim13_1 trim13_1 0 0
vtrim13_2 trim13_2 0 0
vtrim13_3 trim13_3 0 0
vtrim13_4 trim13_4 0 0
vtrim13_5 trim13_5 0 0
vtrim14_0 trim14_0 0 0
vtrim14_1 trim14_1 0 0
vtrim14_2 trim14_2 0 0
vtrim14_3 trim14_3 0 0
vtrim14_4 trim14_4 0 0
vtrim14_5 trim14_5 0 0
vtrim15_0 trim15_0 0 0
vtrim15_1 trim15_1 0 0
vtrim15_2 trim15_2 0 0
vtrim15_3 trim15_3 0 0
vtrim15_4 trim15_4 0 0
vtrim15_5 trim15_5 0 0

xcore vinw vrp vrn bnw enw vdd vss short sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2
+ trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2
+ trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1 trim5_2
+ trim5_3 trim5_4 trim5_5 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0 trim7_1 trim7_2
+ trim7_3 trim7_4 trim7_5 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0 trim9_1 trim9_2
+ trim9_3 trim9_4 trim9_5 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim11_0 trim11_1
+ trim11_2 trim11_3 trim11_4 trim11_5 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim13_0
+ trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5
+ trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 notfa_window_core

* LOADS
* Each t drives its buf_1, as in notfa_window.
xbuf0 t0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_1
xbuf1 t1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_1
xbuf2 t2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_1
xbuf3 t3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_1
xbuf4 t4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_1
xbuf5 t5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_1
xbuf6 t6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_1
xbuf7 t7 vss vss vdd vdd d7 sky130_fd_sc_hd__buf_1
xbuf8 t8 vss vss vdd vdd d8 sky130_fd_sc_hd__buf_1
xbuf9 t9 vss vss vdd vdd d9 sky130_fd_sc_hd__buf_1
xbuf10 t10 vss vss vdd vdd d10 sky130_fd_sc_hd__buf_1
xbuf11 t11 vss vss vdd vdd d11 sky130_fd_sc_hd__buf_1
xbuf12 t12 vss vss vdd vdd d12 sky130_fd_sc_hd__buf_1
xbuf13 t13 vss vss vdd vdd d13 sky130_fd_sc_hd__buf_1
xbuf14 t14 vss vss vdd vdd d14 sky130_fd_sc_hd__buf_1
xbuf15 t15 vss vss vdd vdd d15 sky130_fd_sc_hd__buf_1

* Notfa window converter: comparator bank, latches and the window logic
.include notfa_window_core.spice
.include notfa_window_logic.spice

.subckt notfa_window vinw vrp vrn bnw enw rstn cal sp3 sp2 sp1 sp0 clk w3 w2 w1 w0 over cal_done vdd vss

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

* BUFFERS
* Each squarer output is slow near V_M. buf_1 sharpens it before the latch.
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
* clkbuf_4 drives the sixteen latch gates.
xclkbuf clk vss vss vdd vdd gate sky130_fd_sc_hd__clkbuf_4

* LATCHES
* Transparent while clk is high, holding from its falling edge
xlat0 d0 gate vss vss vdd vdd q0 sky130_fd_sc_hd__dlxtp_1
xlat1 d1 gate vss vss vdd vdd q1 sky130_fd_sc_hd__dlxtp_1
xlat2 d2 gate vss vss vdd vdd q2 sky130_fd_sc_hd__dlxtp_1
xlat3 d3 gate vss vss vdd vdd q3 sky130_fd_sc_hd__dlxtp_1
xlat4 d4 gate vss vss vdd vdd q4 sky130_fd_sc_hd__dlxtp_1
xlat5 d5 gate vss vss vdd vdd q5 sky130_fd_sc_hd__dlxtp_1
xlat6 d6 gate vss vss vdd vdd q6 sky130_fd_sc_hd__dlxtp_1
xlat7 d7 gate vss vss vdd vdd q7 sky130_fd_sc_hd__dlxtp_1
xlat8 d8 gate vss vss vdd vdd q8 sky130_fd_sc_hd__dlxtp_1
xlat9 d9 gate vss vss vdd vdd q9 sky130_fd_sc_hd__dlxtp_1
xlat10 d10 gate vss vss vdd vdd q10 sky130_fd_sc_hd__dlxtp_1
xlat11 d11 gate vss vss vdd vdd q11 sky130_fd_sc_hd__dlxtp_1
xlat12 d12 gate vss vss vdd vdd q12 sky130_fd_sc_hd__dlxtp_1
xlat13 d13 gate vss vss vdd vdd q13 sky130_fd_sc_hd__dlxtp_1
xlat14 d14 gate vss vss vdd vdd q14 sky130_fd_sc_hd__dlxtp_1
xlat15 d15 gate vss vss vdd vdd q15 sky130_fd_sc_hd__dlxtp_1

* LOGIC
xlogic vdd vss clk rstn cal sp3 sp2 sp1 sp0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 w3
+ w2 w1 w0 over cal_done short sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3
+ trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3
+ trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1 trim5_2 trim5_3
+ trim5_4 trim5_5 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0 trim7_1 trim7_2 trim7_3
+ trim7_4 trim7_5 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0 trim9_1 trim9_2 trim9_3
+ trim9_4 trim9_5 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim11_0 trim11_1 trim11_2
+ trim11_3 trim11_4 trim11_5 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim13_0 trim13_1
+ trim13_2 trim13_3 trim13_4 trim13_5 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 trim15_0
+ trim15_1 trim15_2 trim15_3 trim15_4 trim15_5 notfa_window_logic

.ends notfa_window

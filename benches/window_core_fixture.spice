* CORE ALONE
* The bench sets the controls: every comparator takes the same trim bits, and sel picks the
* taps f1..f15 (low) or f17..f31 (high) for all of W1..W15 at once.
ibnw bnw 0 10u
venw enw 0 {vdd}
vshort short 0 0
vsel sel 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vsign sign 0 0

xcore vinw vrp vrn bnw enw vdd vss short sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ trim0 trim1 trim2 trim3 trim4 sign trim0 trim1 trim2 trim3 trim4 sign trim0 trim1 trim2 trim3
+ trim4 sign trim0 trim1 trim2 trim3 trim4 sign trim0 trim1 trim2 trim3 trim4 sign trim0 trim1 trim2
+ trim3 trim4 sign trim0 trim1 trim2 trim3 trim4 sign trim0 trim1 trim2 trim3 trim4 sign trim0 trim1
+ trim2 trim3 trim4 sign trim0 trim1 trim2 trim3 trim4 sign trim0 trim1 trim2 trim3 trim4 sign trim0
+ trim1 trim2 trim3 trim4 sign trim0 trim1 trim2 trim3 trim4 sign trim0 trim1 trim2 trim3 trim4 sign
+ trim0 trim1 trim2 trim3 trim4 sign trim0 trim1 trim2 trim3 trim4 sign t0 t1 t2 t3 t4 t5 t6 t7 t8
+ t9 t10 t11 t12 t13 t14 t15 notfa_window_core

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

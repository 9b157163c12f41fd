* Notfa window logic: its RTL through d_cosim between bridges, with the kit cells on its outputs

* D_COSIM MODEL
* make cosim writes the model line into build/cosim/notfa_window_cosim.spice with the whole path of
* the shared library, since d_cosim opens a relative path from the folder that ngspice runs in, and
* each signoff run has a folder of its own. The line takes its output delay from this parameter,
* the delay of the outputs registered on the gated clock, 0.13 ns from dlclkp_1 CLK to GCLK and
* 0.34 ns from edfxtp_1 CLK to Q into an inv_1 in the tt Liberty.
.param notfa_window_register_delay = 0.5n
.include ../build/cosim/notfa_window_cosim.spice

* CALLS
* vdd and vss come first. ngspice 45 takes a node from the hundredth on of a subcircuit call for an
* expression when a .param has its name, and the node then floats.
.subckt notfa_window_logic vdd vss clk rstn cal sp3 sp2 sp1 sp0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 w3 w2 w1 w0 over cal_done short sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0
+ trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0
+ trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0
+ trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0
+ trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0
+ trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5
+ trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4
+ trim12_5 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 trim14_0 trim14_1 trim14_2 trim14_3
+ trim14_4 trim14_5 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5

* INPUT BRIDGES
aadc [ clk rstn cal sp3 sp2 sp1 sp0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+ [ clk_d rstn_d cal_d sp3_d sp2_d sp1_d sp0_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d
+ q10_d q11_d q12_d q13_d q14_d q15_d] window_adc

* LOGIC
acosim [ clk_d rstn_d cal_d sp3_d sp2_d sp1_d sp0_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d
+ q9_d q10_d q11_d q12_d q13_d q14_d q15_d]
+ [ w3_d w2_d w1_d w0_d over_d cal_done_d short_n_d sel_n1_d sel_n2_d sel_n3_d sel_n4_d sel_n5_d
+ sel_n6_d sel_n7_d sel_n8_d sel_n9_d sel_n10_d sel_n11_d sel_n12_d sel_n13_d sel_n14_d sel_n15_d
+ trim_n0_0_d trim_n0_1_d trim_n0_2_d trim_n0_3_d trim_n0_4_d trim_n0_5_d trim_n1_0_d trim_n1_1_d
+ trim_n1_2_d trim_n1_3_d trim_n1_4_d trim_n1_5_d trim_n2_0_d trim_n2_1_d trim_n2_2_d trim_n2_3_d
+ trim_n2_4_d trim_n2_5_d trim_n3_0_d trim_n3_1_d trim_n3_2_d trim_n3_3_d trim_n3_4_d trim_n3_5_d
+ trim_n4_0_d trim_n4_1_d trim_n4_2_d trim_n4_3_d trim_n4_4_d trim_n4_5_d trim_n5_0_d trim_n5_1_d
+ trim_n5_2_d trim_n5_3_d trim_n5_4_d trim_n5_5_d trim_n6_0_d trim_n6_1_d trim_n6_2_d trim_n6_3_d
+ trim_n6_4_d trim_n6_5_d trim_n7_0_d trim_n7_1_d trim_n7_2_d trim_n7_3_d trim_n7_4_d trim_n7_5_d
+ trim_n8_0_d trim_n8_1_d trim_n8_2_d trim_n8_3_d trim_n8_4_d trim_n8_5_d trim_n9_0_d trim_n9_1_d
+ trim_n9_2_d trim_n9_3_d trim_n9_4_d trim_n9_5_d trim_n10_0_d trim_n10_1_d trim_n10_2_d
+ trim_n10_3_d trim_n10_4_d trim_n10_5_d trim_n11_0_d trim_n11_1_d trim_n11_2_d trim_n11_3_d
+ trim_n11_4_d trim_n11_5_d trim_n12_0_d trim_n12_1_d trim_n12_2_d trim_n12_3_d trim_n12_4_d
+ trim_n12_5_d trim_n13_0_d trim_n13_1_d trim_n13_2_d trim_n13_3_d trim_n13_4_d trim_n13_5_d
+ trim_n14_0_d trim_n14_1_d trim_n14_2_d trim_n14_3_d trim_n14_4_d trim_n14_5_d trim_n15_0_d
+ trim_n15_1_d trim_n15_2_d trim_n15_3_d trim_n15_4_d trim_n15_5_d] null notfa_window_cosim

* OUTPUT DELAYS
asel1 sel_n1_d sel_n1_e select_delay
asel2 sel_n2_d sel_n2_e select_delay
asel3 sel_n3_d sel_n3_e select_delay
asel4 sel_n4_d sel_n4_e select_delay
asel5 sel_n5_d sel_n5_e select_delay
asel6 sel_n6_d sel_n6_e select_delay
asel7 sel_n7_d sel_n7_e select_delay
asel8 sel_n8_d sel_n8_e select_delay
asel9 sel_n9_d sel_n9_e select_delay
asel10 sel_n10_d sel_n10_e select_delay
asel11 sel_n11_d sel_n11_e select_delay
asel12 sel_n12_d sel_n12_e select_delay
asel13 sel_n13_d sel_n13_e select_delay
asel14 sel_n14_d sel_n14_e select_delay
asel15 sel_n15_d sel_n15_e select_delay
aw3 w3_d w3_e count_delay
aw2 w2_d w2_e count_delay
aw1 w1_d w1_e count_delay
aw0 w0_d w0_e count_delay
aover over_d over_e count_delay

* OUTPUT BRIDGES
adac [ w3_e w2_e w1_e w0_e over_e cal_done_d short_n_d sel_n1_e sel_n2_e sel_n3_e sel_n4_e
+ sel_n5_e sel_n6_e sel_n7_e sel_n8_e sel_n9_e sel_n10_e sel_n11_e sel_n12_e sel_n13_e sel_n14_e
+ sel_n15_e trim_n0_0_d trim_n0_1_d trim_n0_2_d trim_n0_3_d trim_n0_4_d trim_n0_5_d trim_n1_0_d
+ trim_n1_1_d trim_n1_2_d trim_n1_3_d trim_n1_4_d trim_n1_5_d trim_n2_0_d trim_n2_1_d trim_n2_2_d
+ trim_n2_3_d trim_n2_4_d trim_n2_5_d trim_n3_0_d trim_n3_1_d trim_n3_2_d trim_n3_3_d trim_n3_4_d
+ trim_n3_5_d trim_n4_0_d trim_n4_1_d trim_n4_2_d trim_n4_3_d trim_n4_4_d trim_n4_5_d trim_n5_0_d
+ trim_n5_1_d trim_n5_2_d trim_n5_3_d trim_n5_4_d trim_n5_5_d trim_n6_0_d trim_n6_1_d trim_n6_2_d
+ trim_n6_3_d trim_n6_4_d trim_n6_5_d trim_n7_0_d trim_n7_1_d trim_n7_2_d trim_n7_3_d trim_n7_4_d
+ trim_n7_5_d trim_n8_0_d trim_n8_1_d trim_n8_2_d trim_n8_3_d trim_n8_4_d trim_n8_5_d trim_n9_0_d
+ trim_n9_1_d trim_n9_2_d trim_n9_3_d trim_n9_4_d trim_n9_5_d trim_n10_0_d trim_n10_1_d
+ trim_n10_2_d trim_n10_3_d trim_n10_4_d trim_n10_5_d trim_n11_0_d trim_n11_1_d trim_n11_2_d
+ trim_n11_3_d trim_n11_4_d trim_n11_5_d trim_n12_0_d trim_n12_1_d trim_n12_2_d trim_n12_3_d
+ trim_n12_4_d trim_n12_5_d trim_n13_0_d trim_n13_1_d trim_n13_2_d trim_n13_3_d trim_n13_4_d
+ trim_n13_5_d trim_n14_0_d trim_n14_1_d trim_n14_2_d trim_n14_3_d trim_n14_4_d trim_n14_5_d
+ trim_n15_0_d trim_n15_1_d trim_n15_2_d trim_n15_3_d trim_n15_4_d trim_n15_5_d]
+ [ w3_n w2_n w1_n w0_n over_n cal_done_n short_n sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 trim_n0_0 trim_n0_1 trim_n0_2
+ trim_n0_3 trim_n0_4 trim_n0_5 trim_n1_0 trim_n1_1 trim_n1_2 trim_n1_3 trim_n1_4 trim_n1_5
+ trim_n2_0 trim_n2_1 trim_n2_2 trim_n2_3 trim_n2_4 trim_n2_5 trim_n3_0 trim_n3_1 trim_n3_2
+ trim_n3_3 trim_n3_4 trim_n3_5 trim_n4_0 trim_n4_1 trim_n4_2 trim_n4_3 trim_n4_4 trim_n4_5
+ trim_n5_0 trim_n5_1 trim_n5_2 trim_n5_3 trim_n5_4 trim_n5_5 trim_n6_0 trim_n6_1 trim_n6_2
+ trim_n6_3 trim_n6_4 trim_n6_5 trim_n7_0 trim_n7_1 trim_n7_2 trim_n7_3 trim_n7_4 trim_n7_5
+ trim_n8_0 trim_n8_1 trim_n8_2 trim_n8_3 trim_n8_4 trim_n8_5 trim_n9_0 trim_n9_1 trim_n9_2
+ trim_n9_3 trim_n9_4 trim_n9_5 trim_n10_0 trim_n10_1 trim_n10_2 trim_n10_3 trim_n10_4 trim_n10_5
+ trim_n11_0 trim_n11_1 trim_n11_2 trim_n11_3 trim_n11_4 trim_n11_5 trim_n12_0 trim_n12_1
+ trim_n12_2 trim_n12_3 trim_n12_4 trim_n12_5 trim_n13_0 trim_n13_1 trim_n13_2 trim_n13_3
+ trim_n13_4 trim_n13_5 trim_n14_0 trim_n14_1 trim_n14_2 trim_n14_3 trim_n14_4 trim_n14_5
+ trim_n15_0 trim_n15_1 trim_n15_2 trim_n15_3 trim_n15_4 trim_n15_5] window_dac

* PIN BUFFERS
xbuf_w3 w3_n vss vss vdd vdd w3 sky130_fd_sc_hd__buf_1
xbuf_w2 w2_n vss vss vdd vdd w2 sky130_fd_sc_hd__buf_1
xbuf_w1 w1_n vss vss vdd vdd w1 sky130_fd_sc_hd__buf_1
xbuf_w0 w0_n vss vss vdd vdd w0 sky130_fd_sc_hd__buf_1
xbuf_over over_n vss vss vdd vdd over sky130_fd_sc_hd__buf_1
xbuf_cal_done cal_done_n vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1

* BANK DRIVERS
xinv_short short_n vss vss vdd vdd short sky130_fd_sc_hd__inv_1
xinv_sel1 sel_n1 vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_1
xinv_sel2 sel_n2 vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1
xinv_sel3 sel_n3 vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1
xinv_sel4 sel_n4 vss vss vdd vdd sel4 sky130_fd_sc_hd__inv_1
xinv_sel5 sel_n5 vss vss vdd vdd sel5 sky130_fd_sc_hd__inv_1
xinv_sel6 sel_n6 vss vss vdd vdd sel6 sky130_fd_sc_hd__inv_1
xinv_sel7 sel_n7 vss vss vdd vdd sel7 sky130_fd_sc_hd__inv_1
xinv_sel8 sel_n8 vss vss vdd vdd sel8 sky130_fd_sc_hd__inv_1
xinv_sel9 sel_n9 vss vss vdd vdd sel9 sky130_fd_sc_hd__inv_1
xinv_sel10 sel_n10 vss vss vdd vdd sel10 sky130_fd_sc_hd__inv_1
xinv_sel11 sel_n11 vss vss vdd vdd sel11 sky130_fd_sc_hd__inv_1
xinv_sel12 sel_n12 vss vss vdd vdd sel12 sky130_fd_sc_hd__inv_1
xinv_sel13 sel_n13 vss vss vdd vdd sel13 sky130_fd_sc_hd__inv_1
xinv_sel14 sel_n14 vss vss vdd vdd sel14 sky130_fd_sc_hd__inv_1
xinv_sel15 sel_n15 vss vss vdd vdd sel15 sky130_fd_sc_hd__inv_1
xinv_trim0_0 trim_n0_0 vss vss vdd vdd trim0_0 sky130_fd_sc_hd__inv_1
xinv_trim0_1 trim_n0_1 vss vss vdd vdd trim0_1 sky130_fd_sc_hd__inv_1
xinv_trim0_2 trim_n0_2 vss vss vdd vdd trim0_2 sky130_fd_sc_hd__inv_1
xinv_trim0_3 trim_n0_3 vss vss vdd vdd trim0_3 sky130_fd_sc_hd__inv_1
xinv_trim0_4 trim_n0_4 vss vss vdd vdd trim0_4 sky130_fd_sc_hd__inv_1
xinv_trim0_5 trim_n0_5 vss vss vdd vdd trim0_5 sky130_fd_sc_hd__inv_1
xinv_trim1_0 trim_n1_0 vss vss vdd vdd trim1_0 sky130_fd_sc_hd__inv_1
xinv_trim1_1 trim_n1_1 vss vss vdd vdd trim1_1 sky130_fd_sc_hd__inv_1
xinv_trim1_2 trim_n1_2 vss vss vdd vdd trim1_2 sky130_fd_sc_hd__inv_1
xinv_trim1_3 trim_n1_3 vss vss vdd vdd trim1_3 sky130_fd_sc_hd__inv_1
xinv_trim1_4 trim_n1_4 vss vss vdd vdd trim1_4 sky130_fd_sc_hd__inv_1
xinv_trim1_5 trim_n1_5 vss vss vdd vdd trim1_5 sky130_fd_sc_hd__inv_1
xinv_trim2_0 trim_n2_0 vss vss vdd vdd trim2_0 sky130_fd_sc_hd__inv_1
xinv_trim2_1 trim_n2_1 vss vss vdd vdd trim2_1 sky130_fd_sc_hd__inv_1
xinv_trim2_2 trim_n2_2 vss vss vdd vdd trim2_2 sky130_fd_sc_hd__inv_1
xinv_trim2_3 trim_n2_3 vss vss vdd vdd trim2_3 sky130_fd_sc_hd__inv_1
xinv_trim2_4 trim_n2_4 vss vss vdd vdd trim2_4 sky130_fd_sc_hd__inv_1
xinv_trim2_5 trim_n2_5 vss vss vdd vdd trim2_5 sky130_fd_sc_hd__inv_1
xinv_trim3_0 trim_n3_0 vss vss vdd vdd trim3_0 sky130_fd_sc_hd__inv_1
xinv_trim3_1 trim_n3_1 vss vss vdd vdd trim3_1 sky130_fd_sc_hd__inv_1
xinv_trim3_2 trim_n3_2 vss vss vdd vdd trim3_2 sky130_fd_sc_hd__inv_1
xinv_trim3_3 trim_n3_3 vss vss vdd vdd trim3_3 sky130_fd_sc_hd__inv_1
xinv_trim3_4 trim_n3_4 vss vss vdd vdd trim3_4 sky130_fd_sc_hd__inv_1
xinv_trim3_5 trim_n3_5 vss vss vdd vdd trim3_5 sky130_fd_sc_hd__inv_1
xinv_trim4_0 trim_n4_0 vss vss vdd vdd trim4_0 sky130_fd_sc_hd__inv_1
xinv_trim4_1 trim_n4_1 vss vss vdd vdd trim4_1 sky130_fd_sc_hd__inv_1
xinv_trim4_2 trim_n4_2 vss vss vdd vdd trim4_2 sky130_fd_sc_hd__inv_1
xinv_trim4_3 trim_n4_3 vss vss vdd vdd trim4_3 sky130_fd_sc_hd__inv_1
xinv_trim4_4 trim_n4_4 vss vss vdd vdd trim4_4 sky130_fd_sc_hd__inv_1
xinv_trim4_5 trim_n4_5 vss vss vdd vdd trim4_5 sky130_fd_sc_hd__inv_1
xinv_trim5_0 trim_n5_0 vss vss vdd vdd trim5_0 sky130_fd_sc_hd__inv_1
xinv_trim5_1 trim_n5_1 vss vss vdd vdd trim5_1 sky130_fd_sc_hd__inv_1
xinv_trim5_2 trim_n5_2 vss vss vdd vdd trim5_2 sky130_fd_sc_hd__inv_1
xinv_trim5_3 trim_n5_3 vss vss vdd vdd trim5_3 sky130_fd_sc_hd__inv_1
xinv_trim5_4 trim_n5_4 vss vss vdd vdd trim5_4 sky130_fd_sc_hd__inv_1
xinv_trim5_5 trim_n5_5 vss vss vdd vdd trim5_5 sky130_fd_sc_hd__inv_1
xinv_trim6_0 trim_n6_0 vss vss vdd vdd trim6_0 sky130_fd_sc_hd__inv_1
xinv_trim6_1 trim_n6_1 vss vss vdd vdd trim6_1 sky130_fd_sc_hd__inv_1
xinv_trim6_2 trim_n6_2 vss vss vdd vdd trim6_2 sky130_fd_sc_hd__inv_1
xinv_trim6_3 trim_n6_3 vss vss vdd vdd trim6_3 sky130_fd_sc_hd__inv_1
xinv_trim6_4 trim_n6_4 vss vss vdd vdd trim6_4 sky130_fd_sc_hd__inv_1
xinv_trim6_5 trim_n6_5 vss vss vdd vdd trim6_5 sky130_fd_sc_hd__inv_1
xinv_trim7_0 trim_n7_0 vss vss vdd vdd trim7_0 sky130_fd_sc_hd__inv_1
xinv_trim7_1 trim_n7_1 vss vss vdd vdd trim7_1 sky130_fd_sc_hd__inv_1
xinv_trim7_2 trim_n7_2 vss vss vdd vdd trim7_2 sky130_fd_sc_hd__inv_1
xinv_trim7_3 trim_n7_3 vss vss vdd vdd trim7_3 sky130_fd_sc_hd__inv_1
xinv_trim7_4 trim_n7_4 vss vss vdd vdd trim7_4 sky130_fd_sc_hd__inv_1
xinv_trim7_5 trim_n7_5 vss vss vdd vdd trim7_5 sky130_fd_sc_hd__inv_1
xinv_trim8_0 trim_n8_0 vss vss vdd vdd trim8_0 sky130_fd_sc_hd__inv_1
xinv_trim8_1 trim_n8_1 vss vss vdd vdd trim8_1 sky130_fd_sc_hd__inv_1
xinv_trim8_2 trim_n8_2 vss vss vdd vdd trim8_2 sky130_fd_sc_hd__inv_1
xinv_trim8_3 trim_n8_3 vss vss vdd vdd trim8_3 sky130_fd_sc_hd__inv_1
xinv_trim8_4 trim_n8_4 vss vss vdd vdd trim8_4 sky130_fd_sc_hd__inv_1
xinv_trim8_5 trim_n8_5 vss vss vdd vdd trim8_5 sky130_fd_sc_hd__inv_1
xinv_trim9_0 trim_n9_0 vss vss vdd vdd trim9_0 sky130_fd_sc_hd__inv_1
xinv_trim9_1 trim_n9_1 vss vss vdd vdd trim9_1 sky130_fd_sc_hd__inv_1
xinv_trim9_2 trim_n9_2 vss vss vdd vdd trim9_2 sky130_fd_sc_hd__inv_1
xinv_trim9_3 trim_n9_3 vss vss vdd vdd trim9_3 sky130_fd_sc_hd__inv_1
xinv_trim9_4 trim_n9_4 vss vss vdd vdd trim9_4 sky130_fd_sc_hd__inv_1
xinv_trim9_5 trim_n9_5 vss vss vdd vdd trim9_5 sky130_fd_sc_hd__inv_1
xinv_trim10_0 trim_n10_0 vss vss vdd vdd trim10_0 sky130_fd_sc_hd__inv_1
xinv_trim10_1 trim_n10_1 vss vss vdd vdd trim10_1 sky130_fd_sc_hd__inv_1
xinv_trim10_2 trim_n10_2 vss vss vdd vdd trim10_2 sky130_fd_sc_hd__inv_1
xinv_trim10_3 trim_n10_3 vss vss vdd vdd trim10_3 sky130_fd_sc_hd__inv_1
xinv_trim10_4 trim_n10_4 vss vss vdd vdd trim10_4 sky130_fd_sc_hd__inv_1
xinv_trim10_5 trim_n10_5 vss vss vdd vdd trim10_5 sky130_fd_sc_hd__inv_1
xinv_trim11_0 trim_n11_0 vss vss vdd vdd trim11_0 sky130_fd_sc_hd__inv_1
xinv_trim11_1 trim_n11_1 vss vss vdd vdd trim11_1 sky130_fd_sc_hd__inv_1
xinv_trim11_2 trim_n11_2 vss vss vdd vdd trim11_2 sky130_fd_sc_hd__inv_1
xinv_trim11_3 trim_n11_3 vss vss vdd vdd trim11_3 sky130_fd_sc_hd__inv_1
xinv_trim11_4 trim_n11_4 vss vss vdd vdd trim11_4 sky130_fd_sc_hd__inv_1
xinv_trim11_5 trim_n11_5 vss vss vdd vdd trim11_5 sky130_fd_sc_hd__inv_1
xinv_trim12_0 trim_n12_0 vss vss vdd vdd trim12_0 sky130_fd_sc_hd__inv_1
xinv_trim12_1 trim_n12_1 vss vss vdd vdd trim12_1 sky130_fd_sc_hd__inv_1
xinv_trim12_2 trim_n12_2 vss vss vdd vdd trim12_2 sky130_fd_sc_hd__inv_1
xinv_trim12_3 trim_n12_3 vss vss vdd vdd trim12_3 sky130_fd_sc_hd__inv_1
xinv_trim12_4 trim_n12_4 vss vss vdd vdd trim12_4 sky130_fd_sc_hd__inv_1
xinv_trim12_5 trim_n12_5 vss vss vdd vdd trim12_5 sky130_fd_sc_hd__inv_1
xinv_trim13_0 trim_n13_0 vss vss vdd vdd trim13_0 sky130_fd_sc_hd__inv_1
xinv_trim13_1 trim_n13_1 vss vss vdd vdd trim13_1 sky130_fd_sc_hd__inv_1
xinv_trim13_2 trim_n13_2 vss vss vdd vdd trim13_2 sky130_fd_sc_hd__inv_1
xinv_trim13_3 trim_n13_3 vss vss vdd vdd trim13_3 sky130_fd_sc_hd__inv_1
xinv_trim13_4 trim_n13_4 vss vss vdd vdd trim13_4 sky130_fd_sc_hd__inv_1
xinv_trim13_5 trim_n13_5 vss vss vdd vdd trim13_5 sky130_fd_sc_hd__inv_1
xinv_trim14_0 trim_n14_0 vss vss vdd vdd trim14_0 sky130_fd_sc_hd__inv_1
xinv_trim14_1 trim_n14_1 vss vss vdd vdd trim14_1 sky130_fd_sc_hd__inv_1
xinv_trim14_2 trim_n14_2 vss vss vdd vdd trim14_2 sky130_fd_sc_hd__inv_1
xinv_trim14_3 trim_n14_3 vss vss vdd vdd trim14_3 sky130_fd_sc_hd__inv_1
xinv_trim14_4 trim_n14_4 vss vss vdd vdd trim14_4 sky130_fd_sc_hd__inv_1
xinv_trim14_5 trim_n14_5 vss vss vdd vdd trim14_5 sky130_fd_sc_hd__inv_1
xinv_trim15_0 trim_n15_0 vss vss vdd vdd trim15_0 sky130_fd_sc_hd__inv_1
xinv_trim15_1 trim_n15_1 vss vss vdd vdd trim15_1 sky130_fd_sc_hd__inv_1
xinv_trim15_2 trim_n15_2 vss vss vdd vdd trim15_2 sky130_fd_sc_hd__inv_1
xinv_trim15_3 trim_n15_3 vss vss vdd vdd trim15_3 sky130_fd_sc_hd__inv_1
xinv_trim15_4 trim_n15_4 vss vss vdd vdd trim15_4 sky130_fd_sc_hd__inv_1
xinv_trim15_5 trim_n15_5 vss vss vdd vdd trim15_5 sky130_fd_sc_hd__inv_1

* BRIDGE MODELS
* Inputs switch at half the supply and outputs swing rail to rail, as the Liberty thresholds
* (50 %) and the kit cells do. Each output ramp lasts 0.1 ns, the 20 to 80 % slew of a
* flip-flop into an inv_1 (0.06 ns at tt) over the whole swing. The selects take 0.76 ns from clk
* through dfxtp_1 and their decode, and w and over 1.56 ns from q through the ones counter
* (OpenSTA at tt on the cells of make window-cells), so their buffers add what those paths take
* beyond the register delay.
.model window_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model window_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.model select_delay d_buffer(rise_delay=0.3n fall_delay=0.3n)
.model count_delay d_buffer(rise_delay=1.1n fall_delay=1.1n)

.ends notfa_window_logic

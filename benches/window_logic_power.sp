Notfa window logic power: the synthesized logic at 100 MHz on a staircase at sp = 8
.include ../build/window_logic/notfa_window_logic_cells.spice

* DEFAULTS
.param vdd=1.8

* SUPPLIES
* The logic alone is on vlogic, and the cells that drive its inputs or load its outputs are on
* vcells. ngspice 45 takes a node from the hundredth on of a subcircuit call for an expression
* when a .param has its name, so the logic's supply, 142nd in its call, is named for no parameter.
vlogic vlogic 0 {vdd}
vcells vcells 0 {vdd}
vss vss 0 0

* CLOCK
* Rises at 1 ns and falls at 6 ns in each 10 ns period.
vclksrc clkin 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clkin clk 50

* PINS
* rstn is low for the first two rising edges, cal is low and sp is 8.
vrstn rstn 0 pwl(0 0 18n 0 18.1n {vdd})
vcal cal 0 0
vsp3 sp3 0 {vdd}
vsp2 sp2 0 0
vsp1 sp1 0 0
vsp0 sp0 0 0

* LATCH OUTPUTS
* The latches' thermometer of an ideal staircase of one LSB_w a level, two cycles a level, from
* count 2 at the rising edge at 21 ns up to 12 and down to 2 (42 cycles), with the taps of sp = 8:
* W9..W15 on f9..f15 and W0..W8 on f16..f24. Each q comes out of a buf_1, for the edges of a
* kit cell.
vlevel0 level0 0 pwl(0 0 141n 0 141.1n {vdd} 321n {vdd} 321.1n 0)
vlevel1 level1 0 pwl(0 0 161n 0 161.1n {vdd} 301n {vdd} 301.1n 0)
vlevel2 level2 0 pwl(0 0 181n 0 181.1n {vdd} 281n {vdd} 281.1n 0)
vlevel3 level3 0 pwl(0 0 201n 0 201.1n {vdd} 261n {vdd} 261.1n 0)
vlevel4 level4 0 pwl(0 0 221n 0 221.1n {vdd} 241n {vdd} 241.1n 0)
vlevel5 level5 0 0
vlevel6 level6 0 0
vlevel7 level7 0 0
vlevel8 level8 0 0
vlevel9 level9 0 {vdd}
vlevel10 level10 0 {vdd}
vlevel11 level11 0 pwl(0 0 41n 0 41.1n {vdd} 421n {vdd} 421.1n 0)
vlevel12 level12 0 pwl(0 0 61n 0 61.1n {vdd} 401n {vdd} 401.1n 0)
vlevel13 level13 0 pwl(0 0 81n 0 81.1n {vdd} 381n {vdd} 381.1n 0)
vlevel14 level14 0 pwl(0 0 101n 0 101.1n {vdd} 361n {vdd} 361.1n 0)
vlevel15 level15 0 pwl(0 0 121n 0 121.1n {vdd} 341n {vdd} 341.1n 0)
xdrive0 level0 vss vss vcells vcells q0 sky130_fd_sc_hd__buf_1
xdrive1 level1 vss vss vcells vcells q1 sky130_fd_sc_hd__buf_1
xdrive2 level2 vss vss vcells vcells q2 sky130_fd_sc_hd__buf_1
xdrive3 level3 vss vss vcells vcells q3 sky130_fd_sc_hd__buf_1
xdrive4 level4 vss vss vcells vcells q4 sky130_fd_sc_hd__buf_1
xdrive5 level5 vss vss vcells vcells q5 sky130_fd_sc_hd__buf_1
xdrive6 level6 vss vss vcells vcells q6 sky130_fd_sc_hd__buf_1
xdrive7 level7 vss vss vcells vcells q7 sky130_fd_sc_hd__buf_1
xdrive8 level8 vss vss vcells vcells q8 sky130_fd_sc_hd__buf_1
xdrive9 level9 vss vss vcells vcells q9 sky130_fd_sc_hd__buf_1
xdrive10 level10 vss vss vcells vcells q10 sky130_fd_sc_hd__buf_1
xdrive11 level11 vss vss vcells vcells q11 sky130_fd_sc_hd__buf_1
xdrive12 level12 vss vss vcells vcells q12 sky130_fd_sc_hd__buf_1
xdrive13 level13 vss vss vcells vcells q13 sky130_fd_sc_hd__buf_1
xdrive14 level14 vss vss vcells vcells q14 sky130_fd_sc_hd__buf_1
xdrive15 level15 vss vss vcells vcells q15 sky130_fd_sc_hd__buf_1

xdut clk rstn cal sp3 sp2 sp1 sp0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 w3 w2 w1 w0
+ over cal_done short_n sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10
+ sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6
+ trim_n7 trim_n8 trim_n9 trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15 trim_n16 trim_n17
+ trim_n18 trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 trim_n24 trim_n25 trim_n26 trim_n27 trim_n28
+ trim_n29 trim_n30 trim_n31 trim_n32 trim_n33 trim_n34 trim_n35 trim_n36 trim_n37 trim_n38 trim_n39
+ trim_n40 trim_n41 trim_n42 trim_n43 trim_n44 trim_n45 trim_n46 trim_n47 trim_n48 trim_n49 trim_n50
+ trim_n51 trim_n52 trim_n53 trim_n54 trim_n55 trim_n56 trim_n57 trim_n58 trim_n59 trim_n60 trim_n61
+ trim_n62 trim_n63 trim_n64 trim_n65 trim_n66 trim_n67 trim_n68 trim_n69 trim_n70 trim_n71 trim_n72
+ trim_n73 trim_n74 trim_n75 trim_n76 trim_n77 trim_n78 trim_n79 trim_n80 trim_n81 trim_n82 trim_n83
+ trim_n84 trim_n85 trim_n86 trim_n87 trim_n88 trim_n89 trim_n90 trim_n91 trim_n92 trim_n93 trim_n94
+ trim_n95 vlogic vss notfa_window_logic_cells

* LOADS
* As in notfa_window: a buf_1 on each code output and an inv_1 on each bank control.
xload_w3 w3 vss vss vcells vcells w3_pin sky130_fd_sc_hd__buf_1
xload_w2 w2 vss vss vcells vcells w2_pin sky130_fd_sc_hd__buf_1
xload_w1 w1 vss vss vcells vcells w1_pin sky130_fd_sc_hd__buf_1
xload_w0 w0 vss vss vcells vcells w0_pin sky130_fd_sc_hd__buf_1
xload_over over vss vss vcells vcells over_pin sky130_fd_sc_hd__buf_1
xload_cal_done cal_done vss vss vcells vcells cal_done_pin sky130_fd_sc_hd__buf_1
xload_short short_n vss vss vcells vcells short sky130_fd_sc_hd__inv_1
xload_sel1 sel_n1 vss vss vcells vcells sel1 sky130_fd_sc_hd__inv_1
xload_sel2 sel_n2 vss vss vcells vcells sel2 sky130_fd_sc_hd__inv_1
xload_sel3 sel_n3 vss vss vcells vcells sel3 sky130_fd_sc_hd__inv_1
xload_sel4 sel_n4 vss vss vcells vcells sel4 sky130_fd_sc_hd__inv_1
xload_sel5 sel_n5 vss vss vcells vcells sel5 sky130_fd_sc_hd__inv_1
xload_sel6 sel_n6 vss vss vcells vcells sel6 sky130_fd_sc_hd__inv_1
xload_sel7 sel_n7 vss vss vcells vcells sel7 sky130_fd_sc_hd__inv_1
xload_sel8 sel_n8 vss vss vcells vcells sel8 sky130_fd_sc_hd__inv_1
xload_sel9 sel_n9 vss vss vcells vcells sel9 sky130_fd_sc_hd__inv_1
xload_sel10 sel_n10 vss vss vcells vcells sel10 sky130_fd_sc_hd__inv_1
xload_sel11 sel_n11 vss vss vcells vcells sel11 sky130_fd_sc_hd__inv_1
xload_sel12 sel_n12 vss vss vcells vcells sel12 sky130_fd_sc_hd__inv_1
xload_sel13 sel_n13 vss vss vcells vcells sel13 sky130_fd_sc_hd__inv_1
xload_sel14 sel_n14 vss vss vcells vcells sel14 sky130_fd_sc_hd__inv_1
xload_sel15 sel_n15 vss vss vcells vcells sel15 sky130_fd_sc_hd__inv_1
xload_trim0_0 trim_n0 vss vss vcells vcells trim0_0 sky130_fd_sc_hd__inv_1
xload_trim0_1 trim_n1 vss vss vcells vcells trim0_1 sky130_fd_sc_hd__inv_1
xload_trim0_2 trim_n2 vss vss vcells vcells trim0_2 sky130_fd_sc_hd__inv_1
xload_trim0_3 trim_n3 vss vss vcells vcells trim0_3 sky130_fd_sc_hd__inv_1
xload_trim0_4 trim_n4 vss vss vcells vcells trim0_4 sky130_fd_sc_hd__inv_1
xload_trim0_5 trim_n5 vss vss vcells vcells trim0_5 sky130_fd_sc_hd__inv_1
xload_trim1_0 trim_n6 vss vss vcells vcells trim1_0 sky130_fd_sc_hd__inv_1
xload_trim1_1 trim_n7 vss vss vcells vcells trim1_1 sky130_fd_sc_hd__inv_1
xload_trim1_2 trim_n8 vss vss vcells vcells trim1_2 sky130_fd_sc_hd__inv_1
xload_trim1_3 trim_n9 vss vss vcells vcells trim1_3 sky130_fd_sc_hd__inv_1
xload_trim1_4 trim_n10 vss vss vcells vcells trim1_4 sky130_fd_sc_hd__inv_1
xload_trim1_5 trim_n11 vss vss vcells vcells trim1_5 sky130_fd_sc_hd__inv_1
xload_trim2_0 trim_n12 vss vss vcells vcells trim2_0 sky130_fd_sc_hd__inv_1
xload_trim2_1 trim_n13 vss vss vcells vcells trim2_1 sky130_fd_sc_hd__inv_1
xload_trim2_2 trim_n14 vss vss vcells vcells trim2_2 sky130_fd_sc_hd__inv_1
xload_trim2_3 trim_n15 vss vss vcells vcells trim2_3 sky130_fd_sc_hd__inv_1
xload_trim2_4 trim_n16 vss vss vcells vcells trim2_4 sky130_fd_sc_hd__inv_1
xload_trim2_5 trim_n17 vss vss vcells vcells trim2_5 sky130_fd_sc_hd__inv_1
xload_trim3_0 trim_n18 vss vss vcells vcells trim3_0 sky130_fd_sc_hd__inv_1
xload_trim3_1 trim_n19 vss vss vcells vcells trim3_1 sky130_fd_sc_hd__inv_1
xload_trim3_2 trim_n20 vss vss vcells vcells trim3_2 sky130_fd_sc_hd__inv_1
xload_trim3_3 trim_n21 vss vss vcells vcells trim3_3 sky130_fd_sc_hd__inv_1
xload_trim3_4 trim_n22 vss vss vcells vcells trim3_4 sky130_fd_sc_hd__inv_1
xload_trim3_5 trim_n23 vss vss vcells vcells trim3_5 sky130_fd_sc_hd__inv_1
xload_trim4_0 trim_n24 vss vss vcells vcells trim4_0 sky130_fd_sc_hd__inv_1
xload_trim4_1 trim_n25 vss vss vcells vcells trim4_1 sky130_fd_sc_hd__inv_1
xload_trim4_2 trim_n26 vss vss vcells vcells trim4_2 sky130_fd_sc_hd__inv_1
xload_trim4_3 trim_n27 vss vss vcells vcells trim4_3 sky130_fd_sc_hd__inv_1
xload_trim4_4 trim_n28 vss vss vcells vcells trim4_4 sky130_fd_sc_hd__inv_1
xload_trim4_5 trim_n29 vss vss vcells vcells trim4_5 sky130_fd_sc_hd__inv_1
xload_trim5_0 trim_n30 vss vss vcells vcells trim5_0 sky130_fd_sc_hd__inv_1
xload_trim5_1 trim_n31 vss vss vcells vcells trim5_1 sky130_fd_sc_hd__inv_1
xload_trim5_2 trim_n32 vss vss vcells vcells trim5_2 sky130_fd_sc_hd__inv_1
xload_trim5_3 trim_n33 vss vss vcells vcells trim5_3 sky130_fd_sc_hd__inv_1
xload_trim5_4 trim_n34 vss vss vcells vcells trim5_4 sky130_fd_sc_hd__inv_1
xload_trim5_5 trim_n35 vss vss vcells vcells trim5_5 sky130_fd_sc_hd__inv_1
xload_trim6_0 trim_n36 vss vss vcells vcells trim6_0 sky130_fd_sc_hd__inv_1
xload_trim6_1 trim_n37 vss vss vcells vcells trim6_1 sky130_fd_sc_hd__inv_1
xload_trim6_2 trim_n38 vss vss vcells vcells trim6_2 sky130_fd_sc_hd__inv_1
xload_trim6_3 trim_n39 vss vss vcells vcells trim6_3 sky130_fd_sc_hd__inv_1
xload_trim6_4 trim_n40 vss vss vcells vcells trim6_4 sky130_fd_sc_hd__inv_1
xload_trim6_5 trim_n41 vss vss vcells vcells trim6_5 sky130_fd_sc_hd__inv_1
xload_trim7_0 trim_n42 vss vss vcells vcells trim7_0 sky130_fd_sc_hd__inv_1
xload_trim7_1 trim_n43 vss vss vcells vcells trim7_1 sky130_fd_sc_hd__inv_1
xload_trim7_2 trim_n44 vss vss vcells vcells trim7_2 sky130_fd_sc_hd__inv_1
xload_trim7_3 trim_n45 vss vss vcells vcells trim7_3 sky130_fd_sc_hd__inv_1
xload_trim7_4 trim_n46 vss vss vcells vcells trim7_4 sky130_fd_sc_hd__inv_1
xload_trim7_5 trim_n47 vss vss vcells vcells trim7_5 sky130_fd_sc_hd__inv_1
xload_trim8_0 trim_n48 vss vss vcells vcells trim8_0 sky130_fd_sc_hd__inv_1
xload_trim8_1 trim_n49 vss vss vcells vcells trim8_1 sky130_fd_sc_hd__inv_1
xload_trim8_2 trim_n50 vss vss vcells vcells trim8_2 sky130_fd_sc_hd__inv_1
xload_trim8_3 trim_n51 vss vss vcells vcells trim8_3 sky130_fd_sc_hd__inv_1
xload_trim8_4 trim_n52 vss vss vcells vcells trim8_4 sky130_fd_sc_hd__inv_1
xload_trim8_5 trim_n53 vss vss vcells vcells trim8_5 sky130_fd_sc_hd__inv_1
xload_trim9_0 trim_n54 vss vss vcells vcells trim9_0 sky130_fd_sc_hd__inv_1
xload_trim9_1 trim_n55 vss vss vcells vcells trim9_1 sky130_fd_sc_hd__inv_1
xload_trim9_2 trim_n56 vss vss vcells vcells trim9_2 sky130_fd_sc_hd__inv_1
xload_trim9_3 trim_n57 vss vss vcells vcells trim9_3 sky130_fd_sc_hd__inv_1
xload_trim9_4 trim_n58 vss vss vcells vcells trim9_4 sky130_fd_sc_hd__inv_1
xload_trim9_5 trim_n59 vss vss vcells vcells trim9_5 sky130_fd_sc_hd__inv_1
xload_trim10_0 trim_n60 vss vss vcells vcells trim10_0 sky130_fd_sc_hd__inv_1
xload_trim10_1 trim_n61 vss vss vcells vcells trim10_1 sky130_fd_sc_hd__inv_1
xload_trim10_2 trim_n62 vss vss vcells vcells trim10_2 sky130_fd_sc_hd__inv_1
xload_trim10_3 trim_n63 vss vss vcells vcells trim10_3 sky130_fd_sc_hd__inv_1
xload_trim10_4 trim_n64 vss vss vcells vcells trim10_4 sky130_fd_sc_hd__inv_1
xload_trim10_5 trim_n65 vss vss vcells vcells trim10_5 sky130_fd_sc_hd__inv_1
xload_trim11_0 trim_n66 vss vss vcells vcells trim11_0 sky130_fd_sc_hd__inv_1
xload_trim11_1 trim_n67 vss vss vcells vcells trim11_1 sky130_fd_sc_hd__inv_1
xload_trim11_2 trim_n68 vss vss vcells vcells trim11_2 sky130_fd_sc_hd__inv_1
xload_trim11_3 trim_n69 vss vss vcells vcells trim11_3 sky130_fd_sc_hd__inv_1
xload_trim11_4 trim_n70 vss vss vcells vcells trim11_4 sky130_fd_sc_hd__inv_1
xload_trim11_5 trim_n71 vss vss vcells vcells trim11_5 sky130_fd_sc_hd__inv_1
xload_trim12_0 trim_n72 vss vss vcells vcells trim12_0 sky130_fd_sc_hd__inv_1
xload_trim12_1 trim_n73 vss vss vcells vcells trim12_1 sky130_fd_sc_hd__inv_1
xload_trim12_2 trim_n74 vss vss vcells vcells trim12_2 sky130_fd_sc_hd__inv_1
xload_trim12_3 trim_n75 vss vss vcells vcells trim12_3 sky130_fd_sc_hd__inv_1
xload_trim12_4 trim_n76 vss vss vcells vcells trim12_4 sky130_fd_sc_hd__inv_1
xload_trim12_5 trim_n77 vss vss vcells vcells trim12_5 sky130_fd_sc_hd__inv_1
xload_trim13_0 trim_n78 vss vss vcells vcells trim13_0 sky130_fd_sc_hd__inv_1
xload_trim13_1 trim_n79 vss vss vcells vcells trim13_1 sky130_fd_sc_hd__inv_1
xload_trim13_2 trim_n80 vss vss vcells vcells trim13_2 sky130_fd_sc_hd__inv_1
xload_trim13_3 trim_n81 vss vss vcells vcells trim13_3 sky130_fd_sc_hd__inv_1
xload_trim13_4 trim_n82 vss vss vcells vcells trim13_4 sky130_fd_sc_hd__inv_1
xload_trim13_5 trim_n83 vss vss vcells vcells trim13_5 sky130_fd_sc_hd__inv_1
xload_trim14_0 trim_n84 vss vss vcells vcells trim14_0 sky130_fd_sc_hd__inv_1
xload_trim14_1 trim_n85 vss vss vcells vcells trim14_1 sky130_fd_sc_hd__inv_1
xload_trim14_2 trim_n86 vss vss vcells vcells trim14_2 sky130_fd_sc_hd__inv_1
xload_trim14_3 trim_n87 vss vss vcells vcells trim14_3 sky130_fd_sc_hd__inv_1
xload_trim14_4 trim_n88 vss vss vcells vcells trim14_4 sky130_fd_sc_hd__inv_1
xload_trim14_5 trim_n89 vss vss vcells vcells trim14_5 sky130_fd_sc_hd__inv_1
xload_trim15_0 trim_n90 vss vss vcells vcells trim15_0 sky130_fd_sc_hd__inv_1
xload_trim15_1 trim_n91 vss vss vcells vcells trim15_1 sky130_fd_sc_hd__inv_1
xload_trim15_2 trim_n92 vss vss vcells vcells trim15_2 sky130_fd_sc_hd__inv_1
xload_trim15_3 trim_n93 vss vss vcells vcells trim15_3 sky130_fd_sc_hd__inv_1
xload_trim15_4 trim_n94 vss vss vcells vcells trim15_4 sky130_fd_sc_hd__inv_1
xload_trim15_5 trim_n95 vss vss vcells vcells trim15_5 sky130_fd_sc_hd__inv_1

* KLU solves this deck of some 5800 MOSFETs in half the time that SPARSE takes.
.option klu

.control
save vlogic vlogic#branch
* The step is capped at 200 ps, which gave 0.0253 mW against 0.0249 mW with a 100 ps cap, in 4.6
* minutes against 7.4.
tran 20p 445n 0 200p

* LOGIC POWER
* Over the 42 cycles of the staircase. ngspice gives a source's current into its positive node, so
* the power that vlogic delivers is -v*i.
let logic_supply = -v(vlogic)*i(vlogic)
meas tran logic_power avg logic_supply from=21n to=441n
let logic_power_mw = 1e3*logic_power
print logic_power_mw
.endc

.end

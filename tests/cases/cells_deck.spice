* Two kit cells after an analog block
.subckt pair a clk y vdd vss
xblock a n1 vdd vss block
xbuf n1 vss vss vdd ; buffer
+ vdd n2 sky130_fd_sc_hd__buf_1
* LATCH
XLAT N2 CLK VSS VSS VDD VDD Y sky130_fd_sc_hd__dlxtp_1 $ holds from the falling edge
.ends pair

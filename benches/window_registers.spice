* REGISTERS
* The controller's dfxtp_1 on each output, on a supply of its own
vregw vregw 0 {vdd}
xreg3 clk w3 vss vss vregw vregw r3 sky130_fd_sc_hd__dfxtp_1
xreg2 clk w2 vss vss vregw vregw r2 sky130_fd_sc_hd__dfxtp_1
xreg1 clk w1 vss vss vregw vregw r1 sky130_fd_sc_hd__dfxtp_1
xreg0 clk w0 vss vss vregw vregw r0 sky130_fd_sc_hd__dfxtp_1
xregover clk over vss vss vregw vregw rover sky130_fd_sc_hd__dfxtp_1
xregdone clk cal_done vss vss vregw vregw rcal_done sky130_fd_sc_hd__dfxtp_1

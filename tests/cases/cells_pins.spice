* A buffer with one node missing
.subckt short a y vdd vss
xbuf a vss vdd vdd y sky130_fd_sc_hd__buf_1
.ends short

* A cell the library does not hold
.subckt stray a y vdd vss
xbuf a vss vss vdd vdd y sky130_fd_sc_hd__nocell_1
.ends stray

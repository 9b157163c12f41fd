* Reference string: 32 units from vrp down to vrn, a shorted dummy at each end
.subckt notfa_string vrp vrn f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 vss

* UNITS
* 7.1 um of res_high_po_5p73 is about 470 ohm with its heads, 40 uA at 0.6 V across the string.
* A unit this long matches to about 0.5 %, the tap error that calibration cannot remove.
xr32 vrp f31 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr31 f31 f30 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr30 f30 f29 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr29 f29 f28 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr28 f28 f27 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr27 f27 f26 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr26 f26 f25 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr25 f25 f24 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr24 f24 f23 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr23 f23 f22 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr22 f22 f21 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr21 f21 f20 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr20 f20 f19 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr19 f19 f18 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr18 f18 f17 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr17 f17 f16 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr16 f16 f15 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr15 f15 f14 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr14 f14 f13 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr13 f13 f12 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr12 f12 f11 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr11 f11 f10 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr10 f10 f9 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr9 f9 f8 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr8 f8 f7 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr7 f7 f6 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr6 f6 f5 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr5 f5 f4 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr4 f4 f3 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr3 f3 f2 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr2 f2 f1 vss sky130_fd_pr__res_high_po_5p73 l=7.1
xr1 f1 vrn vss sky130_fd_pr__res_high_po_5p73 l=7.1

* DUMMIES
* Shorted units keep the etch of xr32 and xr1 equal to that of the inner units.
xrdt vrp vrp vss sky130_fd_pr__res_high_po_5p73 l=7.1
xrdb vrn vrn vss sky130_fd_pr__res_high_po_5p73 l=7.1

.ends notfa_string

* Reference ladder: eight units from vrp down to vrn, a shorted dummy at each end
.subckt notfa_ladder vrp vrn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss

* UNITS
* 1.98 kohm each at tt (the 1.41 um unit of the kit, body plus heads), 37.8 uA at 0.6 V across the string
xr8 vrp tap7 vss sky130_fd_pr__res_high_po_1p41 l=7.5
xr7 tap7 tap6 vss sky130_fd_pr__res_high_po_1p41 l=7.5
xr6 tap6 tap5 vss sky130_fd_pr__res_high_po_1p41 l=7.5
xr5 tap5 tap4 vss sky130_fd_pr__res_high_po_1p41 l=7.5
xr4 tap4 tap3 vss sky130_fd_pr__res_high_po_1p41 l=7.5
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po_1p41 l=7.5
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=7.5
xr1 tap1 vrn vss sky130_fd_pr__res_high_po_1p41 l=7.5

* DUMMIES
* Shorted units keep the etch of xr8 and xr1 equal to that of the inner units.
xrdt vrp vrp vss sky130_fd_pr__res_high_po_1p41 l=7.5
xrdb vrn vrn vss sky130_fd_pr__res_high_po_1p41 l=7.5

.ends notfa_ladder

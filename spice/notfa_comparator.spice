* Five-transistor comparator: lvt pfet pair, nfet mirror load, pfet tail
* o falls when vin rises above tap. Sizes per tap come from notfa_core.
.subckt notfa_comparator vin tap vb well tail o vdd vss units=3 wpair=17.5 wload=12

* TAIL
* One unit is MB's 16/0.5 in two 8 um fingers, so the tail copies 10 uA per unit.
xmt tail vb vdd vdd sky130_fd_pr__pfet_01v8 w={16*units} l=0.5 nf={2*units}
+ ad={units*8*0.29} as={(units+1)*8*0.29} pd={2*units*8.29} ps={2*(units+1)*8.29}

* INPUT PAIR
* L = 0.5 um, not 0.35: the lvt pfet at 0.35 um has gm/gds near 11, too little for the squarer match.
* Drains inside the four fingers keep the junction on o small.
xmv o vin tail well sky130_fd_pr__pfet_01v8_lvt w={wpair} l=0.5 nf=4
+ ad={wpair/2*0.29} as={wpair*3/4*0.29} pd={4*(wpair/4+0.29)} ps={6*(wpair/4+0.29)}
xmr d tap tail well sky130_fd_pr__pfet_01v8_lvt w={wpair} l=0.5 nf=4
+ ad={wpair/2*0.29} as={wpair*3/4*0.29} pd={4*(wpair/4+0.29)} ps={6*(wpair/4+0.29)}

* MIRROR LOAD
* 12 um per 15 uA puts V_o0 near 0.67 V at tt, low enough for MV of comparator 1 at ff_hot
* and small enough to keep o light.
xml d d vss vss sky130_fd_pr__nfet_01v8 w={wload} l=0.5 nf=4
+ ad={wload/2*0.29} as={wload*3/4*0.29} pd={4*(wload/4+0.29)} ps={6*(wload/4+0.29)}
xmo o d vss vss sky130_fd_pr__nfet_01v8 w={wload} l=0.5 nf=4
+ ad={wload/2*0.29} as={wload*3/4*0.29} pd={4*(wload/4+0.29)} ps={6*(wload/4+0.29)}

* WIRING
cwd d vss 2f

.ends notfa_comparator

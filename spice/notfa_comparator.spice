* Five-transistor comparator: lvt pfet pair, nfet mirror load, pfet tail
* o falls when vin rises above tap. Sizes per tap come from notfa_core.
.subckt notfa_comparator vin tap vb well tail o vdd vss units=4 wpair=16 lpair=0.75 wload=11.2 lfingers=4

* TAIL
* One unit is MB's 32/0.5 in four 8 um fingers, so the tail copies 10 uA per unit.
* The unit runs near weak inversion: V_DSsat about 0.11 V leaves the top tails headroom at ss_cold.
xmt tail vb vdd vdd sky130_fd_pr__pfet_01v8 w={32*units} l=0.5 nf={4*units}
+ ad={2*units*8*0.29} as={(2*units+1)*8*0.29} pd={4*units*8.29} ps={2*(2*units+1)*8.29}

* INPUT PAIR
* L of 0.5 to 0.75 um, not 0.35: the lvt pfet at 0.35 um has gm/gds near 11, and every millivolt
* of V_M - V_o0 then reaches the input as a tenth of a millivolt of offset.
* Drains inside the four fingers keep the junction on o small.
xmv o vin tail well sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} nf=4
+ ad={wpair/2*0.29} as={wpair*3/4*0.29} pd={4*(wpair/4+0.29)} ps={6*(wpair/4+0.29)}
xmr d tap tail well sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} nf=4
+ ad={wpair/2*0.29} as={wpair*3/4*0.29} pd={4*(wpair/4+0.29)} ps={6*(wpair/4+0.29)}

* MIRROR LOAD
* 11.2/0.35 per 20 uA puts V_o0 near 0.68 V at tt, low enough for MV of comparator 1 at ff_hot.
* The short length keeps the gate load on d and the drain on o small. Loads over 14 um are drawn
* in six fingers a device (lfingers) to keep the finger height of the others.
xml d d vss vss sky130_fd_pr__nfet_01v8 w={wload} l=0.35 nf={lfingers}
+ ad={wload/2*0.29} as={wload*(lfingers+2)/(2*lfingers)*0.29}
+ pd={lfingers*(wload/lfingers+0.29)} ps={(lfingers+2)*(wload/lfingers+0.29)}
xmo o d vss vss sky130_fd_pr__nfet_01v8 w={wload} l=0.35 nf={lfingers}
+ ad={wload/2*0.29} as={wload*(lfingers+2)/(2*lfingers)*0.29}
+ pd={lfingers*(wload/lfingers+0.29)} ps={(lfingers+2)*(wload/lfingers+0.29)}

.ends notfa_comparator

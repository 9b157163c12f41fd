* Notfa comparator bank: bias, ladder, seven comparators with their squarers
.include notfa_ladder.spice
.include notfa_comparator.spice
.include notfa_squarer.spice

.subckt notfa_core vin vrp vrn bn t1 t2 t3 t4 t5 t6 t7 vdd vss

* BIAS
* The bench sinks 10 uA from bn. MB is the unit that every tail copies.
xmb bn bn vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* LADDER
xladder vrp vrn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss notfa_ladder

* COMPARATORS
* 60 uA for comparator 1, 70 uA for comparator 7, 50 uA for 3 and 4 and 40 uA for 2, 5 and 6,
* 350 uA in all. After a full-scale step o1 must climb from 0 V and o7 fall from its high rest to
* V_M on half an LSB of overdrive while the kickback of all seven pairs disturbs their taps, so the
* end comparators get the current. Comparators 3 and 4 sit where the ladder's source resistance
* is highest and were the last to decide after a one-code move at ss_cold on the extracted core.
* Every load runs at 3.57 uA/um, so V_o0 is the same in all seven.
* Pairs of 1 to 4 are longer and narrower: the larger V_SG keeps MV saturated at ff_hot.
* Pairs of 5 to 7 are short for gm, and a longer pair would leave MT no headroom at ss_cold.
* Wells of 1 to 4 on vdd: body effect lifts the tail node clear of V_o0 at ff_hot.
* Wells of 5 to 7 on their tail: no body effect, for tail headroom at ss_cold.
xc1 vin tap1 bn vdd tail1 o1 vdd vss notfa_comparator units=6 wpair=20 lpair=0.75 wload=16.8 lfingers=6
xc2 vin tap2 bn vdd tail2 o2 vdd vss notfa_comparator units=4 wpair=16 lpair=0.75 wload=11.2
xc3 vin tap3 bn vdd tail3 o3 vdd vss notfa_comparator units=5 wpair=16 lpair=0.75 wload=14
xc4 vin tap4 bn vdd tail4 o4 vdd vss notfa_comparator units=5 wpair=16 lpair=0.75 wload=14
xc5 vin tap5 bn tail5 tail5 o5 vdd vss notfa_comparator units=4 wpair=16 lpair=0.5 wload=11.2
xc6 vin tap6 bn tail6 tail6 o6 vdd vss notfa_comparator units=4 wpair=16 lpair=0.5 wload=11.2
xc7 vin tap7 bn tail7 tail7 o7 vdd vss notfa_comparator units=7 wpair=20 lpair=0.5 wload=19.6 lfingers=6

* SQUARERS
xs1 o1 t1 vdd vss notfa_squarer
xs2 o2 t2 vdd vss notfa_squarer
xs3 o3 t3 vdd vss notfa_squarer
xs4 o4 t4 vdd vss notfa_squarer
xs5 o5 t5 vdd vss notfa_squarer
xs6 o6 t6 vdd vss notfa_squarer
xs7 o7 t7 vdd vss notfa_squarer

.ends notfa_core

Notfa window ramp reading, ideal sources
* vinw rises at 1 mV/ns from 100 ns and falls back from 700 ns. t_j crosses vdd/2 where vinw is
* its tap plus offset_j plus (2 + j/4) mV on the way up and minus that delay on the way down.
* The tap is f_(j+16) for j <= 5 and f_j above, the set point 5. Offsets in mV, t0 to t15:
* 0.40 -1.10 2.30 -0.70 1.60 -2.90 0.90 -0.20 1.30 -1.80 0.60 -3.40 2.00 -0.50 1.10 -1.40
* The even t pulse high from 20 to 30 ns, before the ramp, as in calibration.
vdd vdd 0 1.71
vrp vrp 0 0.9
vrn vrn 0 0.3
vinw vinw 0 pwl(0 0.3 100n 0.3 700n 0.9 1300n 0.3)

* COMPARATOR OUTPUTS
* Inside xdut, so that the table names them as the ramp bench does.
.subckt outputs
vt0 t0 0 pwl(0 0 19.95n 0 20.05n 1.71 29.95n 1.71 30.05n 0 402.35n 0 402.45n 1.71 1001.55n 1.71 1001.65n 0)
vt1 t1 0 pwl(0 0 419.85n 0 419.95n 1.71 984.55n 1.71 984.65n 0)
vt2 t2 0 pwl(0 0 19.95n 0 20.05n 1.71 29.95n 1.71 30.05n 0 442.25n 0 442.35n 1.71 962.65n 1.71 962.75n 0)
vt3 t3 0 pwl(0 0 458.25n 0 458.35n 1.71 947.15n 1.71 947.25n 0)
vt4 t4 0 pwl(0 0 19.95n 0 20.05n 1.71 29.95n 1.71 30.05n 0 479.55n 0 479.65n 1.71 926.35n 1.71 926.45n 0)
vt5 t5 0 pwl(0 0 494.05n 0 494.15n 1.71 912.35n 1.71 912.45n 0)
vt6 t6 0 pwl(0 0 19.95n 0 20.05n 1.71 29.95n 1.71 30.05n 0 216.85n 0 216.95n 1.71 1190.05n 1.71 1190.15n 0)
vt7 t7 0 pwl(0 0 234.75n 0 234.85n 1.71 1172.65n 1.71 1172.75n 0)
vt8 t8 0 pwl(0 0 19.95n 0 20.05n 1.71 29.95n 1.71 30.05n 0 255.25n 0 255.35n 1.71 1152.65n 1.71 1152.75n 0)
vt9 t9 0 pwl(0 0 271.15n 0 271.25n 1.71 1137.25n 1.71 1137.35n 0)
vt10 t10 0 pwl(0 0 19.95n 0 20.05n 1.71 29.95n 1.71 30.05n 0 292.55n 0 292.65n 1.71 1116.35n 1.71 1116.45n 0)
vt11 t11 0 pwl(0 0 307.55n 0 307.65n 1.71 1101.85n 1.71 1101.95n 0)
vt12 t12 0 pwl(0 0 19.95n 0 20.05n 1.71 29.95n 1.71 30.05n 0 331.95n 0 332.05n 1.71 1077.95n 1.71 1078.05n 0)
vt13 t13 0 pwl(0 0 348.45n 0 348.55n 1.71 1061.95n 1.71 1062.05n 0)
vt14 t14 0 pwl(0 0 19.95n 0 20.05n 1.71 29.95n 1.71 30.05n 0 369.05n 0 369.15n 1.71 1041.85n 1.71 1041.95n 0)
vt15 t15 0 pwl(0 0 385.55n 0 385.65n 1.71 1025.85n 1.71 1025.95n 0)
.ends outputs
xdut outputs

.control
tran 50n 1310n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata window_ramp.txt v(vinw) v(vrp) v(vrn) v(vdd) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
.endc
.end

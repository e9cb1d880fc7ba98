* foycell-window trip points: ramps through each threshold, up and down, in one mode

.include $ROOT/benches/supply.inc

* logic inputs through their source impedance
vspeed spsrc 0 {vdd*spd}
rspeed spsrc speed 1k

* cell: its open-circuit voltage behind 1 kOhm, 2 mV/ms within 45 mV of each threshold
* and 100 mV/ms between
.param w=0.045 fast=100 slow=2
.param t1={0.5m + (3.00-w-2.85)/fast}
.param t2={t1 + 2*w/slow}
.param t3={t2 + 2*w/slow}
.param t4={t3 + (4.25-3.00)/fast}
.param t5={t4 + 2*w/slow}
.param t6={t5 + 2*w/slow}
.param t7={t6 + (4.40-4.25)/fast}
.param t8={t7 + 2*w/slow}
.param t9={t8 + 2*w/slow}
vcell cell 0 pwl(0 2.85 0.5m 2.85 {t1} {3.00-w} {t2} {3.00+w} {t3} {3.00-w}
+ {t4} {4.25-w} {t5} {4.25+w} {t6} {4.25-w} {t7} {4.40-w} {t8} {4.40+w} {t9} {4.40-w})
rcell cell vbat 1k

.include $ROOT/benches/fixture.inc

.control
save v(vdd) v(cell) v(vbat) v(a300) v(a425) v(a440)
tran 1u 286m 0 5u
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(vdd) v(cell) v(vbat) v(a300) v(a425) v(a440)
.endc

* foycell-window trip points: ramps through each threshold, up and down, in one mode

.include $ROOT/benches/supply.inc

* logic inputs through their source impedance
vspeed spsrc 0 {vdd*spd}
rspeed spsrc speed 1k

* cell: its open-circuit voltage behind 1 kOhm, at 100 mV/ms between the thresholds and at the
* bench's slow rate through each, up from 6 mV below the threshold to 38 mV above it and down
* from 6 mV above to 38 mV below. Every trip of the CI runs (three corners, 30 samples each) lay
* 7.6 to 32.2 mV beyond its threshold.
* At tt each trip moves outwards by the rate times a lag of about 0.6 ms in slow mode and 0.18 ms
* in fast mode. The slow rate is therefore 2 mV/ms in slow mode and 3.5 mV/ms in fast mode, which
* keeps every trip within 0.3 mV of its value at 2 mV/ms.
* A 1 uF cell behind 1 kOhm, fed by a current source, gave the same trips within 0.2 mV at tt. The
* source stays because ngspice's transient operating-point fallback cannot keep a capacitor's charge.
.param near=0.006 far=0.038 fast=100
.param span={(near+far)/slow} turn={(far-near)/fast}
.param t1={0.5m + (3.00-near-2.85)/fast}
.param t2={t1 + span} t3={t2 + turn} t4={t3 + span}
.param t5={t4 + (4.25-near-3.00+far)/fast}
.param t6={t5 + span} t7={t6 + turn} t8={t7 + span}
.param t9={t8 + (4.40-near-4.25+far)/fast}
.param t10={t9 + span} t11={t10 + turn} t12={t11 + span}
vcell cell 0 pwl(0 2.85 0.5m 2.85 {t1} {3.00-near} {t2} {3.00+far} {t3} {3.00+near} {t4} {3.00-far}
+ {t5} {4.25-near} {t6} {4.25+far} {t7} {4.25+near} {t8} {4.25-far}
+ {t9} {4.40-near} {t10} {4.40+far} {t11} {4.40+near} {t12} {4.40-far})
rcell cell vbat 1k

* Steps up to 50 us, with the truncation-error limit tightened from 7 to 1 so that a
* latch flip is never entered with a long step (ngspice then stops with timestep too small).
* KLU solves these transients about 10 % faster with the same trips (within 3 uV at tt).
.options trtol=1 klu
.tran 50u {t12 + 0.05m} 0 50u

.include $ROOT/benches/fixture.inc

.control
save v(vdd) v(cell) v(vbat) v(a300) v(a425) v(a440)
run
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(vdd) v(cell) v(vbat) v(a300) v(a425) v(a440)
.endc

* foycell-window trip points: ramps through each threshold up and down, and up again at twice the rate

.include $ROOT/benches/start.inc

* SPEED through its source impedance, rising with VDD
vspeed spsrc 0 pwl(0 0 10u 0 20u {vdd*spd})
rspeed spsrc speed 1k

* Cell: its open-circuit voltage behind 1 kOhm. It waits at 2.85 V until the taps have
* settled from the pairs' start-up charge (TAP300 returns with up to 2.6 ms), then moves at
* 100 mV/ms between the thresholds. Each band is passed up and down at the bench's rate and
* up again at twice that rate, from 6 mV on the near side of the threshold to 44 mV beyond
* it. Each trip moves outwards by the rate times the ramp lag, so the two rising passes give
* the standing trips that a creeping cell sees. Every band ends above its threshold, so no
* output switches on the way to the next band.
.param near=0.006 far=0.044 fast=100 faster={2*slow} settle=12m
.param up1={(near+far)/slow} up2={(near+far)/faster} back={(far-near)/fast}
.param band={2*up1 + up2 + 2*back}
.param s300={settle + (3.00-near-2.85)/fast}
.param s425={s300 + band + (4.25-near-3.00-far)/fast}
.param s440={s425 + band + (4.40-near-4.25-far)/fast}
vcell cell 0 pwl(0 2.85 {settle} 2.85
+ {s300} {3.00-near} {s300+up1} {3.00+far} {s300+up1+back} {3.00+near} {s300+2*up1+back} {3.00-far}
+ {s300+2*up1+2*back} {3.00-near} {s300+band} {3.00+far}
+ {s425} {4.25-near} {s425+up1} {4.25+far} {s425+up1+back} {4.25+near} {s425+2*up1+back} {4.25-far}
+ {s425+2*up1+2*back} {4.25-near} {s425+band} {4.25+far}
+ {s440} {4.40-near} {s440+up1} {4.40+far} {s440+up1+back} {4.40+near} {s440+2*up1+back} {4.40-far}
+ {s440+2*up1+2*back} {4.40-near} {s440+band} {4.40+far})
rcell cell vbat 1k

* Steps up to 50 us in slow mode and 20 us in fast mode, whose faster latch must never be
* entered with a long step (ngspice then stops with timestep too small), and the
* truncation-error limit tightened from 7 to 1 for the same reason. The charge tolerance
* is ngspice's default of 1e-14 C: the project's 1e-17 C held every latch flip to steps of
* a few hundred ns and doubled the run time, with the same trips within 0.01 mV at tt.
.param longest={spd > 0.5 ? 20e-6 : 50e-6}
.options trtol=1 chgtol=1e-14 klu
.tran {longest} {s440 + band + 0.05m} 0 {longest}

.include $ROOT/benches/fixture.inc

.control
save v(vdd) v(cell) v(vbat) v(a300) v(a425) v(a440) v(xdut.tap300) v(xdut.tap425) v(xdut.tap440)
+ v(vref) v(xdut.ref425) v(xdut.ref440)
run
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(vdd) v(cell) v(vbat) v(a300) v(a425) v(a440) v(xdut.tap300) v(xdut.tap425) v(xdut.tap440)
+ v(vref) v(xdut.ref425) v(xdut.ref440)
.endc

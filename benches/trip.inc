* foycell-window trip points: ramps through each threshold up and down, and up again at twice the rate

.include $ROOT/benches/start.inc

* SPEED through its source impedance, rising with VDD
vspeed spsrc 0 pwl(0 0 10u 0 20u {vdd*spd})
rspeed spsrc speed 1k

.param rtrip=1k
.include $ROOT/benches/trip_cell.inc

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

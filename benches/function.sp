* foycell-window function: ramps in both modes, and fast-mode brown-out and hot-plug edges

.param spd=0 rcell=1k rpin=1T

.include $ROOT/benches/start.inc

* SPEED through its source impedance, rising with VDD
vspeed spsrc 0 pwl(0 0 10u 0 20u {vdd*spd})
rspeed spsrc speed 1k

* Cell: its open-circuit voltage behind 1 kOhm, held at 2.7 V until the taps have settled from
* the pairs' start-up charge, then from 2.7 V to 4.7 V and back at 100 mV/ms
vcell cell 0 pwl(0 2.7 12m 2.7 32m 4.7 52m 2.7 53m 2.7)
rcell cell vbat {rcell}

* Pin driver through 100 ohm with 100 ns edges: from 4.5 V down to 4.40 V, where every output
* is high, then a brown-out to 2.70 V at 12.5 ms, a drop to 0 V at 13.5 ms and a hot-plug
* to 3.70 V at 16.5 ms, once the taps have settled from the drop
vpin pinsrc 0 pwl(0 4.5 11m 4.5 11.1m 4.4 12.5m 4.4 12.5001m 2.7 13.5m 2.7 13.5001m 0
+ 16.5m 0 16.5001m 3.7 17.5m 3.7)
rpin pinsrc vbat {rpin}

* Steps up to 20 us (5 us for the edges), with the trip benches' truncation-error limit
.options trtol=1 klu

.include $ROOT/benches/fixture.inc

.control
set keep = "v(vdd) v(vbat) v(speed) v(a300) v(a425) v(a440) v(vref) v(xdut.tap300) v(xdut.tap425) v(xdut.tap440) v(xdut.ref425) v(xdut.ref440)"
save $keep
set wr_singlescale
set wr_vecnames

* ramps 2.7 to 4.7 V and back, slow then fast mode
alterparam spd=0
reset
tran 1u 53m 0 20u
wrdata func_ramp_slow.txt $keep
alterparam spd=1
reset
tran 1u 53m 0 20u
wrdata func_ramp_fast.txt $keep

* fast-mode brown-out and hot-plug, each output judged by its edges after the step
alterparam rcell=1T
alterparam rpin=100
reset
tran 0.2u 17.5m 0 5u
wrdata func_edges.txt $keep
.endc

.end

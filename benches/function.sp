* foycell-window function: ramps in both modes, and fast-mode brown-out, hot-plug and landing edges

.param spd=0 rramp=1k rtrip=1T rpin=1T slow=7 low_landing=2.975 high_landing=4.43

.include $ROOT/benches/start.inc

* SPEED through its source impedance, rising with VDD
vspeed spsrc 0 pwl(0 0 10u 0 20u {vdd*spd})
rspeed spsrc speed 1k

* Cell for the ramps: its open-circuit voltage behind 1 kOhm, held at 2.7 V until the taps
* have settled from the pairs' start-up charge, then from 2.7 V to 4.7 V and back at 100 mV/ms
vramp ramp 0 pwl(0 2.7 12m 2.7 32m 4.7 52m 2.7 53m 2.7)
rramp ramp vbat {rramp}

* cell for the fast-mode trip run, as in the trip benches
.include $ROOT/benches/trip_cell.inc

* Pin driver through 100 ohm with 100 ns edges: from 4.5 V down to 4.40 V, where every output
* is high, then a brown-out to 2.70 V at 12.5 ms, a drop to 0 V at 13.5 ms and a hot-plug
* to 3.70 V at 16.5 ms, once the taps have settled from the drop. Back at 4.40 V with every
* output high, the pin lands 10 mV below the 3.00 V lower trip at 18.5 ms, drops to 0 V at
* 19.5 ms, and lands 10 mV above the 4.40 V upper trip at 22.5 ms.
vpin pinsrc 0 pwl(0 4.5 11m 4.5 11.1m 4.4 12.5m 4.4 12.5001m 2.7 13.5m 2.7 13.5001m 0
+ 16.5m 0 16.5001m 3.7 17.5m 3.7 17.5001m 4.5 18m 4.5 18.1m 4.4 18.5m 4.4 18.5001m {low_landing}
+ 19.5m {low_landing} 19.5001m 0 22.5m 0 22.5001m {high_landing} 23.5m {high_landing})
rpin pinsrc vbat {rpin}

* Steps up to 20 us on the ramps, 10 us in the trip run and 5 us for the edges, with the
* trip benches' truncation-error limit. The trip run takes their charge tolerance too,
* ngspice's default of 1e-14 C. With 20 us it stopped once at a latch flip with "timestep
* too small" at node vdd (ss, cap bcs).
.options trtol=1 klu

.include $ROOT/benches/fixture.inc

.control
set keep = "v(vdd) v(cell) v(vbat) v(speed) v(a300) v(a425) v(a440) v(vref) v(xdut.tap300) v(xdut.tap425) v(xdut.tap440) v(xdut.ref425) v(xdut.ref440)"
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

* fast-mode standing trips of the 3.00 V and 4.40 V thresholds, as the trip benches take them
alterparam rramp=1T
alterparam rtrip=1k
option chgtol=1e-14
reset
let stop = trip_end
tran 1u $&stop 0 10u
let half = v(vdd)[length(v(vdd)) - 1]/2
set half = "$&half"
let up = -1
let dn = -1
let again = -1
meas tran up find v(vbat) when v(a300)=$half rise=1 td=12m
meas tran dn find v(vbat) when v(a300)=$half fall=1 td=12m
meas tran again find v(vbat) when v(a300)=$half rise=2 td=12m
let low = dn + again - up - 0.01
meas tran up find v(vbat) when v(a440)=$half rise=1 td=12m
meas tran again find v(vbat) when v(a440)=$half rise=2 td=12m
let high = 2*up - again + 0.01
wrdata func_trips.txt $keep

* fast-mode edges, each output judged by its edges after the step
alterparam rtrip=1T
alterparam rpin=100
option chgtol=1e-17
alterparam low_landing = $&low
alterparam high_landing = $&high
reset
tran 0.2u 23.5m 0 5u
wrdata func_edges.txt $keep
.endc

.end

* foycell-window SPEED toggles: fast-mode parks at each window centre and 5 mV inside each trip

.param rcell=1k rpin=1T toggles=0 centre=3.0 upper=3.012 lower=2.988

.include $ROOT/benches/start.inc

* SPEED through its source impedance: high, and in the park runs (toggles=1) low for 1 ms
* in each park, from 2.3 to 3.3 ms
.param settle=12m park=4.5m low={vdd*(1-toggles)}
.param c0={settle} c1={settle+park} c2={settle+2*park} c3={settle+3*park}
vspeed spsrc 0 pwl(0 0 10u 0 20u {vdd}
+ {c0+2.3m} {vdd} {c0+2.3m+100n} {low} {c0+3.3m} {low} {c0+3.3m+100n} {vdd}
+ {c1+2.3m} {vdd} {c1+2.3m+100n} {low} {c1+3.3m} {low} {c1+3.3m+100n} {vdd}
+ {c2+2.3m} {vdd} {c2+2.3m+100n} {low} {c2+3.3m} {low} {c2+3.3m+100n} {vdd}
+ {c3+2.3m} {vdd} {c3+2.3m+100n} {low} {c3+3.3m} {low} {c3+3.3m+100n} {vdd})
rspeed spsrc speed 1k

* Cell behind 1 kOhm for the trips: after the taps have settled, up through each window from
* 6 mV below its threshold to 44 mV above, and down from 6 mV above to 44 mV below, at 3.5 mV/ms
.param near=0.006 far=0.044 fast=100 slow=3.5
.param sweep={(near+far)/slow} back={(far-near)/fast}
.param t300={settle + (3.00-near-2.85)/fast}
.param t425={t300 + 2*sweep + back + (4.25-near-3.00+far)/fast}
.param t440={t425 + 2*sweep + back + (4.40-near-4.25+far)/fast}
vcell cell 0 pwl(0 2.85 {settle} 2.85
+ {t300} {3.00-near} {t300+sweep} {3.00+far} {t300+sweep+back} {3.00+near} {t300+2*sweep+back} {3.00-far}
+ {t425} {4.25-near} {t425+sweep} {4.25+far} {t425+sweep+back} {4.25+near} {t425+2*sweep+back} {4.25-far}
+ {t440} {4.40-near} {t440+sweep} {4.40+far} {t440+sweep+back} {4.40+near} {t440+2*sweep+back} {4.40-far})
rcell cell vbat {rcell}
.csparam tend={t440 + 2*sweep + back + 0.1m}

* Pin through 100 ohm for the parks of one comparator, about its trips (upper, lower) and
* their centre. Each park starts 60 mV outside its target, on the side that sets the
* output's state, and reaches the target by a 1 ms ramp: the centre from below and from
* above, 5 mV below the rising trip and 5 mV above the falling trip.
vpin pinsrc 0 pwl(0 {centre-0.06} {c0+0.5m} {centre-0.06} {c0+1.5m} {centre}
+ {c1} {centre} {c1+0.5m} {centre+0.06} {c1+1.5m} {centre}
+ {c2} {centre} {c2+0.5m} {upper-0.065} {c2+1.5m} {upper-0.005}
+ {c3} {upper-0.005} {c3+0.5m} {lower+0.065} {c3+1.5m} {lower+0.005} {c3+park} {lower+0.005})
rpin pinsrc vbat {rpin}

* Steps up to 20 us, as in the fast-mode trip bench, with the truncation-error limit
* tightened from 7 to 1 and ngspice's default charge tolerance of 1e-14 C. With the
* project's 1e-17 C the run stopped with timestep too small at a SPEED edge, in the REF440
* filter's resistor.
.options trtol=1 chgtol=1e-14 klu

.include $ROOT/benches/fixture.inc

.control
save v(vdd) v(cell) v(vbat) v(speed) v(a300) v(a425) v(a440) v(vref) v(xdut.tap300) v(xdut.tap425)
+ v(xdut.tap440) v(xdut.ref425) v(xdut.ref440)
set wr_singlescale
set wr_vecnames

* the fast-mode trips, each from its own band after the taps have settled
let stop = tend
tran 1u $&stop 0 20u
let half = v(vdd)[length(v(vdd)) - 1]/2
set half = "$&half"
foreach k 300 425 440
  let up = -1
  meas tran up find v(vbat) when v(a{$k})=$half rise=1 td=12m
  let dn = -1
  meas tran dn find v(vbat) when v(a{$k})=$half fall=1 td=12m
  set up{$k} = "$&up"
  set dn{$k} = "$&dn"
end
echo "trips (V): $up300 $dn300 $up425 $dn425 $up440 $dn440"
wrdata park_trips.txt v(vdd) v(cell) v(vbat) v(a300) v(a425) v(a440)

* the parks of each comparator in one run, SPEED falling at 2.3 ms and rising at 3.3 ms
alterparam rcell=1T
alterparam rpin=100
alterparam toggles=1
foreach k 300 425 440
  if $k = 300
    alterparam upper = $up300
    alterparam lower = $dn300
    let mid = ($up300 + $dn300)/2
  end
  if $k = 425
    alterparam upper = $up425
    alterparam lower = $dn425
    let mid = ($up425 + $dn425)/2
  end
  if $k = 440
    alterparam upper = $up440
    alterparam lower = $dn440
    let mid = ($up440 + $dn440)/2
  end
  alterparam centre = $&mid
  reset
  tran 1u 30m 0 20u
  wrdata park_{$k}.txt v(vdd) v(vbat) v(speed) v(a300) v(a425) v(a440) v(vref) v(xdut.tap300)
  + v(xdut.tap425) v(xdut.tap440) v(xdut.ref425) v(xdut.ref440)
end
.endc

.end

* foycell-window SPEED toggles: parks at each window centre and 5 mV inside each trip of the mode entered

.param spd=1 slow=7 rtrip=1k rpin=1T toggles=0
.param centre=3.0 rise_slow=3.012 fall_slow=2.988 rise_fast=3.012 fall_fast=2.988

.include $ROOT/benches/start.inc

* Parks of one comparator, each with the mode it holds before SPEED changes (1 for fast):
* the centre from below and from above, then 5 mV below the slow-mode and the fast-mode
* rising trips, and 5 mV above the two falling trips, each reached from the mode that the
* toggle leaves, so that SPEED's first change enters the mode whose trip the park is against.
* Each park starts 60 mV outside its target, on the side that sets the output's state, and
* reaches the target by a 1 ms ramp.
.param settle=12m park=4.5m
.param c0={settle} c1={settle+park} c2={settle+2*park} c3={settle+3*park} c4={settle+4*park}
+ c5={settle+5*park}
.param t0={centre} t1={centre} t2={rise_slow-0.005} t3={rise_fast-0.005} t4={fall_slow+0.005}
+ t5={fall_fast+0.005}
.param mode0=1 mode1=1 mode2=1 mode3=0 mode4=1 mode5=0

* SPEED through its source impedance. The trip runs (toggles=0) hold it at spd. In the park
* runs each park sets its mode and changes it for 1 ms, from 2.3 to 3.3 ms into the park.
.param h0={vdd*(toggles*mode0 + (1-toggles)*spd)} l0={vdd*(toggles*(1-mode0) + (1-toggles)*spd)}
.param h1={vdd*(toggles*mode1 + (1-toggles)*spd)} l1={vdd*(toggles*(1-mode1) + (1-toggles)*spd)}
.param h2={vdd*(toggles*mode2 + (1-toggles)*spd)} l2={vdd*(toggles*(1-mode2) + (1-toggles)*spd)}
.param h3={vdd*(toggles*mode3 + (1-toggles)*spd)} l3={vdd*(toggles*(1-mode3) + (1-toggles)*spd)}
.param h4={vdd*(toggles*mode4 + (1-toggles)*spd)} l4={vdd*(toggles*(1-mode4) + (1-toggles)*spd)}
.param h5={vdd*(toggles*mode5 + (1-toggles)*spd)} l5={vdd*(toggles*(1-mode5) + (1-toggles)*spd)}
vspeed spsrc 0 pwl(0 0 10u 0 20u {h0}
+ {c0+2.3m} {h0} {c0+2.3m+100n} {l0} {c0+3.3m} {l0} {c0+3.3m+100n} {h0} {c1} {h0} {c1+100n} {h1}
+ {c1+2.3m} {h1} {c1+2.3m+100n} {l1} {c1+3.3m} {l1} {c1+3.3m+100n} {h1} {c2} {h1} {c2+100n} {h2}
+ {c2+2.3m} {h2} {c2+2.3m+100n} {l2} {c2+3.3m} {l2} {c2+3.3m+100n} {h2} {c3} {h2} {c3+100n} {h3}
+ {c3+2.3m} {h3} {c3+2.3m+100n} {l3} {c3+3.3m} {l3} {c3+3.3m+100n} {h3} {c4} {h3} {c4+100n} {h4}
+ {c4+2.3m} {h4} {c4+2.3m+100n} {l4} {c4+3.3m} {l4} {c4+3.3m+100n} {h4} {c5} {h4} {c5+100n} {h5}
+ {c5+2.3m} {h5} {c5+2.3m+100n} {l5} {c5+3.3m} {l5} {c5+3.3m+100n} {h5})
rspeed spsrc speed 1k

* cell for the trip runs, as in the trip benches
.include $ROOT/benches/trip_cell.inc

* pin driver through 100 ohm for the park runs
vpin pinsrc 0 pwl(0 {t0-0.06} {c0+0.5m} {t0-0.06} {c0+1.5m} {t0}
+ {c1} {t0} {c1+0.5m} {t1+0.06} {c1+1.5m} {t1}
+ {c2} {t1} {c2+0.5m} {t2-0.06} {c2+1.5m} {t2}
+ {c3} {t2} {c3+0.5m} {t3-0.06} {c3+1.5m} {t3}
+ {c4} {t3} {c4+0.5m} {t4+0.06} {c4+1.5m} {t4}
+ {c5} {t4} {c5+0.5m} {t5+0.06} {c5+1.5m} {t5} {c5+park} {t5})
rpin pinsrc vbat {rpin}

* Steps up to 20 us in fast mode and 50 us in slow mode in the trip runs, as in the trip
* benches, with the truncation-error limit tightened from 7 to 1 and ngspice's default
* charge tolerance of 1e-14 C. With the project's 1e-17 C the park runs stopped with
* timestep too small at a SPEED edge, in the REF440 filter's resistor. The park runs take
* 10 us steps: their latches flip on 60 mV moves of the pin, and with 20 us one such flip
* stopped a run at the slow corner.
.options trtol=1 chgtol=1e-14 klu

.include $ROOT/benches/fixture.inc

.control
set keep = "v(vdd) v(cell) v(vbat) v(speed) v(a300) v(a425) v(a440) v(vref) v(xdut.tap300) v(xdut.tap425) v(xdut.tap440) v(xdut.ref425) v(xdut.ref440)"
save $keep
set wr_singlescale
set wr_vecnames

* standing trips in each mode, taken as the trip benches take them: the lag of the pass at
* twice the rate, over the lag at the rate, is removed from both trips
foreach fast 0 1
  if $fast = 0
    alterparam spd=0
    alterparam slow=4
    let longest = 50u
    set mode = slow
  else
    alterparam spd=1
    alterparam slow=7
    let longest = 20u
    set mode = fast
  end
  reset
  let stop = trip_end
  tran $&longest $&stop 0 $&longest
  let half = v(vdd)[length(v(vdd)) - 1]/2
  set half = "$&half"
  foreach k 300 425 440
    let up = -1
    let dn = -1
    let again = -1
    meas tran up find v(vbat) when v(a{$k})=$half rise=1 td=12m
    meas tran dn find v(vbat) when v(a{$k})=$half fall=1 td=12m
    meas tran again find v(vbat) when v(a{$k})=$half rise=2 td=12m
    let rise = 2*up - again
    let fall = dn + again - up
    set rise{$mode}{$k} = "$&rise"
    set fall{$mode}{$k} = "$&fall"
  end
  wrdata park_trips_{$mode}.txt $keep
end
echo "slow-mode trips (V): $riseslow300 $fallslow300 $riseslow425 $fallslow425 $riseslow440 $fallslow440"
echo "fast-mode trips (V): $risefast300 $fallfast300 $risefast425 $fallfast425 $risefast440 $fallfast440"

* the parks of each comparator in one run
alterparam rtrip=1T
alterparam rpin=100
alterparam toggles=1
foreach k 300 425 440
  if $k = 300
    alterparam rise_slow = $riseslow300
    alterparam fall_slow = $fallslow300
    alterparam rise_fast = $risefast300
    alterparam fall_fast = $fallfast300
    let mid = ($risefast300 + $fallfast300)/2
  end
  if $k = 425
    alterparam rise_slow = $riseslow425
    alterparam fall_slow = $fallslow425
    alterparam rise_fast = $risefast425
    alterparam fall_fast = $fallfast425
    let mid = ($risefast425 + $fallfast425)/2
  end
  if $k = 440
    alterparam rise_slow = $riseslow440
    alterparam fall_slow = $fallslow440
    alterparam rise_fast = $risefast440
    alterparam fall_fast = $fallfast440
    let mid = ($risefast440 + $fallfast440)/2
  end
  alterparam centre = $&mid
  reset
  tran 1u 39m 0 10u
  wrdata park_{$k}.txt $keep
end
.endc

.end

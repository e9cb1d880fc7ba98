* foycell-window delay: +-100 mV steps at the pin about each window centre, both modes and after SPEED rises

.param centre=3.0 settle=12m slot=2m at=1m hold=0.5m

.include $ROOT/benches/start.inc

* SPEED through its source impedance, one slot a mode after the taps have settled: low
* (slow mode since power-up), then low but raised 5 us before each pin step and lowered
* 100 us after the first, so that each step meets a fast-mode tail that was switched in
* 5 us earlier, and high (fast mode) from the second step of that slot on
.param s1={settle+slot}
vspeed spsrc 0 pwl(0 0 {s1+at-5u} 0 {s1+at-5u+100n} {vdd} {s1+at+0.1m} {vdd} {s1+at+0.1m+100n} 0
+ {s1+at+hold-5u} 0 {s1+at+hold-5u+100n} {vdd})
rspeed spsrc speed 1k

* pin 100 mV below the centre through 100 ohm, stepped 200 mV up and back in each slot
vpin pinsrc 0 pulse({centre-0.1} {centre+0.1} {settle+at} 100n 100n {hold-100n} {slot})
rpin pinsrc vbat 100

* Steps up to 20 us, as in the fast-mode trip bench, with the truncation-error limit
* tightened from 7 to 1 and ngspice's default charge tolerance of 1e-14 C. With the
* project's 1e-17 C the run stopped with timestep too small at a SPEED edge, in the REF440
* filter's resistor.
.options trtol=1 chgtol=1e-14 klu

.include $ROOT/benches/fixture.inc

.control
save v(vdd) v(vbat) v(speed) v(a300) v(a425) v(a440)
set wr_singlescale
set wr_vecnames
foreach k 300 425 440
  let centre = $k/100
  alterparam centre = $&centre
  reset
  tran 1u 18m 0 20u
  wrdata step_{$k}.txt v(vdd) v(vbat) v(speed) v(a300) v(a425) v(a440)
end
.endc

.end

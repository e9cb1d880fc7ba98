* foycell-window delay: +-100 mV steps at the pin about each window centre, both modes and after SPEED rises

.param s0=0 s1=0 centre=3.0 t1=0.6m t2=1.1m tend=1.6m

.include $ROOT/benches/supply.inc

* logic inputs through their source impedance
* SPEED is s1 from 5 us before each pin step (for 100 us after the first) and s0 otherwise.
* With s0=0 and s1=1, each step meets a fast-mode tail that was switched in 5 us earlier.
vspeed spsrc 0 pwl(0 {vdd*s0} {t1-5u} {vdd*s0} {t1-5u+100n} {vdd*s1} {t1+0.1m} {vdd*s1}
+ {t1+0.1m+100n} {vdd*s0} {t2-5u} {vdd*s0} {t2-5u+100n} {vdd*s1} {tend} {vdd*s1})
rspeed spsrc speed 1k

* pin steps from 100 mV below the centre to 100 mV above and back, through 100 ohm
vpin pinsrc 0 pwl(0 {centre-0.1} {t1} {centre-0.1} {t1+100n} {centre+0.1} {t2} {centre+0.1}
+ {t2+100n} {centre-0.1} {tend} {centre-0.1})
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc

.control
save v(vdd) v(vbat) v(a300) v(a425) v(a440)
set wr_singlescale
set wr_vecnames

* modes 0 and 1 hold SPEED low or high, and mode 2 raises it 5 us before each step
foreach mode 0 1 2
  if $mode = 0
    alterparam s0 = 0
    alterparam s1 = 0
    alterparam t2 = 1.1m
    alterparam tend = 1.6m
  end
  if $mode = 1
    alterparam s0 = 1
    alterparam s1 = 1
    alterparam t2 = 0.8m
    alterparam tend = 1.0m
  end
  if $mode = 2
    alterparam s0 = 0
    alterparam s1 = 1
    alterparam t2 = 1.1m
    alterparam tend = 1.2m
  end
  foreach k 300 425 440
    let centre = $k/100
    alterparam centre = $&centre
    reset
    if $mode = 0
      tran 0.1u 1.6m 0 2u
    end
    if $mode = 1
      tran 0.05u 1.0m 0 0.5u
    end
    if $mode = 2
      tran 0.05u 1.2m 0 0.5u
    end
    wrdata step_{$mode}_{$k}.txt v(vdd) v(vbat) v(a300) v(a425) v(a440)
  end
end
.endc

.end

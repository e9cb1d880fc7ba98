* foycell-window delay: +-100 mV steps at the pin about each window centre, both modes

.param spd=0 centre=3.0 t1=0.6m t2=1.1m tend=1.6m

.include $ROOT/benches/supply.inc

* logic inputs through their source impedance
vspeed spsrc 0 {vdd*spd}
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
foreach mode 0 1
  alterparam spd = $mode
  if $mode = 0
    alterparam t2 = 1.1m
    alterparam tend = 1.6m
  else
    alterparam t2 = 0.8m
    alterparam tend = 1.0m
  end
  foreach k 300 425 440
    let centre = $k/100
    alterparam centre = $&centre
    reset
    if $mode = 0
      tran 0.1u 1.6m 0 0.5u
    else
      tran 0.05u 1.0m 0 0.1u
    end
    wrdata step_{$mode}_{$k}.txt v(vdd) v(vbat) v(a300) v(a425) v(a440)
  end
end
.endc

.end

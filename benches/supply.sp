* foycell-window supply current: VDD current with every comparator in each state, both modes

.param spd=0

.include $ROOT/benches/supply.inc

* logic inputs through their source impedance
vspeed spsrc 0 {vdd*spd}
rspeed spsrc speed 1k

* pin through 100 ohm: all low, 3.00 V high, 4.25 V high too, all high
vpin pinsrc 0 pwl(0 2.8 1m 2.8 1.0001m 3.6 2m 3.6 2.0001m 4.33 3m 4.33 3.0001m 4.6 4m 4.6)
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc

.control
save v(vdd) i(vsup) v(a300) v(a425) v(a440)
set worst = 0
foreach mode 0 1
  alterparam spd = $mode
  reset
  tran 1u 4m 0 5u
  foreach level 1 2 3 4
    let stop = $level*1m
    let from = stop - 0.3m
    meas tran idd avg i(vsup) from=$&from to=$&stop
    let ua = -idd*1e6
    if ua > $worst
      set worst = "$&ua"
    end
  end
  if $mode = 0
    echo "idd_slow_ua = $worst"
    set worst = 0
  else
    echo "idd_fast_ua = $worst"
  end
end
.endc

.end

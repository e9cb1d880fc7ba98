* foycell-window supply current: VDD current with every comparator in each state, both modes

.include $ROOT/benches/start.inc

* SPEED through its source impedance, low for the first four pin levels and high for the next four
vspeed spsrc 0 pwl(0 0 6m 0 6.0001m {vdd})
rspeed spsrc speed 1k

* pin through 100 ohm, after the outputs have settled: all low, 3.00 V high, 4.25 V high too, all high
vpin pinsrc 0 pwl(0 2.8 3m 2.8 3.0001m 3.6 4m 3.6 4.0001m 4.33 5m 4.33 5.0001m 4.6
+ 6m 4.6 6.0001m 2.8 7m 2.8 7.0001m 3.6 8m 3.6 8.0001m 4.33 9m 4.33 9.0001m 4.6 10m 4.6)
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc

.control
save v(vdd) i(vsup) v(a300) v(a425) v(a440) v(xdut.xbias.nres)
tran 1u 10m 0 20u

* A dead reference draws almost nothing, so no figure is given without it
* (about 56 mV across the loop's resistor when it runs).
meas tran nres_least min v(xdut.xbias.nres) from=2.7m to=10m
if nres_least lt 5e-3
  echo "miss: the bias reference is not running (least $&nres_least V across its resistor)"
else
  foreach mode 0 1
    set worst = 0
    foreach level 1 2 3 4
      let stop = 2m + (4*$mode + $level)*1m
      let from = stop - 0.3m
      meas tran idd avg i(vsup) from=$&from to=$&stop
      let ua = -idd*1e6
      if ua > $worst
        set worst = "$&ua"
      end
    end
    if $mode = 0
      echo "idd_slow_ua = $worst"
    else
      echo "idd_fast_ua = $worst"
    end
  end
end
.endc

.end

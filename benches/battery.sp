* foycell-window battery-pin current at 4.4 V: enabled and disabled, both modes

* supply, reference and enable as in start.inc, with EN falling again at 7 ms
vsup sup 0 pwl(0 0 10u 0 20u {vdd})
rsup sup vdd 10
vrefsrc refsrc 0 pwl(0 0 30u 0 40u {vref})
rref refsrc vref 10k
ven ensrc 0 pwl(0 0 50u 0 51u {vdd} 7m {vdd} 7.0001m 0)
ren ensrc en 1k

* SPEED through its source impedance, high from 6 to 8 ms
vspeed spsrc 0 pwl(0 0 6m 0 6.0001m {vdd} 8m {vdd} 8.0001m 0)
rspeed spsrc speed 1k

* pin at 4.4 V through 100 ohm
vpin pinsrc 0 4.4
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc

.control
save i(vpin)
tran 1u 9m 0 10u

* slow and fast mode enabled, then fast and slow mode disabled, once the taps have settled
* from the pairs' start-up charge
set worst = 0
foreach window 6 7 8 9
  let stop = $window*1m
  let from = stop - 0.3m
  meas tran ipin avg i(vpin) from=$&from to=$&stop
  let na = -ipin*1e9
  if na > $worst
    set worst = "$&na"
  end
end
echo "ibat_na = $worst"
.endc

.end

* foycell-window battery-pin current at 4.4 V: enabled and disabled, both modes

* supply and reference as in supply.inc, with EN falling at 2 ms
vsup sup 0 {vdd}
rsup sup vdd 10
ven ensrc 0 pwl(0 {vdd} 2m {vdd} 2.0001m 0)
ren ensrc en 1k
vrefsrc refsrc 0 {vref}
rref refsrc vref 10k

* logic inputs through their source impedance
vspeed spsrc 0 pwl(0 0 1m 0 1.0001m {vdd} 3m {vdd} 3.0001m 0)
rspeed spsrc speed 1k

* pin at 4.4 V through 100 ohm
vpin pinsrc 0 4.4
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc

.control
save i(vpin)
tran 1u 4m 0 10u
set worst = 0
foreach window 1 2 3 4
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

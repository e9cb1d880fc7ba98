* foycell-window pin cases: outputs with VDD absent, the pin at 0 V and at 5.5 V

.param on=0 pin=4.4

* supply, reference and enable as in start.inc, with VDD and EN only where on is 1;
* the outputs' load keeps its own supply
vsup sup 0 pwl(0 0 10u 0 20u {on*vdd})
rsup sup vdd 10
vrefsrc refsrc 0 pwl(0 0 30u 0 40u {vref})
rref refsrc vref 10k
ven ensrc 0 pwl(0 0 50u 0 51u {on*vdd})
ren ensrc en 1k
vspeed spsrc 0 0
rspeed spsrc speed 1k

vpin pinsrc 0 {pin}
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc

.control
save v(vdd) v(a300) v(a425) v(a440) i(vpin)

* VDD and EN at 0 V, the cell at 4.4 V
alterparam on = 0
alterparam pin = 4.4
reset
tran 1u 1m 0 10u
foreach out a300 a425 a440
  let mv = vecmax(v({$out}))*1e3
  echo "vdd_absent_{$out}_mv = $&mv"
end

* the pin at 0 V and at 5.5 V, running in slow mode
alterparam on = 1
foreach volts 0 5.5
  alterparam pin = $volts
  reset
  tran 1u 4m 0 10u
  let k = length(v(a300)) - 1
  let half = v(vdd)[k]/2
  let high = (v(a300)[k] gt half) + (v(a425)[k] gt half) + (v(a440)[k] gt half)
  let na = -i(vpin)[k]*1e9
  if $volts = 0
    echo "pin_0v_outputs_high = $&high"
  else
    echo "pin_5v5_outputs_high = $&high"
    echo "ibat_5v5_na = $&na"
  end
end
.endc

.end

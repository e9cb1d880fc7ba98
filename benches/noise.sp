* foycell-window noise: .noise at each threshold in slow mode, latch held high 5 mV above the threshold

.param vcell=3.005 s300=1 s425=0 s440=0

.include $ROOT/benches/supply.inc

* logic inputs through their source impedance
vspeed spsrc 0 0
rspeed spsrc speed 1k

* cell, the noise input, behind a noiseless 1 kOhm
vcellsrc cell 0 dc {vcell} ac 1
rcell cell vbat 1k noisy=0

.include $ROOT/benches/fixture.inc

* latch states: the comparator under test and the ones below it high. The cell sits 5 mV
* over the threshold, so that a transient operating point, which ramps the sources from
* 0 V, also tends to end in that state. The bench checks the state after each op.
.nodeset v(xdut.xbank.outa300)={vdd-0.7*s300} v(xdut.xbank.outb300)={vdd-0.7+0.7*s300}
.nodeset v(xdut.xbank.outa425)={vdd-0.7*s425} v(xdut.xbank.outb425)={vdd-0.7+0.7*s425}
.nodeset v(xdut.xbank.outa440)={vdd-0.7*s440} v(xdut.xbank.outb440)={vdd-0.7+0.7*s440}

.control
set worst = 0
set held = 1
foreach k 300 425 440
  let vcell = $k/100 + 0.005
  alterparam vcell = $&vcell
  if $k = 425
    alterparam s425 = 1
  end
  if $k = 440
    alterparam s425 = 1
    alterparam s440 = 1
  end
  reset
  op
  let state = v(a{$k})
  if state < v(vdd)/2
    echo "miss: the {$k} latch is not in its high state"
    set held = 0
  end
  noise v(xdut.xbank.outa{$k}, xdut.xbank.outb{$k}) vcellsrc dec 20 1 100k
  let mv = inoise_total*1000
  echo "noise_{$k}_mv = $&mv"
  if mv > $worst
    set worst = "$&mv"
  end
end
if $held = 1
  echo "noise_mv = $worst"
end
.endc

.end

* foycell-window noise: .noise at each threshold in slow mode, latch held high 5 mV above the centre

.param vcell=3.005 s300=1 s425=0 s440=0

* supply, reference and logic inputs through their source impedances
vsup sup 0 {vdd}
rsup sup vdd 10
vrefsrc refsrc 0 {vref}
rref refsrc vref 10k
ven ensrc 0 {vdd}
ren ensrc en 1k
vspeed spsrc 0 0
rspeed spsrc speed 1k

* cell, the noise input, behind a noiseless 1 kOhm
vcellsrc cell 0 dc {vcell} ac 1
rcell cell vbat 1k noisy=0

.include $ROOT/benches/fixture.inc


* latch states: the comparator under test and the ones below it high. The cell sits 5 mV
* over the threshold, so the ramped operating point below ends in that state too.
.nodeset v(xdut.xbank.outa300)={vdd-0.7*s300} v(xdut.xbank.outb300)={vdd-0.7+0.7*s300}
.nodeset v(xdut.xbank.outa425)={vdd-0.7*s425} v(xdut.xbank.outb425)={vdd-0.7+0.7*s425}
.nodeset v(xdut.xbank.outa440)={vdd-0.7*s440} v(xdut.xbank.outb440)={vdd-0.7+0.7*s440}

.control
* Every operating point comes from 20 ms of transient with the sources ramped over 1 ms,
* since gmin and source stepping fail at some corners and would leave the latch to chance.
optran 0 0 0 10u 20m 1m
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

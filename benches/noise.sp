* foycell-window noise: .noise at each threshold in slow mode, latch held low 5 mV above the centre

.param vcell=3.005 s300=0 s425=0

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


* latch states: the comparator under test low, the ones below it high
.nodeset v(xdut.xbank.outa300)={vdd-0.1-0.8*s300} v(xdut.xbank.outb300)={vdd-0.9+0.8*s300}
.nodeset v(xdut.xbank.outa425)={vdd-0.1-0.8*s425} v(xdut.xbank.outb425)={vdd-0.9+0.8*s425}
.nodeset v(xdut.xbank.outa440)={vdd-0.1} v(xdut.xbank.outb440)={vdd-0.9}

.control
set worst = 0
set held = 1
foreach k 300 425 440
  let vcell = $k/100 + 0.005
  alterparam vcell = $&vcell
  if $k > 300
    alterparam s300 = 1
  end
  if $k > 425
    alterparam s425 = 1
  end
  reset
  op
  let state = v(a{$k})
  if state > v(vdd)/2
    echo "miss: the {$k} latch is not in its low state"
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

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

* latch states: the comparator under test and the ones below it high
* Node x of each output stage (xo300_x in the drawn bank), where two mirrored currents
* of a few nA meet, needs its own nodeset. Without it Newton fails at ss and 0 C, and
* after the transient fallback .noise linearises the monitor with every source at 0 V.
.nodeset v(xdut.xbank.outa300)={vdd-0.7*s300} v(xdut.xbank.outb300)={vdd-0.7+0.7*s300}
.nodeset v(xdut.xbank.outa425)={vdd-0.7*s425} v(xdut.xbank.outb425)={vdd-0.7+0.7*s425}
.nodeset v(xdut.xbank.outa440)={vdd-0.7*s440} v(xdut.xbank.outb440)={vdd-0.7+0.7*s440}
.nodeset v(xdut.xbank.xo300_x)={vdd*(1-s300)} v(xdut.xbank.xo425_x)={vdd*(1-s425)}
.nodeset v(xdut.xbank.xo440_x)={vdd*(1-s440)}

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
  let half = v(vdd)/2
  set half = "$&half"

  noise v(xdut.xbank.outa{$k}, xdut.xbank.outb{$k}) vcellsrc dec 20 1 100k
  let mv = inoise_total*1000
  set figure = "$&mv"
  setplot previous
  let gain = onoise_spectrum[0]/inoise_spectrum[0]
  echo "gain_{$k} = $&gain"

  * State and bias that .noise linearised, read from the devices. The drawn bank's
  * devices carry the extractor's names, so the outputs are read at the load inverters.
  set ok = 1
  foreach j 300 425 440
    if $j = 300
      let out = @n.xl1n.nsg13_hv_nmos[vgs]
    end
    if $j = 425
      let out = @n.xl2n.nsg13_hv_nmos[vgs]
    end
    if $j = 440
      let out = @n.xl3n.nsg13_hv_nmos[vgs]
    end
    if $j <= $k
      if out < $half
        echo "miss: at the {$k} threshold the {$j} output is low in .noise"
        set ok = 0
      end
    else
      if out > $half
        echo "miss: at the {$k} threshold the {$j} output is high in .noise"
        set ok = 0
      end
    end
  end
  let ibias = @n.xdut.xbias.xdioden.nsg13_hv_nmos[ids]
  let ifeed = @n.xdut.xbias.xout{$k}.nsg13_hv_pmos[ids]
  if ibias < 5n
    echo "miss: at the {$k} threshold the bias loop carries $&ibias A in .noise"
    set ok = 0
  end
  if ifeed < 0.8*ibias
    echo "miss: at the {$k} threshold the bank's reference carries $&ifeed A in .noise"
    set ok = 0
  end

  * A dead or unpowered state still gives a figure, but from a gain near zero.
  if gain < 0.5
    echo "miss: at the {$k} threshold the gain from the cell to the latch is $&gain at 1 Hz"
    set ok = 0
  end

  if $ok = 1
    echo "noise_{$k}_mv = $figure"
    if $figure > $worst
      set worst = "$figure"
    end
  else
    set held = 0
  end
end
if $held = 1
  echo "noise_mv = $worst"
end
.endc

.end

* foycell-window bias loop gain: AC currents injected at the loop's two gate nodes

.param first=1 second=0

.include $ROOT/benches/supply.inc

* logic inputs and the pin through their source impedances
vspeed spsrc 0 0
rspeed spsrc speed 1k
vpin pinsrc 0 2.7
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc

* every latch low with the cell at 2.7 V, and node x of each output stage (extracted names) high
.nodeset v(xdut.xbank.outa300)={vdd} v(xdut.xbank.outb300)={vdd-0.7} v(xdut.xbank.xo300_x)={vdd}
.nodeset v(xdut.xbank.outa425)={vdd} v(xdut.xbank.outb425)={vdd-0.7} v(xdut.xbank.xo425_x)={vdd}
.nodeset v(xdut.xbank.outa440)={vdd} v(xdut.xbank.outb440)={vdd-0.7} v(xdut.xbank.xo440_x)={vdd}


* Z of the NMOS and PMOS gate nodes, one column a run; the loop gain is then
* T = Z12 Z21 / (Z11 Z22), the coupling of the two nodes over their own impedances
iinjn 0 xdut.xbias.ngate dc 0 ac {first}
iinjp 0 xdut.xbias.pgate dc 0 ac {second}

.control
ac dec 20 1 1g
let z11 = v(xdut.xbias.ngate)
let z21 = v(xdut.xbias.pgate)
let ibias = @n.xdut.xbias.xdioden.nsg13_hv_nmos[ids]
set ibias_first = "$&ibias"
set first = $curplot
alterparam first=0
alterparam second=1
reset
ac dec 20 1 1g
let z12 = v(xdut.xbias.ngate)
let z22 = v(xdut.xbias.pgate)
let loop = mag({$first}.z21*z12/({$first}.z11*z22))
let peak = vecmax(loop)
let db = 20*log10(peak)

* The loop also has a dead state, whose gain is no figure of the running loop.
let ibias = @n.xdut.xbias.xdioden.nsg13_hv_nmos[ids]
set ibias_second = "$&ibias"
if ($ibias_first lt 5n) or ($ibias_second lt 5n)
  echo "miss: the bias loop carries $ibias_first A and $ibias_second A in the AC runs"
else
  echo "loop_gain_db = $&db"
end
.endc

.end

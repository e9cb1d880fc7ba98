* foycell-window bias loop gain: AC currents injected at the loop's two gate nodes

.param first=1 second=0

.include $ROOT/benches/supply.inc

* logic inputs and the pin through their source impedances
vspeed spsrc 0 0
rspeed spsrc speed 1k
vpin pinsrc 0 2.7
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc


* Z of the NMOS and PMOS gate nodes, one column a run; the loop gain is then
* T = Z12 Z21 / (Z11 Z22), the coupling of the two nodes over their own impedances
iinjn 0 xdut.xbias.ngate dc 0 ac {first}
iinjp 0 xdut.xbias.pgate dc 0 ac {second}

.control
ac dec 20 1 1g
let z11 = v(xdut.xbias.ngate)
let z21 = v(xdut.xbias.pgate)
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
echo "loop_gain_db = $&db"
.endc

.end

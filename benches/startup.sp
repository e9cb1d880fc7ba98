* foycell-window start-up: supply ramps of 1 us and 1 ms with EN high, EN rising, VREF arriving last

.param tv=10u tr=1u te=10u ter=1u r0=1 tr0=0

* supply, enable and reference, each with its own edge; every case starts with the supply at 0 V
vsup sup 0 pwl(0 0 {tv} 0 {tv+tr} {vdd})
rsup sup vdd 10
ven ensrc 0 pwl(0 0 {te} 0 {te+ter} {vdd})
ren ensrc en 1k
vrefsrc refsrc 0 pwl(0 {r0*vref} {tr0} {r0*vref} {tr0+100n} {vref})
rref refsrc vref 10k
vspeed spsrc 0 0
rspeed spsrc speed 1k

* pin at 4.30 V, so the outputs settle high, high, low
vpin pinsrc 0 4.3
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc

.control
save v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)
set wr_singlescale
set wr_vecnames

* 1 us supply ramp, EN with it
alterparam tr=1u
alterparam ter=1u
reset
tran 0.1u 1.1m 0 1u
wrdata startup_ramp_fast.txt v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)

* 1 ms supply ramp, EN with it
alterparam tr=1m
alterparam ter=1m
reset
tran 0.1u 2.1m 0 2u
wrdata startup_ramp_slow.txt v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)

* EN rising at 0.3 ms, long after the supply
alterparam tr=1u
alterparam te=0.3m
alterparam ter=100n
reset
tran 0.1u 1.4m 0 1u
wrdata startup_enable.txt v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)

* VREF arriving at 0.4 ms, after the supply and EN
alterparam te=10u
alterparam ter=1u
alterparam r0=0
alterparam tr0=0.4m
reset
tran 0.1u 1.5m 0 1u
wrdata startup_vref.txt v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)
.endc

.end

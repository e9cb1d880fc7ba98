* foycell-window start-up: supply ramps of 1 us and 1 ms with EN high, EN rising, VREF arriving last, at four cell voltages

.param tv=10u tr=1u te=10u ter=1u r0=1 tr0=0 pin=4.32 spd=0

* supply, enable and reference, each with its own edge; every case starts with the supply at 0 V
vsup sup 0 pwl(0 0 {tv} 0 {tv+tr} {vdd})
rsup sup vdd 10
.param cdec=1n
cdec vdd 0 {cdec}
ven ensrc 0 pwl(0 0 {te} 0 {te+ter} {vdd})
ren ensrc en 1k
vrefsrc refsrc 0 pwl(0 {r0*vref} {tr0+1n} {r0*vref} {tr0+101n} {vref})
rref refsrc vref 10k
vspeed spsrc 0 pwl(0 0 {tv} 0 {tv+tr} {spd*vdd})
rspeed spsrc speed 1k

* cell below, between and above the windows, each at least 70 mV from a threshold
vpin pinsrc 0 {pin}
rpin pinsrc vbat 100

.include $ROOT/benches/fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)
+ v(xdut.tap300) v(xdut.tap425) v(xdut.tap440)

foreach pin 290 410 432 455
  let volts = $pin/100
  alterparam pin = $&volts

  * 1 us supply ramp, EN with it, slow mode
  alterparam spd=0
  alterparam tr=1u
  alterparam te=10u
  alterparam ter=1u
  alterparam r0=1
  alterparam tr0=0
  reset
  tran 0.1u 0.75m 0 1u
  wrdata startup_ramp_fast_{$pin}.txt v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)

  * the same in fast mode
  alterparam spd=1
  reset
  tran 0.1u 0.75m 0 1u
  wrdata startup_fast_mode_{$pin}.txt v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)

  * 1 ms supply ramp, EN with it
  alterparam spd=0
  alterparam tr=1m
  alterparam ter=1m
  reset
  tran 0.1u 1.65m 0 1u
  wrdata startup_ramp_slow_{$pin}.txt v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)

  * EN rising at 0.1 ms, after the supply has settled
  * At 4.55 V, where the pairs hold the most channel charge, the run lasts 12 ms,
  * since TAP300 returns from that charge with a time constant of up to 2.6 ms.
  alterparam tr=1u
  alterparam te=0.1m
  alterparam ter=100n
  reset
  if $pin = 455
    tran 0.1u 12m 0 5u
  else
    tran 0.1u 0.85m 0 1u
  end
  wrdata startup_enable_{$pin}.txt v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)
  + v(xdut.tap300) v(xdut.tap425) v(xdut.tap440)

  * VREF arriving at 0.2 ms, after the supply and EN
  alterparam te=10u
  alterparam ter=1u
  alterparam r0=0
  alterparam tr0=0.2m
  reset
  tran 0.1u 0.95m 0 1u
  wrdata startup_vref_{$pin}.txt v(sup) v(ensrc) v(refsrc) v(vdd) v(vbat) v(a300) v(a425) v(a440) v(xdut.xbias.nres)
end
.endc

.end

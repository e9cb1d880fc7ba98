* foycell-window bank alone: tap ramps up and down in both modes, each input through its tap's impedance

.param spd=0

.include $ROOT/benches/supply.inc

* logic inputs through their source impedance
vspeed spsrc 0 {vdd*spd}
rspeed spsrc speed 1k

* references and cascode bias from the bias block
.include $ROOT/cells/bias.sp
xbias vdd 0 en enb ib300 ib425 ib440 vcas bias

* Each tap is its share of a cell ramping 2.7 to 4.7 V and back at 100 mV/ms, behind the
* Thevenin impedance of the compensated ladder (R in parallel with the capacitor pair).
.param k300={374/935} k425={264/935} k440={255/935}
vbat vbat 0 pwl(0 2.7 1m 2.7 21m 4.7 41m 2.7 42m 2.7)
vt300 t300 0 pwl(0 {2.7*k300} 1m {2.7*k300} 21m {4.7*k300} 41m {2.7*k300} 42m {2.7*k300})
vt425 t425 0 pwl(0 {2.7*k425} 1m {2.7*k425} 21m {4.7*k425} 41m {2.7*k425} 42m {2.7*k425})
vt440 t440 0 pwl(0 {2.7*k440} 1m {2.7*k440} 21m {4.7*k440} 41m {2.7*k440} 42m {2.7*k440})
rt300 t300 tap300 18meg
ct300 t300 tap300 108.6p
rt425 t425 tap425 6.2meg
ct425 t425 tap425 5.55p
rt440 t440 tap440 6.5meg
ct440 t440 tap440 5.56p

* REF425 and REF440 through the ladder's matched filters
rf425 vref ref425 6.2meg
cf425 ref425 0 5.9p
rf440 vref ref440 6.5meg
cf440 ref440 0 5.9p

xdut tap300 tap425 tap440 vref ref425 ref440 ib300 ib425 ib440 vcas speed en enb
+ a300 a425 a440 vdd 0 bank

* each output drives an hv inverter and 20 fF, from a supply of its own
vload vldd 0 {vdd}
xl1p l300 a300 vldd vldd sg13_hv_pmos w=2u l=0.45u
xl1n l300 a300 0 0 sg13_hv_nmos w=1u l=0.45u
xl2p l425 a425 vldd vldd sg13_hv_pmos w=2u l=0.45u
xl2n l425 a425 0 0 sg13_hv_nmos w=1u l=0.45u
xl3p l440 a440 vldd vldd sg13_hv_pmos w=2u l=0.45u
xl3n l440 a440 0 0 sg13_hv_nmos w=1u l=0.45u
cl1 a300 0 20f
cl2 a425 0 20f
cl3 a440 0 20f

* starting guess for the bias loop, which also has a dead state
.nodeset v(xbias.ngate)=0.46 v(xbias.pgate)={vdd-0.58} v(xbias.nres)=0.056
.nodeset v(vcas)=1.6 v(xbias.dead)=0 v(xbias.casmid)=0.7
.nodeset v(ib300)=0.585 v(ib425)=0.585 v(ib440)=0.585

* every latch low at the 2.7 V start, with node x of each output stage (extracted names) high
.nodeset v(xdut.outa300)={vdd} v(xdut.outb300)={vdd-0.7} v(xdut.xo300_x)={vdd}
.nodeset v(xdut.outa425)={vdd} v(xdut.outb425)={vdd-0.7} v(xdut.xo425_x)={vdd}
.nodeset v(xdut.outa440)={vdd} v(xdut.outb440)={vdd-0.7} v(xdut.xo440_x)={vdd}

.control
save v(vdd) v(vbat) v(a300) v(a425) v(a440)
set wr_singlescale
set wr_vecnames
foreach mode 0 1
  alterparam spd = $mode
  reset
  tran 1u 42m 0 4u
  if $mode = 0
    wrdata bank_ramp_slow.txt v(vdd) v(vbat) v(a300) v(a425) v(a440)
  else
    wrdata bank_ramp_fast.txt v(vdd) v(vbat) v(a300) v(a425) v(a440)
  end
end
.endc

.end

* foycell-window model: the bank and the bias block alone, each comparator input fed through
* the Thevenin impedance that the ladder run measured, for the model bench
* (foycell_window/model_bench.py). The bench writes the sources e300, e425 and e440 (each tap's
* share of the pin voltage) and the parameters r300 ... c440, rr425 ... cr440 and spd.

.include $ROOT/benches/supply.inc

* logic inputs through their source impedance
vspeed spsrc 0 {vdd*spd}
rspeed spsrc speed 1k

xbias vdd 0 en enb ib300 ib425 ib440 vcas bias
xdut tap300 tap425 tap440 vref ref425 ref440 ib300 ib425 ib440 vcas speed en enb
+ a300 a425 a440 vdd 0 bank

* taps, from their share of the pin voltage
rt300 e300 tap300 {r300}
ct300 e300 tap300 {c300}
rt425 e425 tap425 {r425}
ct425 e425 tap425 {c425}
rt440 e440 tap440 {r440}
ct440 e440 tap440 {c440}

* REF425 and REF440, from VREF
rr425 vref ref425 {rr425}
cr425 vref ref425 {cr425}
rr440 vref ref440 {rr440}
cr440 vref ref440 {cr440}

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

* every latch low, as each run starts below the window, with node x of each output stage
* (extracted names) high
.nodeset v(xdut.outa300)={vdd} v(xdut.outb300)={vdd-0.7} v(xdut.xo300_x)={vdd}
.nodeset v(xdut.outa425)={vdd} v(xdut.outb425)={vdd-0.7} v(xdut.xo425_x)={vdd}
.nodeset v(xdut.outa440)={vdd} v(xdut.outb440)={vdd-0.7} v(xdut.xo440_x)={vdd}

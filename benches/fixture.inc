* foycell-window testbench fixture: the monitor and its output loads

.include $ROOT/cells/monitor.sp
xdut vbat vref vdd 0 en speed a300 a425 a440 monitor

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
.nodeset v(xdut.xbias.ngate)=0.46 v(xdut.xbias.pgate)={vdd-0.58} v(xdut.xbias.nres)=0.056
.nodeset v(xdut.vcas)=1.6 v(xdut.xbias.dead)=0 v(xdut.xbias.casmid)=0.7
.nodeset v(xdut.ib300)=0.585 v(xdut.ib425)=0.585 v(xdut.ib440)=0.585

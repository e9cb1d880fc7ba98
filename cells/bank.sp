* bank: three comparators with output stages and tail mirrors

.subckt bank TAP300 TAP425 TAP440 VREF REF425 REF440 IB300 IB425 IB440 VCAS SPEED EN ENB
+ ABOVE_3V00 ABOVE_4V25 ABOVE_4V40 VDD VSS

* SPEED inverter
xpsp speedb SPEED VDD VDD sg13_hv_pmos w=1u l=0.45u $ minimum length, drives three gates
xnsp speedb SPEED VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size

* Each channel mirrors its 20 nA reference into a tail of 2 units (40 nA) in slow mode and
* 25 units (0.5 uA) in fast mode. The 23 extra units join through their gates.

* TAP300 channel
xr300 IB300 IB300 VSS VSS sg13_hv_nmos w=1u l=8u $ unit, IC near 0.6 at 20 nA, 0.15 V headroom at ss
xt300a tail300 IB300 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt300b tail300 IB300 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt300f tail300 gf300 VSS VSS sg13_hv_nmos w=1u l=8u m=23 $ 23 units, fast mode only
xs300on gf300 SPEED IB300 VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xs300off gf300 speedb VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xc300 TAP300 VREF outa300 outb300 tail300 VCAS VDD VSS comparator
xo300 outa300 outb300 ABOVE_3V00 EN ENB VDD VSS output_stage

* TAP425 channel
xr425 IB425 IB425 VSS VSS sg13_hv_nmos w=1u l=8u $ unit, IC near 0.6 at 20 nA, 0.15 V headroom at ss
xt425a tail425 IB425 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt425b tail425 IB425 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt425f tail425 gf425 VSS VSS sg13_hv_nmos w=1u l=8u m=23 $ 23 units, fast mode only
xs425on gf425 SPEED IB425 VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xs425off gf425 speedb VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xc425 TAP425 REF425 outa425 outb425 tail425 VCAS VDD VSS comparator
xo425 outa425 outb425 ABOVE_4V25 EN ENB VDD VSS output_stage

* TAP440 channel
xr440 IB440 IB440 VSS VSS sg13_hv_nmos w=1u l=8u $ unit, IC near 0.6 at 20 nA, 0.15 V headroom at ss
xt440a tail440 IB440 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt440b tail440 IB440 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt440f tail440 gf440 VSS VSS sg13_hv_nmos w=1u l=8u m=23 $ 23 units, fast mode only
xs440on gf440 SPEED IB440 VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xs440off gf440 speedb VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xc440 TAP440 REF440 outa440 outb440 tail440 VCAS VDD VSS comparator
xo440 outa440 outb440 ABOVE_4V40 EN ENB VDD VSS output_stage

.ends bank

* bank: three comparators with output stages and tail mirrors

.subckt bank TAP300 TAP425 TAP440 VREF REF425 REF440 IB300 IB425 IB440 VCAS SPEED EN ENB
+ ABOVE_3V00 ABOVE_4V25 ABOVE_4V40 VDD VSS

* Each channel mirrors its 20 nA reference into a tail of 2 units (40 nA) in slow mode and
* 25 units (0.5 uA) in fast mode. The 23 fast-mode units keep their gates on the reference
* and SPEED grounds their sources, so a mode change never loads the reference node.

* TAP300 channel
xr300 IB300 IB300 VSS VSS sg13_hv_nmos w=1u l=8u $ unit, IC near 0.6 at 20 nA, 0.15 V headroom at ss
xt300a tail300 IB300 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt300b tail300 IB300 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt300f1 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f2 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f3 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f4 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f5 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f6 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f7 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f8 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f9 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f10 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f11 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f12 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f13 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f14 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f15 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f16 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f17 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f18 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f19 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f20 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f21 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f22 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt300f23 tail300 IB300 sf300 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xs300 sf300 SPEED VSS VSS sg13_hv_nmos w=4u l=0.45u $ about 0.5 kOhm, under 1 mV of source drop at 0.8 uA
xc300 TAP300 VREF outa300 outb300 tail300 VCAS VDD VSS comparator
xo300 outa300 outb300 ABOVE_3V00 EN ENB VDD VSS output_stage

* TAP425 channel
xr425 IB425 IB425 VSS VSS sg13_hv_nmos w=1u l=8u $ unit, IC near 0.6 at 20 nA, 0.15 V headroom at ss
xt425a tail425 IB425 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt425b tail425 IB425 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt425f1 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f2 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f3 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f4 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f5 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f6 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f7 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f8 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f9 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f10 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f11 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f12 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f13 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f14 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f15 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f16 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f17 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f18 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f19 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f20 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f21 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f22 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt425f23 tail425 IB425 sf425 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xs425 sf425 SPEED VSS VSS sg13_hv_nmos w=4u l=0.45u $ about 0.5 kOhm, under 1 mV of source drop at 0.8 uA
xc425 TAP425 REF425 outa425 outb425 tail425 VCAS VDD VSS comparator
xo425 outa425 outb425 ABOVE_4V25 EN ENB VDD VSS output_stage

* TAP440 channel
xr440 IB440 IB440 VSS VSS sg13_hv_nmos w=1u l=8u $ unit, IC near 0.6 at 20 nA, 0.15 V headroom at ss
xt440a tail440 IB440 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt440b tail440 IB440 VSS VSS sg13_hv_nmos w=1u l=8u $ unit
xt440f1 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f2 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f3 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f4 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f5 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f6 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f7 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f8 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f9 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f10 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f11 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f12 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f13 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f14 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f15 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f16 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f17 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f18 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f19 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f20 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f21 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f22 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xt440f23 tail440 IB440 sf440 VSS sg13_hv_nmos w=1u l=8u $ unit, fast mode
xs440 sf440 SPEED VSS VSS sg13_hv_nmos w=4u l=0.45u $ about 0.5 kOhm, under 1 mV of source drop at 0.8 uA
xc440 TAP440 REF440 outa440 outb440 tail440 VCAS VDD VSS comparator
xo440 outa440 outb440 ABOVE_4V40 EN ENB VDD VSS output_stage

.ends bank

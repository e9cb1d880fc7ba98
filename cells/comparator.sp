* comparator: cascoded NMOS pair with cross-coupled PMOS loads (alpha = 7/6)

.subckt comparator INP INM OUTA OUTB TAIL VCAS VDD VSS

* input pair
* 40/2 um: the gate charge that the pair swings onto its tap, a quarter of 80/4's
xm1 da INP TAIL VSS sg13_hv_nmos w=40u l=2u ng=4 $ weak inversion at 250 nA, 0.78 mV sigma
xm2 db INM TAIL VSS sg13_hv_nmos w=40u l=2u ng=4 $ same as xm1

* cascodes
* They hold both pair drains still, so DIBL and the latch swing stay off the taps.
xm3 OUTA VCAS da VSS sg13_hv_nmos w=20u l=2u ng=2 $ weak inversion, small load on VCAS
xm4 OUTB VCAS db VSS sg13_hv_nmos w=20u l=2u ng=2 $ same as xm3

* Load units are 1/10, near IC = 1 at 3 nA. Long and narrow, 13 of them were sized by
* hand for under 0.3 pF on each output node and about 1.4 % sigma on alpha.

* diode loads, 6 units a side
xda1 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xda2 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xda3 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xda4 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xda5 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xda6 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xdb1 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xdb2 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xdb3 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xdb4 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xdb5 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xdb6 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit

* cross-coupled loads, 7 units a side
xxa1 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxa2 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxa3 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxa4 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxa5 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxa6 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxa7 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxb1 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxb2 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxb3 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxb4 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxb5 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxb6 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xxb7 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit

.ends comparator

* comparator: cascoded NMOS pair with cross-coupled PMOS loads (alpha = 7/6)

.subckt comparator INP INM OUTA OUTB TAIL VCAS VDD VSS

* input pair
* 80/4 keeps the pair in weak inversion at 250 nA a side, 0.39 mV sigma each
xm1 da INP TAIL VSS sg13_hv_nmos w=80u l=4u ng=4
xm2 db INM TAIL VSS sg13_hv_nmos w=80u l=4u ng=4

* cascodes
* hold both pair drains still, so DIBL and the latch swing stay off the taps
xm3 OUTA VCAS da VSS sg13_hv_nmos w=20u l=2u ng=2
xm4 OUTB VCAS db VSS sg13_hv_nmos w=20u l=2u ng=2

* load units, 1/10 each, near IC = 1 at 3 nA
* a unit is long and narrow so that 13 of them stay under 0.3 pF a node
* with 1.4 % sigma on alpha

* diode loads, 6 units a side
xda1 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xda2 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xda3 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xda4 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xda5 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xda6 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xdb1 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xdb2 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xdb3 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xdb4 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xdb5 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xdb6 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u

* cross-coupled loads, 7 units a side
xxa1 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xxa2 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xxa3 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xxa4 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xxa5 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xxa6 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xxa7 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xxb1 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xxb2 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xxb3 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xxb4 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xxb5 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xxb6 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xxb7 OUTB OUTA VDD VDD sg13_hv_pmos w=1u l=10u

.ends comparator

* output stage: diode-load mirrors to one rail-to-rail node, then an inverter

.subckt output_stage OUTA OUTB OUT EN ENB VDD VSS

* load mirrors
* Two load units copy a third of each diode current, so the stage draws about a
* third of the tail.
xpa1 xa OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xpa2 xa OUTA VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xpb1 x OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit
xpb2 x OUTB VDD VDD sg13_hv_pmos w=1u l=10u $ load unit

* NMOS mirror, x falls when the INP side carries more
xna xa xa VSS VSS sg13_hv_nmos w=1u l=4u $ long enough to match xnb at 10 nA
xnb x xa VSS VSS sg13_hv_nmos w=1u l=4u $ same as xna

* power-down, EN low holds x high and the mirror off so OUT is low
xpen x EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ minimum size switch
xnen xa ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch

* output inverter
xpo OUT x VDD VDD sg13_hv_pmos w=2u l=0.45u $ minimum length, drives an hv inverter and 20 fF
xno OUT x VSS VSS sg13_hv_nmos w=1u l=0.45u $ half the PMOS width for a mid-rail threshold

.ends output_stage

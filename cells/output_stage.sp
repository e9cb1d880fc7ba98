* output stage: diode-load mirrors to one rail-to-rail node, then an inverter

.subckt output_stage OUTA OUTB OUT EN ENB VDD VSS

* load mirrors
* two load units copy a third of each diode current, at most one tail in all
xpa1 xa OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xpa2 xa OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xpb1 x OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xpb2 x OUTB VDD VDD sg13_hv_pmos w=1u l=10u

* NMOS mirror
* x falls when the INP side carries more than the INM side
xna xa xa VSS VSS sg13_hv_nmos w=1u l=4u
xnb x xa VSS VSS sg13_hv_nmos w=1u l=4u

* power-down
* EN low holds x high and the mirror off, so OUT is low
xpen x EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xnen xa ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* output inverter
* minimum length, sized for an hv inverter and 20 fF of wire
xpo OUT x VDD VDD sg13_hv_pmos w=2u l=0.45u
xno OUT x VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends output_stage

* foycell-window bias block, 20 nA beta multiplier

.subckt bias VDD VSS EN ENB IB300 IB425 IB440 VCAS

* enable inverter
xinvp ENB EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ minimum L, drives 20 fF
xinvn ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum size

* beta multiplier core
xmirror ngate pgate VDD VDD sg13_hv_pmos w=20u l=10u ng=1 $ weak inversion, long L for rout
xdiodep pgate pgate VDD VDD sg13_hv_pmos w=20u l=10u ng=1 $ matches xmirror and outputs
xdioden ngate ngate VSS VSS sg13_hv_nmos w=10u l=5u ng=1 $ weak inversion, 50 um2 for matching
xwide1 pgate ngate nres VSS sg13_hv_nmos w=10u l=5u ng=1 $ one of eight copies of xdioden, ln(8)
xwide2 pgate ngate nres VSS sg13_hv_nmos w=10u l=5u ng=1 $ one of eight copies of xdioden, ln(8)
xwide3 pgate ngate nres VSS sg13_hv_nmos w=10u l=5u ng=1 $ one of eight copies of xdioden, ln(8)
xwide4 pgate ngate nres VSS sg13_hv_nmos w=10u l=5u ng=1 $ one of eight copies of xdioden, ln(8)
xwide5 pgate ngate nres VSS sg13_hv_nmos w=10u l=5u ng=1 $ one of eight copies of xdioden, ln(8)
xwide6 pgate ngate nres VSS sg13_hv_nmos w=10u l=5u ng=1 $ one of eight copies of xdioden, ln(8)
xwide7 pgate ngate nres VSS sg13_hv_nmos w=10u l=5u ng=1 $ one of eight copies of xdioden, ln(8)
xwide8 pgate ngate nres VSS sg13_hv_nmos w=10u l=5u ng=1 $ one of eight copies of xdioden, ln(8)

* R = UT ln(8) / 20 nA
xr1 nres r1 VSS rhigh w=0.5u l=218u $ 2.8 MOhm in four, trimmed for 20 nA
xr2 r1 r2 VSS rhigh w=0.5u l=218u $ same
xr3 r2 r3 VSS rhigh w=0.5u l=218u $ same
xr4 r3 VSS VSS rhigh w=0.5u l=218u $ same

* bank references
xout300 IB300 pgate VDD VDD sg13_hv_pmos w=20u l=10u ng=1 $ 1:1 copy of xdiodep
xout425 IB425 pgate VDD VDD sg13_hv_pmos w=20u l=10u ng=1 $ 1:1 copy of xdiodep
xout440 IB440 pgate VDD VDD sg13_hv_pmos w=20u l=10u ng=1 $ 1:1 copy of xdiodep

* cascode gate bias
* The branch runs at 10 nA to keep the fast corner (34 nA per branch) under 200 nA in total.
xoutcas VCAS pgate VDD VDD sg13_hv_pmos w=10u l=10u ng=1 $ half width, 10 nA
xcastop VCAS VCAS casmid VSS sg13_hv_nmos w=0.5u l=38u ng=1 $ L sets 1.6 V at tt
xcasbot casmid casmid VSS VSS sg13_hv_nmos w=0.5u l=38u ng=1 $ same as xcastop

* start-up
* Node dead is held high while the loop is off, and xkick then feeds current into the
* NMOS diode. R limits what the 8x device draws, so the mirrors start near their final
* current and VCAS does not overshoot. xcouple lifts dead with VDD on a fast ramp,
* and leakage of xpreset holds it on a slow one.
xsense dead ngate VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 $ narrow and long, low off leakage
xpreset dead EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ short, leaks more than xsense
xcouple VDD dead VDD VDD sg13_hv_pmos w=4u l=4u ng=1 $ gate area for coupling to VDD
xkick VDD dead kick VSS sg13_hv_nmos w=0.5u l=20u ng=1 $ long, limits the kick to a few uA
xkickon kick EN ngate VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum size switch

* disable clamps
xoffp pgate EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum size switch
xoffn ngate ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum size switch
xoffcas VCAS ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum size switch

.ends

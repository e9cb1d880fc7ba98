* Battery divider for the window monitor, rhigh string with MIM speed-up capacitors

.subckt ladder VBAT VREF TAP300 TAP425 TAP440 REF425 REF440 VSS

* 935 equal rhigh units of 0.5 x 24.6 um (80 kOhm at typ, 27 C). The taps sit 255,
* 264 and 374 units above VSS, so each is 1.2 V at its threshold.
* We merge 9 to 17 units into one strip per instance. The 59 instances keep the body
* capacitance spread along the string and give one mismatch draw each. The contacts
* saved by merging move the ratios by less than 35 ppm.

* Strip bodies
* A strip lies over the substrate (body VSS) or over an n-well on VBAT (body VBAT). The
* share of VBAT bodies follows the height up the string, so the body capacitance divides
* like the resistors and draws no charge through the string when the pin moves. Keep
* the wells on VBAT alone: their junction capacitance and leakage then load only the pin.

* VSS to TAP440, 15 x 17 units
xr1  low1   VSS    VSS rhigh w=0.5u l=418.2u $ 17 units
xr2  low2   low1   VBAT rhigh w=0.5u l=418.2u $ 17 units
xr3  low3   low2   VSS rhigh w=0.5u l=418.2u $ 17 units
xr4  low4   low3   VSS rhigh w=0.5u l=418.2u $ 17 units
xr5  low5   low4   VSS rhigh w=0.5u l=418.2u $ 17 units
xr6  low6   low5   VSS rhigh w=0.5u l=418.2u $ 17 units
xr7  low7   low6   VSS rhigh w=0.5u l=418.2u $ 17 units
xr8  low8   low7   VBAT rhigh w=0.5u l=418.2u $ 17 units
xr9  low9   low8   VSS rhigh w=0.5u l=418.2u $ 17 units
xr10 low10  low9   VSS rhigh w=0.5u l=418.2u $ 17 units
xr11 low11  low10  VSS rhigh w=0.5u l=418.2u $ 17 units
xr12 low12  low11  VSS rhigh w=0.5u l=418.2u $ 17 units
xr13 low13  low12  VBAT rhigh w=0.5u l=418.2u $ 17 units
xr14 low14  low13  VSS rhigh w=0.5u l=418.2u $ 17 units
xr15 TAP440 low14  VSS rhigh w=0.5u l=418.2u $ 17 units

* TAP440 to TAP425, 9 units
xr16 TAP425 TAP440 VSS rhigh w=0.5u l=221.4u $ 9 units

* TAP425 to TAP300, 10 x 11 units
xr17 mid1   TAP425 VSS rhigh w=0.5u l=270.6u $ 11 units
xr18 mid2   mid1   VSS rhigh w=0.5u l=270.6u $ 11 units
xr19 mid3   mid2   VBAT rhigh w=0.5u l=270.6u $ 11 units
xr20 mid4   mid3   VBAT rhigh w=0.5u l=270.6u $ 11 units
xr21 mid5   mid4   VSS rhigh w=0.5u l=270.6u $ 11 units
xr22 mid6   mid5   VSS rhigh w=0.5u l=270.6u $ 11 units
xr23 mid7   mid6   VBAT rhigh w=0.5u l=270.6u $ 11 units
xr24 mid8   mid7   VSS rhigh w=0.5u l=270.6u $ 11 units
xr25 mid9   mid8   VSS rhigh w=0.5u l=270.6u $ 11 units
xr26 TAP300 mid9   VSS rhigh w=0.5u l=270.6u $ 11 units

* TAP300 to VBAT, 33 x 17 units
xr27 high1  TAP300 VSS rhigh w=0.5u l=418.2u $ 17 units
xr28 high2  high1  VSS rhigh w=0.5u l=418.2u $ 17 units
xr29 high3  high2  VSS rhigh w=0.5u l=418.2u $ 17 units
xr30 high4  high3  VBAT rhigh w=0.5u l=418.2u $ 17 units
xr31 high5  high4  VBAT rhigh w=0.5u l=418.2u $ 17 units
xr32 high6  high5  VSS rhigh w=0.5u l=418.2u $ 17 units
xr33 high7  high6  VBAT rhigh w=0.5u l=418.2u $ 17 units
xr34 high8  high7  VBAT rhigh w=0.5u l=418.2u $ 17 units
xr35 high9  high8  VSS rhigh w=0.5u l=418.2u $ 17 units
xr36 high10 high9  VBAT rhigh w=0.5u l=418.2u $ 17 units
xr37 high11 high10 VSS rhigh w=0.5u l=418.2u $ 17 units
xr38 high12 high11 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr39 high13 high12 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr40 high14 high13 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr41 high15 high14 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr42 high16 high15 VSS rhigh w=0.5u l=418.2u $ 17 units
xr43 high17 high16 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr44 high18 high17 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr45 high19 high18 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr46 high20 high19 VSS rhigh w=0.5u l=418.2u $ 17 units
xr47 high21 high20 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr48 high22 high21 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr49 high23 high22 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr50 high24 high23 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr51 high25 high24 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr52 high26 high25 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr53 high27 high26 VSS rhigh w=0.5u l=418.2u $ 17 units
xr54 high28 high27 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr55 high29 high28 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr56 high30 high29 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr57 high31 high30 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr58 high32 high31 VBAT rhigh w=0.5u l=418.2u $ 17 units
xr59 VBAT   high32 VBAT rhigh w=0.5u l=418.2u $ 17 units

* Speed-up capacitors
* MIM alone divides each tap at its resistor ratio, so a tap follows a pin step at once
* at every capacitor corner. Each bottom plate (MINUS) sits on the stiffest node its
* capacitor touches, and its Metal5 parasitic to the substrate (7.136 aF/um2 over the
* plate and 0.6 um around it) is a cparasitic below, which follows the MIM corner too.

* TAP300 pair, 374/561 with the sub-tap pairs and the plates and wiring below it
* 107 pF keeps a 3.00 V pair's charge that no ratio follows under 1 mV at the pin.
xctop1 TAP300 VBAT   cap_cmim w=70u l=71.32u $ 7.50 pF, one of six for 45.0 pF
xctop2 TAP300 VBAT   cap_cmim w=70u l=71.32u $ 7.50 pF, one of six for 45.0 pF
xctop3 TAP300 VBAT   cap_cmim w=70u l=71.32u $ 7.50 pF, one of six for 45.0 pF
xctop4 TAP300 VBAT   cap_cmim w=70u l=71.32u $ 7.50 pF, one of six for 45.0 pF
xctop5 TAP300 VBAT   cap_cmim w=70u l=71.32u $ 7.50 pF, one of six for 45.0 pF
xctop6 TAP300 VBAT   cap_cmim w=70u l=71.32u $ 7.50 pF, one of six for 45.0 pF
xcbot1 TAP300 VSS    cap_cmim w=70u l=65.815u $ 6.92 pF, one of nine for 62.3 pF
xcbot2 TAP300 VSS    cap_cmim w=70u l=65.815u $ 6.92 pF, one of nine for 62.3 pF
xcbot3 TAP300 VSS    cap_cmim w=70u l=65.815u $ 6.92 pF, one of nine for 62.3 pF
xcbot4 TAP300 VSS    cap_cmim w=70u l=65.815u $ 6.92 pF, one of nine for 62.3 pF
xcbot5 TAP300 VSS    cap_cmim w=70u l=65.815u $ 6.92 pF, one of nine for 62.3 pF
xcbot6 TAP300 VSS    cap_cmim w=70u l=65.815u $ 6.92 pF, one of nine for 62.3 pF
xcbot7 TAP300 VSS    cap_cmim w=70u l=65.815u $ 6.92 pF, one of nine for 62.3 pF
xcbot8 TAP300 VSS    cap_cmim w=70u l=65.815u $ 6.92 pF, one of nine for 62.3 pF
xcbot9 TAP300 VSS    cap_cmim w=70u l=65.815u $ 6.92 pF, one of nine for 62.3 pF

* TAP440 pair, 255/119 of TAP300 with the tap's 25 fF wire
* 12 pF because the pair's gate charge moves with the MOS corner and lands on the tap
* as 1/C; the error 20 us after a move goes as exp(-20 us/RC)/C with 6.5 MOhm.
xct440a TAP440 TAP300 cap_cmim w=52.225u l=52.22u $ 4.09 pF, half of 8.18 pF
xct440b TAP440 TAP300 cap_cmim w=52.225u l=52.22u $ 4.09 pF, half of 8.18 pF
xcb440  TAP440 VSS    cap_cmim w=50.285u l=50.29u $ 3.79 pF

* TAP425 pair, 264/110 of TAP300, same size and reason
xct425a TAP425 TAP300 cap_cmim w=53.135u l=53.14u $ 4.24 pF, half of 8.47 pF
xct425b TAP425 TAP300 cap_cmim w=53.135u l=53.14u $ 4.24 pF, half of 8.47 pF
xcb425  TAP425 VSS    cap_cmim w=48.335u l=48.335u $ 3.50 pF

* Bottom plates
xpl300 TAP300 VSS cparasitic c=82.87f $ the four sub-tap top capacitors', 20.4 and 21.1 fF each
xplbat VBAT   VSS cparasitic c=221f $ the six TAP300 top capacitors', 36.9 fF each

* Gate balance
* The comparator gates, the strip bodies, the MIM perimeters and the bank's wiring have no
* MIM corner. Each tap gets corner-free capacitance to VBAT for them, a/(1-a) times their
* load to VSS (a the tap's share of the pin), as the body of a shorted rhigh strip over
* the VBAT well (the kit's r3_cmc body terms, 90 aF/um2 and 25 aF/um). The gates' share
* was trimmed by the function bench's large moves to sit between the slow and fast
* corners, where their charge over a move differs by about 6 %.
xg300 TAP300 TAP300 VBAT rhigh w=5u l=215.635u $ 108.5 fF
xg425 TAP425 TAP425 VBAT rhigh w=5u l=99.775u $ 50.6 fF
xg440 TAP440 TAP440 VBAT rhigh w=5u l=96.16u $ 48.8 fF

* VREF filters
* REF425 and REF440 see about the R and C of their sub-taps (6.2 and 6.5 MOhm Thevenin,
* 12.25 pF), so a kick from a comparator's pair, as when SPEED moves its tail, lands on
* both of its inputs alike. TAP300 sits on about 112 pF and needs no match.
xrf425a VREF   rf425a VSS rhigh w=0.5u l=639.6u $ 26 units, a third of 6.2 MOhm
xrf425b rf425a rf425b VSS rhigh w=0.5u l=639.6u $ 26 units, a third of 6.2 MOhm
xrf425c rf425b REF425 VSS rhigh w=0.5u l=639.6u $ 26 units, a third of 6.2 MOhm
xcf425a REF425 VSS    cap_cmim w=63.855u l=63.855u $ 6.13 pF, half of 12.25 pF
xcf425b REF425 VSS    cap_cmim w=63.855u l=63.855u $ 6.13 pF, half of 12.25 pF
xrf440a VREF   rf440a VSS rhigh w=0.5u l=664.2u $ 27 units, a third of 6.5 MOhm
xrf440b rf440a rf440b VSS rhigh w=0.5u l=664.2u $ 27 units, a third of 6.5 MOhm
xrf440c rf440b REF440 VSS rhigh w=0.5u l=664.2u $ 27 units, a third of 6.5 MOhm
xcf440a REF440 VSS    cap_cmim w=63.865u l=63.865u $ 6.13 pF, half of 12.25 pF
xcf440b REF440 VSS    cap_cmim w=63.865u l=63.865u $ 6.13 pF, half of 12.25 pF

* VBAT wells
* The n-wells under the VBAT strip bodies and the balance strips, one each. The kit has
* no plain n-well diode, so an isolbox with its p-well tied to the well stands in: what
* is left of it is the kit's n-well-to-substrate junction.
xwell1 VBAT VBAT VSS isolbox w=47u l=422u $ 30 strips at 1.5 um pitch, 1 um enclosure
xwell2 VBAT VBAT VSS isolbox w=21.5u l=218u $ three balance strips at 6.5 um pitch

.ends ladder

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

* TAP300 speed-up pair
* The pair divides as 561/374 with the sub-tap pairs and the wiring below it. Both sides
* are large because the comparator gates' charge that no ratio follows, chiefly from
* the 3.00 V pair leaving saturation above 1.5 V on the tap, moves the tap as 1/C.
xctop1 VBAT   TAP300 cap_cmim w=70u l=71.32u $ 7.5 pF, one of six for 45 pF
xctop2 VBAT   TAP300 cap_cmim w=70u l=71.32u $ 7.5 pF, one of six for 45 pF
xctop3 VBAT   TAP300 cap_cmim w=70u l=71.32u $ 7.5 pF, one of six for 45 pF
xctop4 VBAT   TAP300 cap_cmim w=70u l=71.32u $ 7.5 pF, one of six for 45 pF
xctop5 VBAT   TAP300 cap_cmim w=70u l=71.32u $ 7.5 pF, one of six for 45 pF
xctop6 VBAT   TAP300 cap_cmim w=70u l=71.32u $ 7.5 pF, one of six for 45 pF
xcbot1 TAP300 VSS    cap_cmim w=70u l=68.70u $ 7.23 pF, one of nine for 65 pF
xcbot2 TAP300 VSS    cap_cmim w=70u l=68.70u $ 7.23 pF, one of nine for 65 pF
xcbot3 TAP300 VSS    cap_cmim w=70u l=68.70u $ 7.23 pF, one of nine for 65 pF
xcbot4 TAP300 VSS    cap_cmim w=70u l=68.70u $ 7.23 pF, one of nine for 65 pF
xcbot5 TAP300 VSS    cap_cmim w=70u l=68.70u $ 7.23 pF, one of nine for 65 pF
xcbot6 TAP300 VSS    cap_cmim w=70u l=68.70u $ 7.23 pF, one of nine for 65 pF
xcbot7 TAP300 VSS    cap_cmim w=70u l=68.70u $ 7.23 pF, one of nine for 65 pF
xcbot8 TAP300 VSS    cap_cmim w=70u l=68.70u $ 7.23 pF, one of nine for 65 pF
xcbot9 TAP300 VSS    cap_cmim w=70u l=68.70u $ 7.23 pF, one of nine for 65 pF

* TAP440 pair, 6 pF for under 1 mV per 5 fC kick
* The bottom plates count the 25 fF that the drawn bank puts on each tap; ss and ff fall
* either side of tt after a large pin move.
xct440 TAP300 TAP440 cap_cmim w=51.9u l=51.9u $ 4.05 pF
xcb440 TAP440 VSS    cap_cmim w=36.42u l=36.42u $ 1.99 pF

* TAP425 pair, same kick size and trim
xct425 TAP300 TAP425 cap_cmim w=52.8u l=52.8u $ 4.19 pF
xcb425 TAP425 VSS    cap_cmim w=35.08u l=35.08u $ 1.85 pF

* Gate balance
* The comparator gates do not follow the MIM corner, so these strips balance them with
* body capacitance to the VBAT well, which does not follow it either. Each strip has both
* ends on its tap and serves as a capacitor only. A 40/2 um gate holds 0.11 pF at its
* operating point, but over a large pin move it swings more charge than that (it is off
* for part of the move, and its overlap scales with W, not W*L), so the lengths are 0.43
* (TAP300) and 0.463 (sub-taps) of those that balanced 80/4 um gates, trimmed by the
* function bench's large moves at tt on the extracted bank.
xg300 TAP300 TAP300 VBAT rhigh w=5u l=301u $ 0.153 pF
xg425 TAP425 TAP425 VBAT rhigh w=5u l=202.3u $ 0.103 pF
xg440 TAP440 TAP440 VBAT rhigh w=5u l=194.5u $ 0.099 pF

* VREF filters
* REF425 and REF440 see the same R and C as their sub-taps (6.2 and 6.5 MOhm Thevenin,
* 6.3 pF of MIM, pair, balance and string), so a kick from the comparator's pair, as when
* SPEED moves its tail, lands on both inputs alike. TAP300 sits on 113 pF and needs no
* match.
xrf425a VREF   rf425a VSS rhigh w=0.5u l=639.6u $ 26 units, a third of 6.2 MOhm
xrf425b rf425a rf425b VSS rhigh w=0.5u l=639.6u $ 26 units, a third of 6.2 MOhm
xrf425c rf425b REF425 VSS rhigh w=0.5u l=639.6u $ 26 units, a third of 6.2 MOhm
xcf425  REF425 VSS    cap_cmim w=65.0u l=65.0u $ 6.34 pF, the sub-tap's capacitance
xrf440a VREF   rf440a VSS rhigh w=0.5u l=664.2u $ 27 units, a third of 6.5 MOhm
xrf440b rf440a rf440b VSS rhigh w=0.5u l=664.2u $ 27 units, a third of 6.5 MOhm
xrf440c rf440b REF440 VSS rhigh w=0.5u l=664.2u $ 27 units, a third of 6.5 MOhm
xcf440  REF440 VSS    cap_cmim w=65.0u l=65.0u $ 6.34 pF, the sub-tap's capacitance

.ends ladder

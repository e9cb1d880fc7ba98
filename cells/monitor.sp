* monitor: top level of foycell-window

.subckt monitor VBAT VREF VDD VSS EN SPEED ABOVE_3V00 ABOVE_4V25 ABOVE_4V40

xlad VBAT VREF TAP300 TAP425 TAP440 REF425 REF440 VSS ladder
xbias VDD VSS EN ENB IB300 IB425 IB440 VCAS bias
xbank TAP300 TAP425 TAP440 VREF REF425 REF440 IB300 IB425 IB440 VCAS SPEED EN ENB
+ ABOVE_3V00 ABOVE_4V25 ABOVE_4V40 VDD VSS bank

* estimated wire loads
* taps and VCAS run about 300 um from the ladder and the bias into the bank
xw1 VBAT VSS cparasitic c=40f
xw2 TAP300 VSS cparasitic c=25f
xw3 TAP425 VSS cparasitic c=25f
xw4 TAP440 VSS cparasitic c=25f
xw5 VREF VSS cparasitic c=30f
xw6 IB300 VSS cparasitic c=15f
xw7 IB425 VSS cparasitic c=15f
xw8 IB440 VSS cparasitic c=15f
xw9 VCAS VSS cparasitic c=30f
xw10 EN VSS cparasitic c=20f
xw11 ENB VSS cparasitic c=20f
xw12 SPEED VSS cparasitic c=20f
xw13 ABOVE_3V00 VSS cparasitic c=10f
xw14 ABOVE_4V25 VSS cparasitic c=10f
xw15 ABOVE_4V40 VSS cparasitic c=10f
xw16 REF425 VSS cparasitic c=25f
xw17 REF440 VSS cparasitic c=25f

.ends monitor

* foycell-window model: the ladder alone, its tap ratios and the Thevenin impedance of each
* comparator input, for the model bench (foycell_window/model_bench.py)

.param cell=4.0 n300=0 n425=0 n440=0 r425=0 r440=0

vcell vbat 0 {cell}
vrefsrc vref 0 {vref}
xlad vbat vref tap300 tap425 tap440 ref425 ref440 0 ladder

* 1 A of AC into one node at a time gives that node's impedance in volts
i300 0 tap300 dc 0 ac {n300}
i425 0 tap425 dc 0 ac {n425}
i440 0 tap440 dc 0 ac {n440}
ir425 0 ref425 dc 0 ac {r425}
ir440 0 ref440 dc 0 ac {r440}

.control
set wr_singlescale
set wr_vecnames
op
let ratio_300 = v(tap300)/v(vbat)
let ratio_425 = v(tap425)/v(vbat)
let ratio_440 = v(tap440)/v(vbat)
let ref_425 = v(ref425)/v(vref)
let ref_440 = v(ref440)/v(vref)
echo "ratio_300 = $&ratio_300"
echo "ratio_425 = $&ratio_425"
echo "ratio_440 = $&ratio_440"
echo "ref_425 = $&ref_425"
echo "ref_440 = $&ref_440"
* one node at a time
alterparam n300 = 1
alterparam n425 = 0
alterparam n440 = 0
alterparam r425 = 0
alterparam r440 = 0
reset
ac dec 10 0.1 100k
let zre = real(v(tap300))
let zim = imag(v(tap300))
wrdata z_n300.txt zre zim

alterparam n300 = 0
alterparam n425 = 1
alterparam n440 = 0
alterparam r425 = 0
alterparam r440 = 0
reset
ac dec 10 0.1 100k
let zre = real(v(tap425))
let zim = imag(v(tap425))
wrdata z_n425.txt zre zim

alterparam n300 = 0
alterparam n425 = 0
alterparam n440 = 1
alterparam r425 = 0
alterparam r440 = 0
reset
ac dec 10 0.1 100k
let zre = real(v(tap440))
let zim = imag(v(tap440))
wrdata z_n440.txt zre zim

alterparam n300 = 0
alterparam n425 = 0
alterparam n440 = 0
alterparam r425 = 1
alterparam r440 = 0
reset
ac dec 10 0.1 100k
let zre = real(v(ref425))
let zim = imag(v(ref425))
wrdata z_r425.txt zre zim

alterparam n300 = 0
alterparam n425 = 0
alterparam n440 = 0
alterparam r425 = 0
alterparam r440 = 1
reset
ac dec 10 0.1 100k
let zre = real(v(ref440))
let zim = imag(v(ref440))
wrdata z_r440.txt zre zim
.endc

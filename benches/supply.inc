* supply, EN and reference through their source impedances
vsup sup 0 {vdd}
rsup sup vdd 10
ven ensrc 0 {vdd}
ren ensrc en 1k
vrefsrc refsrc 0 {vref}
rref refsrc vref 10k

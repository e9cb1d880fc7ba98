* foycell-window trip cell: slow ramps through each threshold, up and down, and up again at twice the rate

* Cell: its open-circuit voltage behind 1 kOhm. It waits at 2.85 V until the taps have
* settled from the pairs' start-up charge (TAP300 returns with up to 2.6 ms), then moves at
* 100 mV/ms between the thresholds. Each band is passed up and down at the bench's rate and
* up again at twice that rate, from 6 mV on the near side of the threshold to 44 mV beyond
* it. The two rising passes give the ramp lag, taken as linear in the rate, and both trips are
* moved back by it; the lag grows more slowly than the rate, so some remains (about 2 to 3 mV
* of the slow-mode hysteresis). Every band ends above its threshold, so no output switches on
* the way to the next band.
.param near=0.006 far=0.044 fast=100 faster={2*slow} settle=12m
.param up1={(near+far)/slow} up2={(near+far)/faster} back={(far-near)/fast}
.param band={2*up1 + up2 + 2*back}
.param s300={settle + (3.00-near-2.85)/fast}
.param s425={s300 + band + (4.25-near-3.00-far)/fast}
.param s440={s425 + band + (4.40-near-4.25-far)/fast}
vcell cell 0 pwl(0 2.85 {settle} 2.85
+ {s300} {3.00-near} {s300+up1} {3.00+far} {s300+up1+back} {3.00+near} {s300+2*up1+back} {3.00-far}
+ {s300+2*up1+2*back} {3.00-near} {s300+band} {3.00+far}
+ {s425} {4.25-near} {s425+up1} {4.25+far} {s425+up1+back} {4.25+near} {s425+2*up1+back} {4.25-far}
+ {s425+2*up1+2*back} {4.25-near} {s425+band} {4.25+far}
+ {s440} {4.40-near} {s440+up1} {4.40+far} {s440+up1+back} {4.40+near} {s440+2*up1+back} {4.40-far}
+ {s440+2*up1+2*back} {4.40-near} {s440+band} {4.40+far})
rcell cell vbat {rtrip}
.csparam trip_end={s440 + band + 0.05m}

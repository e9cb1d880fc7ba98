* foycell-window physical start: every source from 0 V, so the operating point at t = 0 is trivial

* VDD rises at 10 us, VREF at 30 us and EN at 50 us, each through its source impedance.
* The monitor's own start-up circuit starts the bias loop, as on the chip.
vsup sup 0 pwl(0 0 10u 0 20u {vdd})
rsup sup vdd 10
* Decoupling at the supply pin, 1 nF unless a run sets cdec. Without it ngspice stopped one
* fast-mode trip run with "timestep too small" at node vdd during a latch flip.
.param cdec=1n
cdec vdd 0 {cdec}
vrefsrc refsrc 0 pwl(0 0 30u 0 40u {vref})
rref refsrc vref 10k
ven ensrc 0 pwl(0 0 50u 0 51u {vdd})
ren ensrc en 1k

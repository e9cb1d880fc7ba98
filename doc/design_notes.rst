Design notes
============

These notes keep each design failure met so far, with its cause and the fix.
Figures come from ``signoff sim signoff/monitor.toml BENCH --corner tt
--samples 0`` on the schematic unless a note says otherwise.

Kit checks
----------

rhigh's temperature coefficient acts in ngspice. One rhigh of w 0.5 um and
l 27 um measured 93.3, 87.7 and 79.4 kOhm at 0, 27 and 70 °C in a plain DC
run, and the whole ladder 79.24, 74.50 and 67.42 MOhm, which is
-2300 and -2200 ppm/K. Its thermal noise shows in ``.noise``. A single unit fed
by a current gave 36.7 nV/rtHz at 100 kHz against 36.4 nV/rtHz for 4kTR, and
the ladder's TAP300 showed 544 nV/rtHz below its pole, the 4kTR of its
17.9 MOhm Thevenin resistance. Below about 10 Hz rhigh's 1/f noise dominates
when current flows (968 nV/rtHz at 1 Hz with the pin at 4.4 V).

Ladder
------

**TAP300 crawled back for over a millisecond.** The plan's 20 and 28 pF pair,
with the sub-tap pairs and the comparator gates on TAP300, let the tap jump to
97.2 % of a large step, sag to 95.4 % and take 1.46 ms to reach 99 %. The
string's own 2.2 pF charges after the jump and pulls the tap back, by an amount
that goes as one over the pair's capacitance. We trimmed the pair 0.5 % above
a plain RC match, so the tap jumps just past its final value, and enlarged it
to 45 and 63.6 pF so that the sag stays inside 1 %. That is about 80,000 um2
of MIM in all, about twice the plan.

**The sub-taps jumped to only 88 % of a step.** Sub-tap pairs sized from the
resistance ratio alone ignored the 0.35 to 0.5 pF of the comparator gate on
the lower side. Taking about 0.44 pF off each lower capacitor fixed it.

**The sub-taps still settle slowly.** After a large step TAP425 and TAP440
sag 2 to 8 % below their final value and need 100 to 400 us to get within
1 %, because the gate and string capacitance do not follow the MIM corner and
cannot all be trimmed out. The benches wait 0.5 ms after every large pin move.
This stays open for the corner work.

Bias
----

**The reference came out at 21.1 nA.** With R at 2.67 MOhm, v(nres) settled at
56 mV rather than UT ln 8 = 53.8 mV, because the branches run at different
drain voltages and the slope factors differ. R was trimmed to 2.81 MOhm.

**The fast corner drew 206 nA.** I = UT ln 8 / R rises 1.72 times from tt to
the fast corner with rhigh's negative temperature coefficient and bcs sheet.
The VCAS branch now runs at 10 nA from a half-width PMOS (189 nA at fast).

**VCAS at 1.70 V left 0.22 V under the cascode drain at the slow corner.** It
was retargeted to 1.60 V at tt (1.69 V at slow).

**Start-up pulled pgate nearly to VSS.** A 2 um kick device gave supply spikes
of 80 to 210 uA and microamp pulses into the bank. At 20 um the spike was 7 to
14 uA, but VCAS still overshot to 2.87 V at the slow corner while the kick
pulled pgate down, and the cascodes' drains jumped with it. The kick now feeds
the NMOS diode through a source follower instead, so R limits what the 8x
device draws and the mirrors start near their final current. VCAS peaks at
1.55 V at the fast corner.

Comparator and bank
-------------------

**SPEED toggles flipped ABOVE_4V40.** A SPEED change moves the tail 12.5
times, and the pair's sources and drains with it by about 70 mV. A run with the
taps held by ideal sources measured 5.45 fC into each tap per toggle. With the
sub-tap capacitor pairs alone the tap moved by about 1.2 mV, 4.4 mV at the
pin, and ABOVE_4V40 parked 5 mV above its lower trip fell 40 us after SPEED
rose. REF425 and REF440 now reach their comparators through an rhigh and MIM
filter with the Thevenin resistance and capacitance of the matching sub-tap, so
the same charge lands on both inputs. The filters sit in the ladder, beside
the networks they match, so the bank keeps MOS devices only. VREF arriving
after EN now takes 236 us at tt to give correct outputs, since REF425 and
REF440 follow it with a 38 us time constant.

**Power-up and EN leave the taps off for milliseconds.** With VDD at 0 V each
input pair sits with 1.2 V on its gate and 0 V on its source, fully inverted.
When the tail starts, the source rises to about 0.55 V and the channel charge
goes into the tap. We saw TAP300 7.4 mV high (18 mV at the pin) at tt and
the inputs of the 4.25 V and 4.40 V comparators up to 45 mV apart for a few
tens of microseconds, and TAP300 then
returns with its own 1.9 ms time constant (17.9 MOhm on 108 pF). The trips are
therefore displaced for a few milliseconds after power-up or EN. The start-up
row counts only until the outputs are right at 4.30 V, which hides it, so the
datasheet will have to state a settling time.

Benches and simulation
----------------------

**The operating point failed to converge at some pin voltages.** The bias loop
has a dead state and each latch is bistable inside its window, and a run that
followed another sometimes failed all of gmin and source stepping. ngspice then
falls back to 10 us of transient, which leaves TAP300 (1.9 ms time constant)
up to 2 mV off and moved the measured trips by up to 5 mV. In the first full
run 22 to 48 of 90 trip runs gave no value at all. Starting every run from
VDD at 0 V instead showed the power-up kick above. Every bench now gives the
bias loop a ``.nodeset``, the options allow 500 DC iterations and 100 source
steps, and where those still fail the operating point comes from 20 ms of
transient with the sources ramped over 1 ms (``optran 1 1 1 10u 20m 1m``), so
the taps settle before the run starts.

**Transients stopped with "timestep too small" at fast-mode latch flips.** It
struck at random flips with a maximum step of 20 us and depended on the
tolerances and the history of the run, always naming node vdd. We found no
single device behind it. A maximum step of 5 us with abstol 1e-14 A and chgtol
1e-17 C, which suit the circuit's nanoamp currents anyway, passed every
repeat we tried.

**The function bench's ramp trips were several mV wide of the true trips.**
At 100 mV/ms the latch lags by tens of microseconds, so a position 5 mV
inside a ramp trip could lie past the real one. The bench now finds each fast
mode trip again at 2 mV/ms before it parks the cell.

**Some mismatch samples tripped outside the slow band.** With 2 mV/ms only
within 30 mV of each threshold, 3 of 30 samples at each corner put a trip on
the 100 mV/ms shoulder, and the trip bench refused them. The band is now
45 mV each side, which costs 45 % more simulated time.

**The cell's initial charge was lost when the operating point fell back to a
transient.** The function bench charged a 1 uF cell from ``.ic`` at 2.7 V, and
at the slow corner ``optran`` ramped it from 0 V instead, so the ramp ended at
2.0 V. The cell is now its open-circuit voltage, a ramped source, behind its
1 kOhm, as in the trip benches. At the pin this is the same 1 kOhm source.

**The noise bench cannot hold the latch at the slow corner.** At ss, 3.0 V,
0 °C the operating point converges only through the transient fallback, which
ramps every source together. The latch then ends wherever the taps' ramp left
it, and the 4.25 V comparator ends low with the cell 5 mV above its threshold.
In the high state the 3.00 V and 4.40 V comparators give an input-referred
noise of 3.1 and 4.6 V rms, which means the .noise gain there is near zero and
the figure is meaningless. The row stays open at that corner. At tt and fast the
noise is 0.37 and 0.33 mV.

**The trip bench lost output edges at the fast corner.** It found the slow
ramps from the pin voltage, and the ladder's load step when an output switched
cut the ramp in two right at the edge. The slow stretches now come from the
cell's open-circuit voltage.

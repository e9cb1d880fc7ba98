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

**A large pin move left the taps off for milliseconds.** The MIM pairs put
each tap at its share at once, but the string's body capacitance (39.8 fF for
each 17-unit strip, the same at tt, slow and fast in the kit's model) then
charged through the string and pulled the taps for milliseconds. At the fast
corner the 3.00 V input was 13 mV off at the pin for 100 us after a move from
4.40 to 2.975 V, and the 4.40 V input 183 mV off 20 us after a hot-plug from 0
to 3.7 V. MIM bridges over sections of the string would follow the MIM corner
(about 10 %) where the body capacitance does not. Instead 30 of the 59 strips
now lie over an n-well tied to VBAT, more of them the higher they sit, so that
each node's body capacitance divides like the resistors and no body charge
flows through the string when the pin moves (under 1 fF per volt of pin at any
tap). The comparator gates do not follow the MIM corner either, so shorted
rhigh strips on the same well give each tap a capacitance to VBAT in the gates'
proportion (0.36 pF on TAP300, 0.22 and 0.21 pF on the sub-taps), the TAP300
pair is now a plain ratio match, and REF425 and REF440 take the sub-taps' new
6.5 pF. This adds 2,320 um2 of MIM and 7,785 um2 of rhigh strips, and moves
each tap's ratio by under 0.06 mV at the pin. The wells must be tied to VBAT
alone, so their junction capacitance and leakage load only the pin.

A scratch deck of the whole monitor moved the pin ten times inside 0 to 5.5 V
through 100 ohm, in fast mode, and compared each tap with its DC value at the
same pin. On the first bank layout the largest tap error at the pin 20 us
after a move (TAP300, TAP425, TAP440) went from 30, 234 and 246 mV to 8.6, 3.4
and 4.1 mV at tt, from 15, 189 and 200 mV to 5.5, 8.0 and 8.8 mV at the slow
corner, and from 50, 272 and 285 mV to 13.5, 17.4 and 17.2 mV at the fast
corner. The redrawn bank puts 47 fF less on each tap, and with the bottom
plates trimmed for it (and the separate balance strips of a later note) the
same deck gives 8.7, 5.1 and 5.9 mV at tt, 6.1, 7.6
and 8.3 mV at the slow corner and 13.1, 10.7 and 10.5 mV at the fast corner.
For moves inside 0 to 4.41 V the taps are within 1.6 to 3.3 mV (TAP300) and
1.1 to 4.2 mV (sub-taps) at 20 us.

**One balance strip a tap settles worse than several.** Merging each tap's
balance strips into one strip of the same area (0.36, 0.22 and 0.21 pF) left
the sub-taps 4.4 to 6.3 mV off at the pin 20 us after the pin landed above
4.40 V from 0 V, against 0.9 to 2.9 mV with seven and five separate strips, and
the 4.40 V output then answered in 27 to 56 us (clean-clone run of commit
4418132). Why the model gives the long strips another capacitance was not
looked into. The netlist with separate strips, though, lost the function
bench's slow-mode ramp at the slow corner to "timestep too small" at node vdd
in its clean-clone run (commit 505c9d8), while every run of the merged
netlist's finished. The merged strips are in the design until that failure is
understood, and both large-move rows are pending either way.

**The taps still miss 2 mV 20 us after a large move.** What remains is the
input pairs' gate charge, which no ratio in the ladder follows. The 3.00 V pair
leaves saturation once TAP300 passes about 1.5 V (a pin of 3.75 V at the fast
corner, 4.0 V at tt), and the sub-tap pairs above a pin of 5.0 to 5.25 V, so
their gate charge is nonlinear and moves with the corner. Another trim of the
sub-taps would only trade ss against ff. A pair with a quarter of the gate
area, as the start-up repair needs, cuts this charge by four; the next note
tries it. REF425 and REF440 take a kick from
their pairs' REF-side gates after a large move as well (about 19 mV at the pin
at 5 us, 9 to 12 mV at 20 us), and the function bench counts it.

**Pairs of 40/2 um, second attempt at the large-move rows.** The input pairs
now have a quarter of the gate area of 80/4 um (0.78 mV offset sigma against
0.39 mV), which cuts the gate charge that they swing onto the taps. At the
operating point a 40/2 um gate holds 0.114 pF against 0.445 pF (ngspice AC at
1.2 V on the gate, 0.55 V on the source), but balance strips cut in that
proportion (0.257) left the sub-taps 65 mV off at the pin 20 us after the
hot-plug and 68.7 mV at worst (function bench, tt): over a large move the pair
is off for part of the way and its overlap goes with W, not with W*L. With
every balance strip at 0.4, 0.5 and 0.6 of its old length the function bench
at tt gave 20.2, 13.6 and 47.2 mV, TAP300 and the sub-taps crossing zero at
different lengths, so the TAP300 strip is now 0.43 of its old length (301 um)
and the sub-tap strips 0.463 (202.3 and 194.5 um). REF425 and REF440 take
6.34 pF, and the redrawn pair leaves 25 fF of wiring on each tap against 53.

The function bench on the extracted bank then gives a largest tap error 20 us
after a step of 1.24 mV at tt, 5.43 mV at the slow corner and 5.89 mV at the
fast corner (against 5.2 to 7.9 mV with 80/4 um pairs), and the landing above
4.40 V from 0 V is followed in 14.9 us at tt, 43.5 us at the slow corner and
6.5 us at the fast corner (against 27 to 56 us). At the slow corner at 27 °C the
error is 6.0 mV and at 3.3 V 5.4 mV, and at the fast corner at 27 °C 7.2 mV,
so it moves with the process corner, not the temperature or the supply: the
sub-taps lag after a rise at ss and lead at ff by about 5.5 mV at the pin,
which is about a tenth of the pair's gate charge over the move. TAP300 is
within 0.9 mV everywhere. Another trim would only move the error from one
corner to the other, and a larger sub-tap capacitance cuts it only as
exp(-20 us / RC) / C allows (about a third for twice the MIM). Both rows stay
pending with this second attempt recorded. The same runs gave the trip centres
within 0.1 mV of the 80/4 um pairs' at tt, the hysteresis within 0.5 %, the
noise 0.353 mV against 0.378 mV, and the SPEED-toggle margin 3.46 mV at tt.
With these pairs the step bench at tt gives 19.26 and 2.417 us on the extracted
bank against 15.67 and 2.023 us on the schematic (``--schematic``), 1.23 and
1.19 times.

**Sub-tap pairs of 12 pF, third attempt at the large-move rows.** What the
second attempt left is charge that the corners move, and it lands on a sub-tap
as 1/C and decays with the tap's own RC, so the sub-tap pairs and the REF
filters were doubled (8.10 and 3.88 pF on TAP440, 8.38 and 3.60 pF on TAP425,
12.3 pF on REF425 and REF440, each bottom plate less the 0.1 pF of wiring and
gate it already took up) and the TAP300 bottom plates cut by the 2.5 pF that the
larger sub-tap pairs put on TAP300, 24 pF of MIM more in all (about
16,000 um2). The function bench on the extracted bank then gave a largest tap
error 20 us after a step of 0.67 mV at tt, 3.07 mV at the slow corner and
3.69 mV at the fast corner, and the landing above 4.40 V was followed in 13.6,
26.1 and 7.1 us. At the slow corner the 4.40 V input was still 4.6 mV short 20 us
after that landing: TAP440 lagged 3.0 mV at the pin and REF440 stood 1.4 mV high
from its pair's REF-side gate. So both rows would still be missed, and the
parks bench at the slow corner then stopped with "timestep too small" at node
vdd at 74.7 ms, so the larger pairs are not in the design. Both rows stay
pending after three recorded attempts. The start-up repair's REF networks,
matched to each pair's own charge, are the next place to take this up.

**The sub-taps' ratio rested on capacitance with no corner.** The sub-tap MIM
pairs alone divided 1.8 % below their resistor ratio (TAP440: 4.05 pF over
4.05 + 1.99 pF, 0.670 against 255/374 = 0.682), and the gate-balance strips,
whose body capacitance has no corner, made up the rest at tt. The kit scales
MIM and cparasitic by 1.1 at wcs and 0.9 at bcs and leaves the rhigh bodies,
the MOS and the extracted wiring alone, so after a rise the sub-taps lagged at
the slow corner and led at the fast corner. That was most of what the three
attempts above left, not the pairs' gate charge. We now split every tap's
capacitance into two groups and balance each on its own. The MIM areas and
every cparasitic divide at the tap's resistor ratio, so TAP440's pair is
255/119 of TAP300 counting the tap's 25 fF wire load. Everything with no MIM
corner (the gates, the strip bodies, the MIM perimeters at 40 aF/um and the
bank's extracted wiring) gets corner-free capacitance to VBAT of a/(1 - a)
times its load to VSS, where a is the tap's share of the pin (0.375 for TAP440,
0.393 for TAP425, 0.667 for TAP300), as the body of a shorted rhigh strip over
the VBAT well. With the old 6 pF pairs resized this way, the function bench
gave a largest tap error 20 us after a step of 1.31 mV at tt, 2.14 mV at the
slow corner and 1.40 mV at the fast corner, and landings after 14.9, 17.8 and
13.1 us (``signoff sim benches/crossings.toml function``).

**The MIM bottom plates sat on the taps.** cap_cmim models the MIM core alone,
and the six VBAT to TAP300 capacitors had their bottom plates (MINUS, Metal5)
on TAP300, the sub-tap top capacitors theirs on TAP425 and TAP440. Each
capacitor is now turned so that its bottom plate sits on the stiffest node it
touches: VBAT for the TAP300 top capacitors, TAP300 for the sub-tap top
capacitors and VSS for the rest. The plates' Metal5 to substrate capacitance
(7.136 aF/um2 over the plate and 0.6 um around it) is in ``cells/ladder.sp`` as
cparasitic, 221 fF on VBAT and 82.9 fF on TAP300, and TAP300's bottom
capacitors are cut to keep its MIM group at 374/561.

**What is left moves with the MOS corner, so the sub-tap pairs are 12 pF.**
With the MIM corner gone, the sub-taps still led after every move at the slow
corner and lagged after rises at the fast corner, because the pairs' charge
over a move differs by about 6 % between ss at 0 °C and ff at 70 °C, and TAP300
added up to 1 mV of its own from the 3.00 V pair, which leaves saturation above
1.5 V on its tap. A linear balance cannot follow both, and the crossed
capacitor corners made it worse (2.59 mV at ss with cap bcs, where the same
charge lands on 10 % less). The error 20 us after a move goes as exp(-20 us /
RC) / C with about 6.5 MOhm, so the sub-tap pairs are now 12 pF (8.2 and 3.8 pF
on TAP440, 8.5 and 3.5 pF on TAP425) and the REF filters 12.25 pF, about 21 pF
of MIM more than before (104,000 um2 of MIM in the ladder against 90,000). With
9 pF the slow corner gave 1.69 mV. The balance strips were then trimmed once
between the slow and fast corners: two runs of the function bench at all five
corners, with the strips' share cut by 4 and 8 fF per volt of pin (TAP300) and
0.35 and 0.7 fF/V (the sub-taps), gave the errors as a straight line in the
cut, and a quarter of the first cut leaves the least worst case (1.49 mV
predicted). The function bench then gave, as the tap error 20 us after a step
and the landing delay:

==============  ===================  ==================
Corner          Tap error (mV)       Landing delay (us)
==============  ===================  ==================
tt              0.697                14.18
slow            1.162                17.75
fast            1.460                11.05
slow, cap bcs   1.467                18.05
fast, cap wcs   1.260                10.28
==============  ===================  ==================

(``signoff sim benches/crossings.toml function --corner
tt,slow,fast,slow_capbcs,fast_capwcs --samples 0`` at commit c15fdcc.) Both
rows are met with about 0.5 mV and 2 us to spare. The worst steps are the
brown-out at ss with cap bcs, where the sub-taps lead, and the landing above
4.40 V at the fast corner, where they lag.

**The balance rests on the kit's rhigh body model.** Each balance strip's
capacitance is the body term of the kit's r3_cmc rhigh model (90 aF/um2 and
25 aF/um), which has no corner and no voltage dependence, while poly over a
depleted n-well on VBAT has less, and a voltage-dependent amount. The strips
are 108.5, 50.6 and 48.8 fF, and the large-move rows are very sensitive to
them. With every balance strip 20 % smaller the function bench gave a tap
error of 10.1, 8.4 and 12.2 mV and a landing after 82.2, 71.1 and 79.7 us (tt,
slow, fast), and 20 % larger 10.3, 10.5 and 9.3 mV and 8.8, 11.9 and 5.9 us
(scratch copies of the ladder with only the strip lengths changed). One
percent of the strips moves the worst tap error by roughly half a millivolt.
So the two rows hold only as far as the kit's body model holds for poly over
the VBAT well, which no run here can check, and the string's own VBAT-body
strips rest on the same model.

**A 12 pF variant lost a run at EN.** Before the trim, the 12 pF ladder's
function run at tt stopped with "timestep too small" at node vload#branch at
51 us, as EN finished rising, in its edges run, while the 9 pF ladder and the
trimmed 12 pF ladder ran there. Like the latch-flip failures in the bench notes,
it moved away with a small change of the netlist and has no cause found.

**The slower REF filters lengthen the wrong levels after power-up.** REF425 and
REF440 now follow VREF with about 80 us against 40 us, so when EN rises 10 us
after VREF has arrived they are still well below it and the 4.25 V and 4.40 V
comparators read their taps against a low reference. In the step bench
ABOVE_4V25 and ABOVE_4V40 then stood high wrongly after power-up, with the pin
at 4.15 or 4.30 V, until 0.31 to 0.43 ms at tt and 0.44 to 0.61 ms at the slow
corner, against 0.20 to 0.27 and 0.27 to 0.37 ms with the old ladder (the same
bench on both ladders, edges counted from the written outputs). In the function
bench's ramp runs, with the cell held at 2.7 V, ABOVE_4V25 and ABOVE_4V40 now
pulse high for 4 to 13 us at 0.08 to 0.16 ms as well as ABOVE_3V00, which alone
did before. The start-up bench counts the same 22 wrong levels at each corner
on both ladders, and its late-VREF case at 4.32 V now ends at 626 us against
442 us (tt). No row but the start-up row sees these edges, and that row is
pending. Not mended: smaller REF capacitors would no longer match the sub-taps'
12 pF and so would bring back the SPEED kick, and the start-up repair (outputs
held low until the inputs are valid) is the fix for every one of them.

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

**Power-up and EN raise the outputs falsely.** A start-up bench with the cell
at 2.90, 4.10, 4.32 and 4.55 V, which counts a wrong level or a second edge as a
miss, found 47 misses at the slow corner on the schematic bank. The output
stage's node x starts at 0 V with the supply, so every output comes up with VDD
and stays high until the bank's mirrors pull x up some 90 us later. When the
cascodes and tails start, the input pairs' channel charge empties into the
taps. TAP440 also takes most of TAP425's charge through the 9 units between
them, and REF440's filter matches only its own charge and not TAP300's slow
part, so the 4.40 V comparator reads up to 150 mV high at the pin. A slow-mode
latch set by that needs about 150 us more to recover. With VREF late, every
comparator compares its tap with 0 V. The start-up row stays open.

A first repair let the bias block release the bank through a qualified
enable. Half the reference current charged 1.5 pF and the bank stayed disabled
until that passed about 1.6 V, VCAS was held at VDD until about 0.9 V, the bank
ran in fast mode until the release, and the loop started only once VREF was
near 1 V. Start-up then took 282 us at tt and 444 us at the slow corner. At the
fast corner the release came about 120 us after the start and ABOVE_4V40 still
went high with the cell at 4.32 V (65 to 180 us in three cases), because the
timer scales with the reference current and the kick does not. A release late
enough for the fast corner (about 220 us) would put the slow corner near
740 us. The release edge, where the bank's EN, ENB and SPEED switched at once,
also stopped transients with "timestep too small" at node vdd above a 1 us
step, and with it the transient operating point of function, step and trip
runs (the function bench at tt, 2 of 30 trip_fast samples at the slow corner).
That repair was taken out again.

A second repair worked on the cause. Each pair puts about the same charge on
both of its inputs (about 80 mV at TAP440 and at REF440), but the REF filters
lost it in 38 us while the sub-taps share theirs through the 9 units between
them and lose it in about 100 us. The two REF filters were replaced by a
unit-for-unit copy of the sub-tap network returned to VREF (374 rhigh units,
23 % of the ladder), the bias loop started only with EN high and VREF present,
REF425 and REF440 were tied to VREF until the loop carried current, and the
bank's EN came from a 5 nA copy charging 0.6 pF. The start-up bench then had
no miss at tt, slow or fast (231.8, 364.1 and 122.9 us on the extracted bank),
with stability, supply, step and trip_fast unchanged at tt. The function bench,
though, lost its transient operating point in one park run at every corner
(gmin and source stepping failed and optran stopped with "timestep too small"),
and we did not find where optran stops. This second repair is not in the
design either, and the start-up row stays open.

A third repair kept the copy of the sub-tap network returned to VREF and the
loop start qualified by VREF, and released the bank's output stages through
their EN and ENB from a quarter copy of the reference current (5 nA) charging
0.6 pF, with 0.1 pF holding the release inverters' outputs on a fast supply
ramp. REF425 and REF440 were tied to VREF through minimum switches gated by
the bias block's node dead. A run of the start-up bench at tt (schematic
ladder and bias, extracted bank) met every case but one, each within 209 us:
with VREF arriving last and the cell at 4.32 V, ABOVE_4V40 went high from 428
to 577 us. The loop starts as VREF arrives, and the pairs' charge then lifted
TAP440 by 39 mV while the tie still held REF440 on VREF, so the latch set high
during the hold and kept that state past the release at about 400 us, when
TAP440 was still 7 mV below REF440 and returning with the tap's own time
constant. Without the ties, a late VREF reached REF425 and REF440 only through
their 100 us networks and both the 4.10 and 4.32 V cases missed. The function
bench at tt, run on the first form of this repair (the timer also held empty
while dead was high, which delayed the release to about 450 us, and no 0.1 pF
on the release inverters), lost its operating point in the fast-mode fine-trip run of the
4.25 V comparator: Newton with gmin stepping now fails for the copy network
(nodes at VREF behind 30 MOhm) and for the qualified kick; in a single
operating point with the pin at 4.20 V in fast mode, starting guesses for the
new nodes cured each alone but not the two together, and in the bench the
transient fallback then stopped with "timestep too small". This third repair
is not in the design. Three recorded attempts have now failed, so the start-up
row stays in the pending list until the whole specification is built. What
the next design needs, from these runs: a comparator that does not store a
decision while its outputs are held (a latch reset or a forced state until
release), and starting guesses or a circuit whose new high-impedance nodes
Newton can find.

**The comparator inputs stay displaced for milliseconds after EN.** The channel
charge lifts TAP300 by up to 54 mV at the pin, and the sub-taps carry the same
error, because they divide from TAP300. It decays with TAP300's own time
constant (17.9 MOhm on 108 pF). With the first repair each input was within
1 mV at the pin 7.8 ms after EN at tt, 11.0 ms at the slow corner and 5.0 ms at
the fast corner. The start-up bench prints these as settle_300_us,
settle_425_us and settle_440_us.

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

**SPEED rising starved every tail.** The 23 fast-mode units of each channel had
their gates (184 um2) at 0 V in slow mode and were switched onto IB300, IB425
and IB440, which carry only 3 units of gate and 15 fF. At the slow corner with
the cell at 4.40 V, IB440 fell from 0.639 to 0.006 V, and the tail stayed under
1 % of its value for 11.6 us. SPEED falling turned both gate switches on at
once through the inverter's delay and starved the tail for about 3 us. The
fast-mode units now keep their gates on the reference, and one 4/0.45 um switch
grounds their common source (sf300, sf425, sf440) when SPEED is high. With a
single switch nothing can conduct out of turn, so the SPEED inverter is gone.
The switch drops under 1 mV at 0.8 uA, which in weak inversion costs under 3 %
of the fast-mode tail. In slow mode sf floats up to about 0.36 V at the fast
corner, where the units stop conducting. On the schematic a park 5 mV inside
the 4.40 V window at the fast corner then gave a SPEED kick of 1.197 mV, against
1.33 mV for the old switching.

**Shared mismatch draws.** The fast-mode units (m=23), xwide in the bias
(m=8) and the TAP300 MIM units (m=6 and m=9) were single instances with m=, so
each group drew one mismatch value and the netlist could not be compared with
the drawn bank device by device. Every unit is now its own instance.

Layout
------

**The kit's ntap1 cell broke the isolation rule.** The first n-tap ring around
the load arrays was four ntap1 strips. That cell draws nBuLay as well, and the
four nBuLay strips with the NWell formed the ring of an isolated PWell, which
the deck checks (nmosi.d, 24 markers). The taps are now drawn from Activ,
Cont and metal, with pSD over the substrate ties, and need no buried layer.

**pSD spacing at the ring corners and rail ends.** The substrate-tie rails
under the NMOS rows and the vertical strips of the p-tap ring came within
0.24 um of the ring's other pSD, against 0.31 um (pSD.b). Each rail now starts
0.6 um inside the ring, and the vertical strips stop 0.4 um short of the
horizontal ones, with Metal1 closing the ring.

**A pair-drain track coupled into TAP440.** In the first track order of the
pair rows the TAP track ran beside the db track, with 30.5 fF between them,
while the REF track ran beside VCAS. db follows the tail when SPEED moves it,
so the extracted bank put about 3 fC more into each tap than into its
reference, and the SPEED kick at 4.40 V rose from 1.197 to 1.669 mV at the fast
corner against 1.36 mV. Each input track now runs between VCAS and one pair
drain (da beside TAP, db beside REF, 34 fF each), and the kick came to
1.285 mV in the same run (a park 5 mV below the upper trip, case 3 of the
function bench, run alone).

**The drawn bank's wiring slowed every comparator.** In the first layout each
row of units had a Metal2 track per net across the whole row, and every net ran
out to a Metal3 spine at the bank's edge. Magic found about 200 fF on each latch
node, 100 fF on node x and 125 fF on each tail, and OUTA and OUTB ran side by
side over 100 fF. The step bench at tt gave 65.3 us in slow mode and 6.88 us in
fast mode on the extracted bank against 16.8 and 2.20 us on the schematic, and
94.98 us at ss, 3.6 V, 0 °C.

The bank is now drawn with each channel's nets inside the channel. The load and
tail units stand in columns with one Metal2 track per net up each column, the
drain track right over the drain contacts so that no stub crosses a gate, and a
Metal3 strap joins the columns. The output-stage mirrors e and f stand in the
load columns, the cascodes have a row of their own over the pairs, and nets that
join blocks climb on Metal4 risers within the channel. Only ports and rails
reach the spines. A load column holds the drains of one side, and its gate
track passes over gates of its own net only. The capacitance that Magic
extracts (``signoff extract``, summed over each node's capacitors) on the
high-impedance nodes of channel 300, where the other channels match within
0.1 fF:

==============  =============  =============
Node            Before (fF)    After (fF)
==============  =============  =============
OUTA            197.0          42.6
OUTB            216.8          42.4
x               101.4          4.9
xa              83.9           7.7
tail            126.5          39.2
da / db         79.7 / 62.3    19.4 / 20.1
OUTA to OUTB    102.5          4.6
==============  =============  =============

About 19 fF of the 42.6 fF on OUTA is the gate poly of the 15 units that OUTA
drives, where it runs past their channels (the PCell's 0.18 um end caps along
each 10 um gate, counted with Magic's own area and fringe coefficients). That
part is the same in any placement of these units, so the metal on each latch
node is about 24 fF. OUTA and OUTB now see the same neighbours: 4.6 fF to each
other, 2.1 and 2.5 fF to VSS, 1.2 and 1.3 fF to their own pair drain, 0.9 and
1.0 fF to VCAS. The step bench at tt on the extracted bank now gives 20.14 us
in slow mode and 2.555 us in fast mode (1.20 and 1.16 times the schematic),
and 28.03 and 3.235 us at ss, 3.6 V, 0 °C (``signoff sim`` of the step bench,
without samples).

**The extracted bank doubles the simulation time.** The drawn bank has 312
transistors against 146 in the first schematic, which had the 23 fast-mode
tail units as one instance with m=23, and the arrays carry 87 dummies.
A trip run at tt took 189 s against 98 s on the schematic, with the same number
of time points. A maximum time step of 10 us in the trip benches would have
halved that, but 3 of 30 mismatch samples of trip_fast at the slow corner then
stopped with "timestep too small" at node vdd, so the step stays at 5 us.

**The bank's dummies took a quarter of every run.** Each time point of a run
of the whole monitor is spent mostly in the PSP model of the 345 hv MOS
devices, and 93 of them, after Magic merged some, were dummies with every
terminal on one rail: the end of every unit column, the z slots and the ends of
the pair, cascode and output rows. A trip_fast run at tt (the deck that signoff
wrote, run by hand) took 31.8 s as extracted and 23.0 s with those 93 lines
taken out of the netlist, with every centre and hysteresis within 0.003 mV.
The dummies now form no device. A column's end and z slots are Activ islands
of the unit's outline, tied to their rail by a row of contacts, so the units
beside them keep the same diffusion and trench around them; a row's end
dummies are the unit's gate poly at the row's pitch on the trench, tied to the
rail, so the end units' gates are etched among neighbours like the inner ones.
The extracted bank now has 225 transistors, DRC is clean and LVS matches
(``signoff run signoff/bank.toml``), and the function bench at tt took 150 s
against 200 s. With the 40/2 um pairs as well, the clean-clone run of
``.ci/run`` at commit cc5e526 took 22.8 minutes and 131 CPU-minutes on 8 cores
(29.3 minutes and 174 CPU-minutes at commit 7ff2f4e), and 65.9 minutes pinned
to two cores.

**A faster trip ramp saves little.** The trip_slow bench at tt took 24.7 s
with its slow ramps at 8 mV/ms against 26.1 s at 4 mV/ms: the run's time goes
into the physical start (about 700 time points in the first 200 us) and its
nine latch flips (about 130 points each, at several times the cost of a quiet
point), not the ramps. The centres moved by under 0.1 mV, but the standing
hysteresis at 3.00 V went from 27.20 to 28.10 mV, so the mismatch samples
ramp at the bench's rates like the rest.

**The noise bench read devices inside the bank.** The extracted bank names its
devices X0 to X311 and its inner nets as instance_net (xo300_x), so the
bench's probes of the output inverters and the pair no longer resolved. It
now sets node x by its extracted name, reads each output at the fixture's load
inverter, and checks the reference current that the bias block feeds into the
bank in place of the tail current.

**The pair drains carried different wiring.** Both pair rows took their
Metal2 tracks in the same order (da, TAP, tail, REF, db), so da always had the
near track and db the far one, and Magic gave 12.7 fF on da against 14.7 fF on
db, and 3.16 fF from TAP to da against 3.58 fF from REF to db. The second row
now takes the tracks in the mirrored order, so each drain has one near and one
far track. The same extraction (``signoff run signoff/bank.toml``, channel 300)
gives 13.5 and 14.0 fF, and 3.28 and 3.47 fF. What is left comes from the
risers and the cascode row's tracks, whose lengths match (about 20.7 um of
Metal2 on each drain) but whose neighbours do not: db's riser stands 1 um from
OUTB's, and OUTA couples 0.51 fF into db against 0.03 fF from OUTB into da. The
step bench at tt then gave 18.68 and 2.327 us on the extracted bank against
15.72 and 2.022 us with ``--schematic``, 1.19 and 1.15 times.

Benches and simulation
----------------------

**The operating point failed to converge at some pin voltages.** The bias loop
has a dead state and each latch is bistable inside its window, and a run that
followed another sometimes failed all of gmin and source stepping. ngspice then
falls back to 10 us of transient, which leaves TAP300 (1.9 ms time constant)
up to 2 mV off and moved the measured trips by up to 5 mV. In the first full
run 22 to 48 of 90 trip runs gave no value at all. Starting every run from
VDD at 0 V instead showed the power-up kick above. Every bench now gives the
bias loop a ``.nodeset``, the options allow 500 DC iterations, and where
those still fail the operating point comes from 20 ms of
transient with the sources ramped over 1 ms (``optran 1 1 1 10u 20m 1m``), so
the taps settle before the run starts.

**Transients stopped with "timestep too small" at fast-mode latch flips.** It
struck at random flips with a maximum step of 20 us and depended on the
tolerances and the history of the run, always naming node vdd. We found no
single device behind it. A maximum step of 5 us with abstol 1e-14 A and chgtol
1e-17 C, which suit the circuit's nanoamp currents anyway, passed every
repeat we tried.

**A longer step needs a tighter truncation-error limit.** At 5 us the trip
runs took most of CI. A maximum step of 50 us moved every trip by less than
0.02 mV at tt, slow and fast, but 5 of 60 sampled trip runs at the slow corner
stopped with "timestep too small" at node vdd, each inside a latch flip that
ngspice had entered with a step of several microseconds. A 1 nF decoupling
capacitor on the bench supply, abstol 1e-12 A and trtol 3 each moved the
failures to other samples (7 of 26 runs, and 7 of about 40). With trtol 1 instead of 7,
ngspice shortens the step as soon as a latch starts to move, and all 62 runs
of both trip benches at the slow corner with 30 samples ran, with centres and
hysteresis within 0.02 mV of the 5 us runs. A trip run at tt now takes 58 s
against about 170 s. The function bench with 20 and 50 us steps and the
default trtol stopped the same way at the slow corner, and with trtol 1 it ran
slower than before, so it keeps its short steps.

**The trip benches still made CI 32 minutes long.** Each slow ramp started
20 mV on the near side of its threshold, where no trip lies: the lowest rising
trip seen over the corners and samples sits about 7 mV above its threshold (a
centre 6 mV low and half of a 26 mV hysteresis). The near side is now 12 mV,
which shortens every slow ramp from 65 to 57 mV, and KLU solves the trip
transients. The trip_slow run at tt took 33.5 s against 37.3 s, with every
centre and hysteresis within 3 uV, and the 31 trip_slow runs at the slow
corner with 30 samples all ran, with the same centres and spread as before.

**With the model bench CI took 40 minutes.** The whole run of commit c71c3a2
(``.ci/run`` on a clean clone) took 40.5 minutes: the monitor's benches 1845 s
and its three faults 395 s. The benches used 228 core-minutes, of which the
trip runs took 137, the function bench 36, the step bench 22, the model bench
13 and the start-up bench 13. Every trip of that run lay 7.6 to 32.2 mV beyond
its threshold, so the slow ramps now run from 6 mV before each threshold to
38 mV past it, which moved no trip by more than 0.03 mV at tt. The step bench
was held to 0.5 us steps in slow mode and 0.1 us in fast mode, which set
nearly every one of its 3500 to 12800 points a run; with 2 us and 0.5 us its
delays moved by less than 0.1 % at tt and a run takes 3 minutes instead of 7. The 12 ms start-up case at 4.55 V now takes
5 us steps, which moved its settling figures by 1.6 us. The function bench with its
ramps at 8 us steps, its fine-trip runs at 10 us, its parks at 5 us and its
edges at 1 us ran clean at the slow and fast corners but lost a transient
operating point at tt ("timestep too small"), so it keeps its steps. The two
sign-off configurations now run side by side, because the bank's alone left
five of the eight cores idle for nearly two minutes.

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

**The noise bench could not hold the latch at the slow corner.** At ss, 3.0 V,
0 °C Newton did not converge from the bench's nodesets, because node x of each
output stage, where two mirrored currents of a few nA meet, had none. At
4.25 V gmin stepping then settled in the low state. At 3.00 V and 4.40 V every
method failed, and after the transient fallback ``.noise`` solved its own
operating point with every source at 0 V, so the 3.1 and 4.6 V rms came from a
gain near zero. The bench now sets x to the rail of the intended state, and
the operating point converges directly at every corner. After each analysis
it reads the three outputs (at the load inverters), the bias loop current and
the reference fed into the bank back from the devices, with the gain from the cell to the latch at 1 Hz (1.1 to
1.6, refused below 0.5), and it prints ``noise_mv`` only when every threshold
passes. CI gave 0.408 mV at the slow corner on the extracted bank (commit
1a66082).

**The noise bench could not hold the latch 1 mV inside its trips.** The
specification asks for the noise at the trip point. A DC sweep of the cell from
outside each window found the trips to 0.1 mV, but just past a trip ngspice
restarted from the guesses of the state that had just vanished. Newton and
gmin stepping then failed and the sweep stopped, in 3 of 6 sweeps at the slow
corner and 1 of 6 at the fast corner. A ramp of 5 mV/ms tripped 3.35 mV past
the static trip at tt, too far for a point 1 mV inside. Even from the swept
solution, ``.noise`` settled in the other latch state in 4 of 18 cases. The
held state's gain from the cell to OUTA-OUTB at 1 Hz was 13.7 to 15.7 there,
while a wrong state gave 0.38 to 1.18, so a gain floor of 0.5 does not tell the
states apart and the outputs must be read back as well. Where the state held,
the noise was 0.19 to 0.39 mV rms.

The bench is now a Python command bench (``foycell_window/noise.py``) that runs
ngspice itself. Each sweep runs alone, from 40 mV on one side of its threshold,
outside the window, to 40 mV on the other, in 0.1 mV steps and with the
transient fallback off. Where the restart past the trip fails (2, 3 and 1 of
the 6 sweeps at tt, slow and fast), we let the sweep end there and take the
last point as the end of the state, once OUTB-OUTA shows the fold (its last
step at least twice its step 1 mV before, 11 to 130 times in our runs). A
second sweep from the same start stops 1 mV inside the trip, and ``wrnodev``
writes every node of that solution. The ``.noise`` deck gets all of them (209
nodes) as a ``.nodeset`` and runs Newton alone, with gmin and source stepping
and the transient fallback off. After the analysis the bench reads the pair and
diode load currents and OUTB-OUTA of all three channels, found in the netlist
by their connections, and compares them with the held sweep. They agreed to
within 0.1 mV and 0.1 % in every case, and the gain from the pin to OUTA-OUTB
was 13 to 15 at 1 Hz and never fell below 3 up to 10 kHz. Given the other
state's nodes, Newton held that state instead, at a gain of 1.19, so the
read-back and not the gain floor is what tells the states apart. The noise 1 mV
inside the trips was 0.19 to 0.40 mV rms, worst at the 4.40 V threshold in the
low state at the slow corner (0.396 mV), a little under the 0.408 mV of the old
point 5 mV above each threshold. Each corner takes about a minute.

**A faster trip ramp moved every trip outwards.** At tt a 6 mV/ms ramp moved
the slow-mode trips 1.7 to 2.1 mV and the fast-mode trips 0.5 to 0.7 mV away
from their thresholds against 2 mV/ms, while the centres stayed within 0.04 mV.
Each trip lags the pin by the rate times about 0.6 ms in slow mode and 0.18 ms
in fast mode. At 2.5 mV/ms the slow-mode trips still moved 0.32 mV. The
slow-mode bench stays at 2 mV/ms and the fast-mode bench ramps at 3.5 mV/ms
(0.27 mV at most). Both start their slow ramps 20 mV before the threshold, as a
trip lies about half the hysteresis beyond it, which saves 19 % and 50 % of a
run. A 1 uF cell behind 1 kOhm, moved by a current source, gave the same trips
as the ramped source within 0.13 mV at tt.

**The trip bench lost output edges at the fast corner.** It found the slow
ramps from the pin voltage, and the ladder's load step when an output switched
cut the ramp in two right at the edge. The slow stretches now come from the
cell's open-circuit voltage.

**The function bench lost a run at the sf_cold crossing.** In the park 5 mV
above the lower trip of the 4.25 V comparator, with the pin starting at
4.297 V, Newton, gmin stepping and source stepping all failed (sf, 3.0 V,
0 °C, schematic). The transient fallback then diverged to NaN on every node
and ngspice stopped with "timestep too small", so function_typical, function
and speed_toggle_kick had no value at that crossing. The circuit is not at fault. With source stepping left out, the
same run converges and ABOVE_4V25 stays high, as it must. With other optran
step sizes after a failed source stepping it converges instead with every tap
0.21 to 0.25 % low for the whole run, as if a leak of about 1e-12 S remained on
every node, and the latch then falls. Source stepping failed in all 99 of the
crossing runs that tried it and never found an operating point. With
``srcsteps=0`` in the [spice] options, the whole function bench ran clean at
sf_cold on the schematic (SPEED kick 0.7743 mV) and gave unchanged figures at
tt, slow and fast, and again on the extracted bank at sf_cold (SPEED kick
1.034 mV). On the extracted bank at tt, though, the transient fallback then
failed at its initial time point with "timestep too small" at node vdd in 3 of
22 function runs, so source stepping is on again (itl6=100) and the sf_cold
case is listed in ``signoff/pending``.

**No bench asks ngspice for the running monitor's operating point any more.**
With three latches on megohm taps and a bias loop that has a dead state, every
trip, step, function and supply run found its point only through ``optran``'s
20 ms transient, at 10 us steps and about 2000 time points a run. Every
transient bench now starts with VDD, VREF and EN at 0 V (``benches/start.inc``),
a point that Newton finds at once, and raises them with real edges, VDD at
10 us, VREF at 30 us and EN at 50 us. The monitor's own start-up circuit then
starts the bias loop, as on the chip. The start costs 1100 to 1500 time points,
mostly at the VDD and EN edges, and gentler edges (100 us ramps) saved no more
than 400. The pairs' start-up charge leaves TAP300 15 mV high at the pin 1 ms
after EN, 1.4 mV at 6 ms and 0.14 mV at 12 ms (trip bench at tt), so every bench
holds the cell still for 12 ms before its stimulus. The ``optran`` line is gone
from ``signoff/monitor.toml``. Without it the stability bench and the model
bench's bank runs lost their operating points at the slow corner (gmin and
source stepping failed), so each now gets a starting guess for every latch and
for node x of every output stage, and converges directly at tt, slow and fast.
The noise bench keeps its own sweeps and starting guesses.

**The physical start moved the figures little, and the step delays by up to 2 %.**
At tt, against the old benches with their ``optran`` points, every trip centre
stayed within 0.1 mV, the supply currents came to 0.2679 and 2.0708 uA
(0.2679 and 2.0705 before), the pin current to 65.268 nA (65.269), the bias
loop gain to -9.6434 dB (the same), the kick at a transition to 0.07287 mV
(0.07288) and the SPEED kick to 0.8559 mV (0.8552). The step delays came out
1.1 % shorter in slow mode (65.27 against 65.99 us) and 2.0 % shorter 5 us
after SPEED rises (6.884 against 7.025 us). The old runs started from a DC
point of steady slow mode, in which the fast-mode units' common source has
floated up, and the new ones step 13 and 15 ms after power-up. A first order of
the step bench's slots, which stepped in slow mode 1 ms after a fast-mode slot,
gave 2.7 % less, because the fast-mode units still conduct for a while after
SPEED falls, so slow mode now comes first. The hysteresis rows changed by
design (below).

**The physical start made the function bench a few long runs.** Its 22 runs,
each with its own operating point and 10 of them through ``optran``, took
700 s at tt. The ramps and the brown-out and hot-plug edges are now three runs
(``benches/function.sp``), and the SPEED-toggle parks moved to a bench of their
own (``benches/parks.sp``), which finds the fast-mode trips in one run and
parks each comparator four times in one run per comparator. Parks that used to
count against ``function`` now count against the project's own row
``speed_toggle_clean``. At tt the function bench took 153 s and gave the same
kick at a transition (0.07288 mV), and the parks gave the same SPEED kick at the
fast corner (1.263 mV).

**A latch flip costs about 350 time points.** Around each output edge ngspice
holds the step near 0.3 us for some 100 us of regeneration and output slewing,
so a trip run's cost is set by its flips and its start, not by its length. A
first two-rate trip bench that passed every band up and down at both rates had
twelve flips of its own and two more on the moves between bands, 14 in all,
and cost 7900 time points against 5900 for the old single-rate bench. The bench
now passes each band up and down at its rate and up again at twice the rate,
and every band ends above its threshold, so it has nine flips.

**The standing hysteresis from two ramp rates still holds some lag.** The
trip's lag grows more slowly than the ramp rate (about as rate^0.6 at tt in
slow mode), so a straight line through two rates leaves part of it in. At tt,
slow mode, 3.00 V, the standing hysteresis came to 27.2 mV from 2 and 4 mV/ms,
28.6 mV from 5 and 10 mV/ms and 30.4 mV from 10 and 20 mV/ms, against 25.2 mV
from the noise bench's DC sweeps and 29.1 mV on the old 2 mV/ms ramp. The
benches use 4 and 8 mV/ms in slow mode and 7 and 14 mV/ms in fast mode, where
the lag is a third as long. The falling trip takes the rising trip's lag,
since the centre moved by under 0.1 mV between the two rates.

**Fast-mode latch flips stop runs with "timestep too small" unless they are
entered with short steps.** In the sampled trip runs at the slow corner with
50 us steps, about one fast-mode latch flip in 300 stopped its run at node vdd,
whatever the charge tolerance (1e-17, 1e-15 and 1e-14 C each lost 1 or 2 runs
of 31) or the ramp rate (3.5 and 7 mV/ms as well as 7 and 14 mV/ms), and the
trapezoidal rule lost 4 of 31. A single failing run passed again with almost
any change (another gmin, abstol, supply resistor or solver), so only whole
sampled runs tell. At the slow corner slow mode ran all of 93 sampled runs at
50 us (three sets of 31), and fast mode all of 31 at 20 us, and the two
clean-clone runs of ``.ci/run`` that followed ran all 186 trip runs each. The
trip benches therefore take 20 us steps in fast
mode and 50 us in slow mode, and ngspice's default charge tolerance of 1e-14 C,
since the project's 1e-17 C held every flip to steps of a few hundred ns and
made a run 1.7 times as long, with every trip within 0.01 mV. At tt the trip
runs then took 33 and 41 s (slow and fast mode) against 34 s for the old
single-rate benches. The step and parks benches stopped at their first SPEED
edge with 1e-17 C, in the internal node of the REF440 filter's rhigh resistor
(tt), and take 1e-14 C and 20 us steps too. At 1e-17 C, 10 us steps did not
help, and 1 us SPEED edges let the step runs pass with 2.5 times the time
points. The function bench keeps 1e-17 C, with which it ran at tt, slow, fast and
sf_cold with 20 us steps on its ramps.

**Slow-mode trip runs at 100 us steps lost a run in 93.** The slow ramps held
the trip_slow runs to 50 us steps for a third of their time points. With 100 us
the run at tt took 3317 time points against 4440, its hysteresis moved by
0.014 mV at most and its centres not at all, and all 93 runs of the bench
finished. In two later clean-clone runs, though, one slow-corner sample each
(18 and 25) stopped with "timestep too small" at node vdd at a slow-mode flip,
and both finish with 50 us (and 70 us). The slow-mode runs are back at 50 us.

**Latch flips stopped trip runs at node vdd.** In the clean-clone run of
commit ae5b6d4, one of the 93 trip_fast runs (slow corner, sample 15) stopped
with "timestep too small" at node vdd as ABOVE_4V40 fell, with 20 us steps, as
about one fast-mode flip in 300 had before with 50 us steps. The bench's supply
was a source behind 10 ohm with nothing on the pin. With 100 pF of decoupling
on VDD the same run finished, but in the next clean-clone run (commit c1ecc44)
one trip_slow run (slow corner, sample 18) stopped the same way at a slow-mode
flip with 100 us steps. A larger transient iteration limit (itl4 = 50) did not
help. With 1 nF, as a supply pin's decoupling may well be, both runs finish
(as they do with 15 us and 50 us steps), and every bench that starts the monitor
through ``benches/start.inc`` has it now. A third slow-mode run stopped with
1 nF at 100 us steps (previous note).

**A ``.param`` named m broke ``save $keep``.** In the parks bench the
``save`` of a list held in a control variable gave "no data saved" as long as
the deck had a parameter m. The bench names no parameter m.

**The parks sat against the fast-mode trips.** Each SPEED-toggle park lay
5 mV inside a fast-mode trip, and the bench judged only the kick, so a park
could lie past the trip of the mode that SPEED entered. At the fast corner the
slow-mode window lies about 1.2 mV inside the fast-mode one. The parks bench
now finds the standing trips of both modes as the trip benches do, and parks
5 mV inside each, starting in the other mode, so that SPEED's first change
enters the mode whose trip the park is against. Each change is judged by the
distance left at the pin between the moved input and the trip of the mode
entered (``speed_toggle_margin``). The first version of the deck took the
falling trip's lag with the wrong sign, and the post caught it as three parks
1.8 to 2.3 mV off their targets. With the ladder of the ladder notes, one park
run at the slow corner stopped with "timestep too small" at a fast-mode latch
flip on a 60 mV move of the pin between parks, with 20 us steps and also with
the truncation-error limit at 7. The park runs now take 10 us steps and pass at
tt, slow and fast, at about 40 % more time points.

**A latched comparator's channel charge moves the taps at each SPEED change.**
At the fast corner a park 5 mV below the 4.40 V fast-mode rising trip came
0.42 mV past the slow-mode trip when SPEED fell. The kick at the 4.40 V input
is about 1.15 mV (4.2 mV at the pin) at every park, the centres included. A
scratch run with sense sources in the taps (fast corner, schematic, pin at
4.417 V) found 97 fC leaving the 3.00 V comparator's pair into TAP300 and
9 fC into TAP425 when SPEED fell, because those comparators are latched high
and all their tail runs in the TAP side. TAP300 jumped 1.22 mV, TAP425 and
TAP440 2.26 mV, REF440 only 1.24 mV, since VREF does not move. The REF filters
match a tap's own pair charge only. With the ladder's strip bodies split
between VSS and VBAT (ladder notes) the same park keeps 0.02 mV, so
``speed_toggle_margin`` is met with no room at the fast corner. The cure is
less channel charge in the pairs, which the start-up repair needs as well.

**The function bench's trip run stopped at a latch flip.** With the 12 pF
ladder, its fast-mode trip run at ss with cap bcs stopped with "timestep too
small" at node vdd at 74.7 ms, at a flip, with 20 us steps. With 10 us steps,
as the parks bench takes, all five corners ran, and the trips it found moved by
under 0.1 mV at every corner. The function bench's trip run now takes 10 us
steps.

**The outputs with 20 pF of supply decoupling.** Every transient bench that
starts through ``benches/start.inc``, and the start-up bench, feeds VDD from a
source behind 10 ohm with 1 nF on the pin, which is about 0.7 mm2 of MIM if it
is on the chip. With 20 pF (``signoff sim signoff/monitor.toml function startup
--corner tt --at cdec=20p``) the function bench was clean, with the same tap
error (0.697 mV) and landing delay (14.18 us) as with 1 nF. The start-up bench
gave the same 22 wrong-level edges as with 1 nF, each within 0.1 us of its time
there, and the same 749.95 us. Those edges are the start-up fault that
``signoff/pending`` lists, and the smaller decoupling added none.


Model
-----

**The step lag does not describe the ramps.** A first model moved each trip
outwards by the ramp rate times the lag fitted to the delay steps (t0 + tau,
about 60 to 80 us in slow mode at tt), and took the standing trips from the
bank's ramps at the trip benches' rates. Near its trip the comparator has its
highest gain and its slowest small-signal response, and the same bank ramped
at half the rate moved each trip by 0.6 to 0.75 ms times the rate, ten times
the step lag. The model bench now ramps the bank at both rates and takes the
standing trips and a ramp lag of their own from the pair of runs, while the
steps give t0 and tau for the delay and for the noise that the hour ramp sees.

**Equal load sizes do not remove the hysteresis.** With the cross-coupled loads
cut to the diode loads' 6 units (alpha = 1), the bank's standing hysteresis at
the pin fell from 29 to 41 mV to 4 to 5 mV at tt, and with 6 against 7
(alpha = 6/7) or with every cross-coupled unit wired as a diode it still came
to 0.9 and 1.5 to 2 mV, measured from ramps at two rates on the extracted bank.
The lagged input noise at the pin is about 0.08 mV rms, so the hour ramp of
the model switched once per crossing in every one of these cases. A load slip
therefore cannot be the model's planted fault. The fault is a slip at the top
level instead (the ladder's TAP425 and TAP440 ports in the wrong order), which
each block alone cannot show and which moved the centre error from 0.015 to
150 mV at tt.

**The noise sweeps needed the monitor's own trips.** The model bench takes its
noise spectra 1 mV below each rising trip, with the noise bench's sweeps. Those
sweep 40 mV either side of each threshold and check every latch against the
thermometer code, so a monitor whose outputs trip at the wrong threshold stopped
the bench before it printed a centre. The model bench now measures the whole
monitor's trips first, lays the noise sweeps about them, and checks only the
bias, the feeds and the gain (at least 1e-3 V/V from the pin to OUTA-OUTB) of
the state that .noise linearises.

**The step bench lost its reference at fs_cold.** At fs, 3.0 V, 0 °C, the
second step run found its operating point only through the transient
fallback, and the transient's own initial solution then settled in the
reference's zero-current state, from which the start-up circuit (which acts on
a supply ramp or on EN) did not restart it within 1.6 ms. An operating point
alone from the same deck found the running state. Not mended: the case is in
``signoff/pending`` and ``doc/crossings.rst``.

**A bench without a row does not run in CI.** The pins bench (VDD absent, the
pin at 0 V and 5.5 V) has no row, and ``signoff run`` ran none of it, so its
figures come from ``signoff sim`` at tt, slow and fast, as the datasheet says.

# foycell-window

foycell-window is a battery window monitor for a charger of thin-film lithium
micro-batteries on IHP SG13G2. It watches the cell pin and tells the charger
when the cell crosses 3.00 V (cell out of range), 4.25 V (constant current to
constant voltage) and 4.40 V (stop charging). It uses sg13_hv devices only,
runs from 3.0 to 3.6 V over 0 to 70 °C, and has no logic.

An rhigh ladder divides the pin so that each tap equals the 1.2 V reference
exactly at its threshold. Three identical comparators compare the taps with the
reference. Each is a cascoded NMOS pair with cross-coupled PMOS loads, and the
positive feedback of those loads sets the hysteresis. No transistor touches the
pin, so the ladder stays connected when the monitor is off.

```
 VBAT ──┬──── ladder: 935 rhigh units, 75 MOhm, compensated by MIM pairs ────┐
        │            TAP300        TAP425        TAP440                       VSS
 VREF ──┼──────────────┼──── RC ──────┼──── RC ──────┼       (REF425, REF440 matched
        │              │     REF425   │     REF440   │        to their sub-taps)
        │              ▼              ▼              ▼
        │     ┌──── bank: 3 x (comparator + output stage) + tail mirrors ────┐
 SPEED ───────│ tail 2 units (40 nA) slow, 25 units (0.5 uA) fast            │──► ABOVE_3V00
 EN ───┐      │                                                              │──► ABOVE_4V25
       ▼      └───────────────▲──────────────▲──────────────▲────────────────┘──► ABOVE_4V40
    bias: 20 nA beta multiplier, start-up, EN power-down ── IB300, IB425, IB440, VCAS
```

## Blocks

| Block | File | Contents |
|---|---|---|
| ladder | `cells/ladder.sp` | 935 rhigh units in 59 instances, taps at 374, 264 and 255 units. MIM pairs compensate TAP300 (45 and 63.6 pF) and each sub-tap, and REF425 and REF440 reach their comparators through an RC matched to their sub-taps. |
| bias | `cells/bias.sp` | Weak-inversion beta multiplier, I = UT ln(8)/R = 20 nA, with start-up, EN power-down, three 20 nA outputs and VCAS (1.6 V). |
| comparator | `cells/comparator.sp` | NMOS pair 80/4 um with cascodes, diode loads of 6 units and cross-coupled loads of 7 units (alpha = 7/6). |
| output_stage | `cells/output_stage.sp` | Mirrors of the diode loads into one rail-to-rail node, an inverter, and the EN pull-down. |
| bank | `cells/bank.sp` | Three comparators with output stages and tail mirrors (2 units in slow mode, 25 in fast mode, where SPEED grounds the sources of the 23 extra units). |
| monitor | `cells/monitor.sp` | The top level, with estimated wire loads. |

## Layout

The bank is drawn by `layout/bank.py`, a klayout.db script that places the
kit's SG13_dev transistor PCells one at a time (`make layout` writes
`build/layout/bank.gds`). Every bench of the monitor simulates the bank as
Magic extracts it from that GDS, with its capacitance, while the ladder and the
bias block stay schematics with their estimated wire loads. The three channels
are stacked, each as an NMOS region in a p-tap ring under a PMOS region in an
n-tap ring, and all of it sits in thick oxide.

| Group | Drawn as | Matching |
|---|---|---|
| Input pair | 8 fingers of 20/4 um in two rows | ABBA over BAAB, common centroid, a dummy at each row end |
| Cascodes | 4 fingers of 10/2 um in two rows | AB over BA, a dummy at each row end |
| Load units and output mirrors | 30 units of 1/10 um in 5 rows of 6 | 2D common centroid (diode, cross-coupled and mirror units of both sides centred to within 0.07 of a unit pitch), a dummy at each row end |
| Tail mirror | 26 units of 1/8 um and one inner dummy in 3 rows of 9 | Reference unit in the centre with the two slow-mode units above and below it, a dummy at each row end |
| Output stage NMOS, SPEED switch | 1/4 um mirror, short switches | Mirror pair between dummies, the 4 um SPEED switch between dummies |

Each device reaches horizontal Metal2 tracks above its row through Metal1
stubs, and the tracks of a net join on a vertical Metal3 spine at the right.
VDD, VSS, SPEED, EN, ENB and VCAS run on spines through every channel. Each
NMOS row sits on its own substrate-tie rail, so every NMOS is within a few um
of a tie. The ports are labelled on Metal3. The bank is 118 by 365 um
(43,136 um2, the bank.area_um2 figure of `signoff run signoff/bank.toml`).

![The drawn bank, channel 300 at the bottom](doc/figures/bank_layout.png)

`signoff/bank.toml` judges the drawn bank alone: the kit's KLayout DRC deck,
LVS by Magic and netgen, and the `bank_function` bench, in which the extracted
bank and the bias block switch cleanly on ramps at each tap, fed through the
ladder's Thevenin impedance.

## Pins

| Pin | Range | Function |
|---|---|---|
| VBAT | 0 to 5.5 V | Cell pin. Only the ladder and its capacitors connect to it. |
| VREF | 1.2 V | Reference from the chip's bandgap. It must be valid before EN rises. |
| VDD, VSS | 3.0 to 3.6 V | Supply |
| EN | VDD logic | 1 runs the monitor. With 0 the supply current is leakage and every output is low. |
| SPEED | VDD logic | 0 is slow mode (nanopower tracking), 1 is fast mode (brown-out detection). It may change at any time. |
| ABOVE_3V00, ABOVE_4V25, ABOVE_4V40 | VDD logic | High while VBAT is above that window. Together they form a thermometer code. |

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated by
`signoff run signoff/monitor.toml` as `.ci/run` ran it on a clean clone of commit
5bd4ffd. It covers the tt, slow (ss, 3.0 V, 0 °C, wcs) and fast (ff, 3.6 V,
70 °C, bcs) corners, and the centre rows add 30 fixed-seed mismatch samples at
each corner, taken as the mean ± 3 sigma. The noise figures at tt and fast are
what the noise bench printed in that run, and the noise row is still open at
the slow corner. The verdict of that run is SIGNOFF OPEN.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Clean thermometer transitions, typical (function_typical) | 1 | 1 | tt | met |
| Clean thermometer transitions (function) | 1 | 1 | every corner | met |
| Window centre 3.00 V, slow / fast mode | 3.000 ± 0.035 V | 2.9931 / 2.9929 V | fast, 3 sigma | met |
| Window centre 4.25 V, slow / fast mode | 4.250 ± 0.035 V | 4.2357 / 4.2365 V | slow, 3 sigma | met |
| Window centre 4.40 V, slow / fast mode | 4.400 ± 0.035 V | 4.3839 / 4.3849 V | slow, 3 sigma | met |
| Hysteresis 3.00 V, slow / fast mode | 15 to 60 mV | 26.3 / 25.0 mV | slow | met |
| Hysteresis 4.25 V, slow / fast mode | 15 to 60 mV | 42.3 / 44.0 mV | fast | met |
| Hysteresis 4.40 V, slow / fast mode | 15 to 60 mV | 43.7 / 45.5 mV | fast | met |
| Noise, 1 Hz to 100 kHz, slow mode (.noise estimate) | 2 mV rms | 0.37 mV (tt), 0.33 mV (fast) | slow not measured | open |
| Delay, ±100 mV step, fast mode | 20 us (stretch 10 us) | 2.71 us | slow | met |
| Delay, ±100 mV step, slow mode | 100 us | 23.5 us | slow | met |
| Supply current, slow mode, 3.3 V, 27 °C | 1 uA | 0.360 uA | fast | met |
| Supply current, fast mode, 3.3 V, 27 °C | 12 uA | 2.80 uA | fast | met |
| Battery-pin current, 4.4 V, 70 °C | 100 nA | 87.0 nA | fast | met |
| Start-up to a running reference and valid outputs | 500 us | 368 us | slow | met |
| Peak loop gain of the bias loop | -3 dB | -9.62 dB | fast | met |
| Input move after a SPEED change (project row) | 1.36 mV | 1.33 mV | fast | met |
| Transitions per crossing, one-hour ramp (model) | 1 |  |  | model not built |
| Model centres against the transistors | 5 mV |  |  | model not built |

Typical values at tt from the same run: window centres within 0.1 mV of their
targets, hysteresis 27.6, 38.5 and 39.9 mV in slow mode (trip_slow), and
0.27 uA from VDD in slow mode and 2.1 uA in fast mode (supply). The battery
bench gave 65 nA into the pin at 4.4 V and 70 °C at tt in
`signoff sim signoff/monitor.toml battery --corner tt`, which the sign-off run
does not make, since that row holds at the fast corner only.

## Using it

The blocks are hand-written SPICE subcircuits in `cells/`, one block a file,
and `cells/monitor.sp` connects them. The testbenches in `benches/` are plain
ngspice decks of the whole monitor, and `foycell_window/post.py` turns what
they write into figures. Two commands cover the usual work:

```
make layout   # the bank's GDS
make sim      # every bench once at the typical corner, without mismatch
make check    # unit tests, the open items, the layout, then the whole sign-off
make crossings  # the shorter benches at eight corner crossings, outside CI
```

`make check` is what CI runs. It needs the following on the machine:

- `signoff`, the project's sign-off tool, which runs the benches at every corner
  and mismatch sample and holds each figure to the specification. Its last
  line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with the kit's PCell library (SG13_dev), and Magic and netgen, which
  `signoff` uses to extract and match the drawn bank.
- Python 3 with numpy and pytest (`.ci/run` installs them).

## Open items

`signoff/pending` lists every figure not met yet and every part of the
specification not built yet. Today that is the start-up row (outputs go to the
wrong level for up to a few hundred microseconds after power-up, EN or a late
VREF), the noise measured 1 mV inside each trip rather than 5 mV above each
threshold, the function bench's operating point at the sf, 3.0 V, 0 °C
crossing, the Python model and its two rows, the model fault, the datasheet
and the fourth threshold. The corner crossings are in `doc/crossings.rst`. The
design notes (`doc/design_notes.rst`) keep each design failure met so far, and
the design review (`doc/design_review.rst`) keeps the faults found in the plan
and in later reviews with the runs that cover them.

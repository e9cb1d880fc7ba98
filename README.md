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
| ladder | `cells/ladder.sp` | 935 rhigh units in 59 instances, taps at 374, 264 and 255 units. MIM pairs divide TAP300 (45 and 62 pF) and each sub-tap (12 pF) at the resistor ratios, with the bottom plates' parasitics as cparasitic. Half the strips lie over a well on VBAT so that their body capacitance divides like the string, shorted strips over the same well balance the loads that have no MIM corner, and REF425 and REF440 reach their comparators through an RC matched to their sub-taps. The wells' junction to the substrate is in the netlist. |
| bias | `cells/bias.sp` | Weak-inversion beta multiplier, I = UT ln(8)/R = 20 nA, with start-up, EN power-down, three 20 nA outputs and VCAS (1.6 V). |
| comparator | `cells/comparator.sp` | NMOS pair 40/2 um with cascodes, diode loads of 6 units and cross-coupled loads of 7 units (alpha = 7/6). |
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
| Input pair | 8 fingers of 10/2 um in two rows | ABBA over BAAB, common centroid, a dummy gate at each row end, the second row's tracks in the mirrored order so that each pair drain has one near and one far track |
| Cascodes | 4 fingers of 10/2 um in a row over the pairs | AABB, mirrored about the middle, a dummy gate at each end |
| Load units and output mirrors | 30 units of 1/10 um in 4 columns of 9, with 4 inner dummy islands | Side B's two columns mirror side A's about the middle (diode, cross-coupled and mirror units alike), a dummy island at each column end |
| Tail mirror | 26 units of 1/8 um and one inner dummy island in 3 columns of 9 | Reference unit in the centre with the two slow-mode units above and below it, a dummy island at each column end |
| Output stage NMOS, SPEED switch | 1/4 um mirror, short switches | Mirror pair beside a dummy gate, the 4 um SPEED switch between dummy gates |

The load and tail units stand in columns. Each net of a column has a vertical
Metal2 track, the drains of a column share one track right over their
contacts, and each gate track passes over gates of its own net only, so no
stub of one latch node crosses the other's gates. Metal3 straps join the
columns, and nets that join blocks of a channel climb on Metal4 risers inside
the channel. Only ports and rails reach the Metal4 spines at the right, where
the ports are labelled. Each latch node carries about 24 fF of metal, node x
5 fF and the tail 28 fF (design notes). No dummy forms a transistor: a
column's dummies are Activ islands of the unit's outline tied to the rail, and
a row's are the unit's gate poly on the trench, so the extracted bank holds
only the 225 working transistors, which makes every run of the monitor about a
quarter faster. Each NMOS row and column sits on
substrate-tie rails, so every NMOS is within a few um of a tie. The bank is 58
by 363 um (21,179 um2, the bank.area_um2 figure of `signoff run
signoff/bank.toml`).

![The drawn bank, channel 300 at the bottom](doc/figures/bank_layout.png)

`signoff/bank.toml` judges the drawn bank alone: the kit's KLayout DRC deck,
LVS by Magic and netgen, and the `bank_function` bench, in which the extracted
bank and the bias block switch cleanly on ramps at each tap, fed through the
ladder's Thevenin impedance.

## Pins

| Pin | Range | Function |
|---|---|---|
| VBAT | 0 to 5.5 V | Cell pin. The ladder, its capacitors and the n-wells under its strips (about 2.4 pF of junction to the substrate at 0 V) connect to it. |
| VREF | 1.2 V | Reference from the chip's bandgap. It must be valid before EN rises. |
| VDD, VSS | 3.0 to 3.6 V | Supply |
| EN | VDD logic | 1 runs the monitor. With 0 the supply current is leakage and every output is low. |
| SPEED | VDD logic | 0 is slow mode (nanopower tracking), 1 is fast mode (brown-out detection). It may change at any time. |
| ABOVE_3V00, ABOVE_4V25, ABOVE_4V40 | VDD logic | High while VBAT is above that window. Together they form a thermometer code. |

## Results

Every figure below comes from `signoff run signoff/monitor.toml` as `.ci/run`
ran it on a clean clone of commit d30789c beside a copy of `shared/`, with an
empty HOME. Each row except the two model rows is measured on the whole monitor
with the bank as extracted from its layout (capacitance only) and the ladder and
the bias block as schematics with their estimated wire loads, plate parasitics
and well junction, which signoff's status words call "the schematic"; the
hour-ramp and agreement rows are figures of the Python model, fitted by the
model bench at the same corner. The run covers the tt, slow (ss, 3.0 V, 0 °C,
wcs) and fast (ff, 3.6 V, 70 °C, bcs) corners, the delay rows also at ss,
3.6 V, 0 °C, and the centre and edge rows add 30 fixed-seed mismatch samples at
each corner, the centres taken as the mean ± 3 sigma. Every transient bench
starts the monitor from VDD at 0 V. The hysteresis comes from ramps at two rates
and still holds about 2 to 3 mV of ramp lag in slow mode. The noise is a .noise
estimate 1 mV inside each trip in both latch states. The verdicts were SIGNOFF
PASS for the bank and SIGNOFF OPEN for the monitor, whose start-up row and four
2.00 V rows (that threshold is not built yet) are missed and listed in
`signoff/pending`. The three planted monitor faults and the layout fault were
caught. The two large-move rows of the project's own (`tap_settling`,
`landing_delay`) are met, and `make crossings` meets them with the capacitor
corner crossed against the MOS corner too (`doc/crossings.rst`). The datasheet
(`doc/datasheet.rst`) gives min, typ and max of every row.

| Run of `.ci/run` | Wall time | User CPU time |
|---|---|---|
| 8 cores, commit d30789c (ladder divided by MIM alone, plate parasitics and wells, 12 pF sub-taps, mirrored pair rows) | 19.5 min (monitor rows 14.5 min, its faults 4.8 min) | 113 min |
| 8 cores, commit 5c10392 (documents and ladder comments since 07040b0, same benches, same verdicts and table) | 22.4 min | 129 min |
| 8 cores, commit 53f9cca (this table's row for 5c10392 since then, same benches, same verdicts and table) | 23.1 min | 135 min |
| 8 cores, commit 6eefffd (documents and the trip cell's comment since 3450b11, same benches, same verdicts and table), on a machine that took 2.2 times the user CPU time of 53f9cca's run for the same runs: over the 30-minute and 200-CPU-minute budget | 48.9 min | 293 min |
| 8 cores, commit 07040b0 (documents since d30789c, same benches, same verdicts and table) | 19.7 min (monitor rows 14.6 min, its faults 5.0 min) | 113 min |
| 2 cores (`taskset -c 0,1`), commit 07040b0, with scratch simulations on the other six cores for about its first 15 minutes | 72.1 min (monitor rows 63.7 min, its faults 8.3 min) | 134 min |
| 8 cores, commit e35f484 (documents since cc5e526, same benches, same verdicts and table) | 19.8 min (monitor rows 14.7 min, its faults 5.1 min) | 115 min |
| 8 cores, commit cc5e526 (dummies that form no device, 40/2 um pairs) | 22.8 min (monitor rows 17.1 min, its faults 5.7 min) | 131 min |
| 2 cores (`taskset -c 0,1`), commit cc5e526, with other simulations on the other six cores for most of the run | 65.9 min (monitor rows 57.8 min, its faults 7.9 min) | 122 min |
| 8 cores, commit 7ff2f4e (bank redrawn, ladder bodies split, parks in both modes, function landings) | 29.3 min (monitor rows 22.1 min, its faults 7.1 min) | 174 min |
| 8 cores, commit 1b18233 | 24.4 min (monitor rows 18.0 min, its faults 6.3 min) | 151 min |
| 8 cores, commit 26b3b3f (documents since 1b18233, same benches, same verdicts) | 23.8 min | 147 min |
| 2 cores (`taskset -c 0,1`), commit 1b18233, with `make crossings` and `make plots` running on the other six cores for its first 45 minutes | 78.1 min (monitor rows 68.2 min, its faults 9.8 min) | 145 min |
| 8 cores, commit be8cb80 (function ramps at 10 us steps, tests before the sign-off) | 32.0 min | 180 min |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status (signoff's words; the bank is extracted) |
|---|---|---|---|---|---|---|---|
| One clean thermometer transition per threshold, ramp up and down, both modes (typical) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| One clean thermometer transition per threshold, ramp up and down, both modes | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Window centre, 3.00 V threshold, slow mode | at least 2.965, at most 3.035 | 2.9883 | V | slow, 3sigma of 30 samples | 2.9883 | 3.0112 | met on the schematic |
| Window centre, 4.25 V threshold, slow mode | at least 4.215, at most 4.285 | 4.2282 | V | slow, 3sigma of 30 samples | 4.2282 | 4.2691 | met on the schematic |
| Window centre, 4.40 V threshold, slow mode | at least 4.365, at most 4.435 | 4.4159 | V | slow, 3sigma of 30 samples | 4.3858 | 4.4159 | met on the schematic |
| Window centre, 3.00 V threshold, fast mode | at least 2.965, at most 3.035 | 2.9887 | V | slow, 3sigma of 30 samples | 2.9887 | 3.011 | met on the schematic |
| Window centre, 4.25 V threshold, fast mode | at least 4.215, at most 4.285 | 4.2288 | V | slow, 3sigma of 30 samples | 4.2288 | 4.2684 | met on the schematic |
| Window centre, 4.40 V threshold, fast mode | at least 4.365, at most 4.435 | 4.4159 | V | fast, 3sigma of 30 samples | 4.386 | 4.4159 | met on the schematic |
| Window centre, 2.00 V threshold, slow mode | at least 1.965, at most 2.035 |  | V |  |  |  | not measured |
| Window centre, 2.00 V threshold, fast mode | at least 1.965, at most 2.035 |  | V |  |  |  | not measured |
| Hysteresis, 3.00 V threshold, slow mode | at least 15, at most 60 | 25.626 | mV | slow | 25.626 | 29.668 | met on the schematic |
| Hysteresis, 4.25 V threshold, slow mode | at least 15, at most 60 | 41.68 | mV | fast | 35.653 | 41.68 | met on the schematic |
| Hysteresis, 4.40 V threshold, slow mode | at least 15, at most 60 | 43.118 | mV | fast | 36.894 | 43.118 | met on the schematic |
| Hysteresis, 3.00 V threshold, fast mode | at least 15, at most 60 | 24.786 | mV | slow | 24.786 | 30.904 | met on the schematic |
| Hysteresis, 4.25 V threshold, fast mode | at least 15, at most 60 | 43.693 | mV | fast | 34.912 | 43.693 | met on the schematic |
| Hysteresis, 4.40 V threshold, fast mode | at least 15, at most 60 | 45.201 | mV | fast | 36.248 | 45.201 | met on the schematic |
| Hysteresis, 2.00 V threshold, slow mode | at least 15, at most 60 |  | mV |  |  |  | not measured |
| Hysteresis, 2.00 V threshold, fast mode | at least 15, at most 60 |  | mV |  |  |  | not measured |
| Battery-referred rms noise, 1 Hz to 100 kHz, slow mode (.noise estimate) | at most 2 | 0.37088 | mV | slow | 0.29598 | 0.37088 | met on the schematic |
| Battery-referred rms noise, stretch | at most 1 | 0.37088 | mV | slow | 0.29598 | 0.37088 | met on the schematic (stretch) |
| Delay, +-100 mV battery step, fast mode | at most 20 | 3.0494 | us | slow | 1.6827 | 3.0494 | met on the schematic |
| Delay, +-100 mV battery step, slow mode | at most 100 | 26.554 | us | slow | 11.591 | 26.554 | met on the schematic |
| Delay, fast mode, stretch | at most 10 | 3.0494 | us | slow | 1.6827 | 3.0494 | met on the schematic (stretch) |
| Delay, +-100 mV battery step, fast mode, ss, 3.6 V, 0 C | at most 20 | 3.0544 | us | slow vdd=3.6 | 3.0544 | 3.0544 | met on the schematic |
| Delay, +-100 mV battery step, slow mode, ss, 3.6 V, 0 C | at most 100 | 26.672 | us | slow vdd=3.6 | 26.672 | 26.672 | met on the schematic |
| Supply current, slow mode, 3.3 V, 27 C | at most 1 | 0.3604 | uA | fast temp=27 vdd=3.3 | 0.21307 | 0.3604 | met on the schematic |
| Supply current, fast mode, 3.3 V, 27 C | at most 12 | 2.7855 | uA | fast temp=27 vdd=3.3 | 1.6472 | 2.7855 | met on the schematic |
| Battery-pin current at 4.4 V, 70 C, fast resistor corner | at most 100 | 87.1 | nA | fast temp=70 | 87.1 | 87.1 | met on the schematic |
| Supply or enable rising to a running reference and valid outputs | at most 500 | 806.55 | us | fast | 749.95 | 806.55 | missed on the schematic |
| Peak loop gain of the self-biased reference loop | at most -3 | -9.6153 | dB | fast | -9.663 | -9.6153 | met on the schematic |
| Output transitions per threshold crossing, one-hour 5 mV/min ramp with noise (model) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model trip centres against the transistors | at most 5 | 0.0364 | mV | slow | 0.0174 | 0.0364 | met on the schematic |
| Largest tap error, at the pin, 20 us after each of the function bench's pin steps, fast mode | at most 2 | 1.46 | mV | fast | 0.697 | 1.46 | met on the schematic |
| Delay of the output whose trip the pin lands 10 mV past after a large move, fast mode | at most 20 | 17.75 | us | slow | 11.05 | 17.75 | met on the schematic |
| No output moves when SPEED changes with the cell parked in a window or 5 mV inside a trip of the mode entered | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Least distance left at the pin between a parked comparator's input and the trip of the mode entered, after a SPEED change | at least 0 | 2.337 | mV | slow | 2.337 | 3.462 | met on the schematic |
| Largest move of a parked comparator's input after a SPEED change | at most 1.36 | 0.6635 | mV | slow | 0.3821 | 0.6635 | met on the schematic |
| Most edges of one output on one slow crossing of its threshold, slow mode | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| Most edges of one output on one slow crossing of its threshold, fast mode | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| Most edges of one output after one +-100 mV pin step, both modes and 5 us after SPEED rises | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Bias reference running at the end of every start-up case | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

## Using it

The blocks are hand-written SPICE subcircuits in `cells/`, one block a file,
and `cells/monitor.sp` connects them. The testbenches in `benches/` are plain
ngspice decks of the whole monitor, and `foycell_window/post.py` turns what
they write into figures. Every transient bench starts the monitor as the chip
does, with VDD, VREF and EN at 0 V at t = 0 (`benches/start.inc`), and holds the
cell still for 12 ms, until the outputs are valid and the taps have settled,
before its stimulus. No bench asks ngspice for the running monitor's operating
point. The noise and model benches are Python command benches
(`foycell_window/noise.py`, `foycell_window/model_bench.py`) that write and run
their own decks, from DC sweeps and starting guesses. The usual commands:

```
make layout     # the bank's GDS
make sim        # every bench once at the typical corner, without mismatch
make check      # the open items, the layout, then the unit tests beside the whole sign-off
make crossings  # the shorter benches at the twelve corner crossings, and the function bench with the capacitor corner crossed, outside CI
make plots      # the datasheet's typical curves, outside CI
```

`make check` is what CI runs. It needs the following on the machine:

- `signoff`, the project's sign-off tool, which runs the benches at every corner
  and mismatch sample and holds each figure to the specification. Its last
  line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with the kit's PCell library (SG13_dev), and Magic and netgen, which
  `signoff` uses to extract and match the drawn bank.
- Python 3 with numpy, scipy and pytest (`.ci/run` installs them), and
  matplotlib for `make plots`.

## Model

`foycell_window/model.py` describes each threshold by its tap ratio, the
comparator's offset and hysteresis at its input, a ramp lag, a step lag and an
input noise spectrum (thermal plus 1/f). The model bench fits every parameter
from its own block runs at each corner (the ladder alone, and the bank with
the bias block fed through the taps' Thevenin impedance), takes the noise from
.noise at each trip of the whole monitor, and checks the model's centres
against a trip run of the whole monitor. The model then runs what no
transistor bench can: a one-hour creep of the cell at 5 mV/min with noise. The
datasheet (`doc/datasheet.rst`) gives the characteristics, the typical curves
and application notes.

## Open items

`signoff/pending` lists every figure not met yet and every part of the
specification not built yet. Today that is the start-up row (outputs go to the
wrong level for up to about 0.8 ms after power-up, EN or a late
VREF; three recorded repairs failed) and the fourth threshold with its four
rows. The large-move rows rest on the kit's rhigh body capacitance for the
ladder's balance strips, and a 20 % error in it would miss both (design
notes). The corner crossings are in `doc/crossings.rst`. The design notes
(`doc/design_notes.rst`) keep each design failure met so far, and the design
review (`doc/design_review.rst`) keeps the faults found in the plan and in
later reviews with the runs that cover them.

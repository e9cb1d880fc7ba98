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
| bank | `cells/bank.sp` | Three comparators with output stages and tail mirrors (2 units in slow mode, 25 in fast mode). |
| monitor | `cells/monitor.sp` | The top level, with estimated wire loads. |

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

RESULTS_TABLE

## Using it

The blocks are hand-written SPICE subcircuits in `cells/`, one block a file,
and `cells/monitor.sp` connects them. The testbenches in `benches/` are plain
ngspice decks of the whole monitor, and `foycell_window/post.py` turns what
they write into figures. Two commands cover the usual work:

```
make sim      # every bench once at the typical corner, without mismatch
make check    # unit tests, the open items, then the whole sign-off
```

`make check` is what CI runs. It needs the following on the machine:

- `signoff`, the project's sign-off tool, which runs the benches at every corner
  and mismatch sample and holds each figure to the specification. Its last
  line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with numpy and pytest (`.ci/run` installs them).

## Open items

`signoff/pending` lists every figure not met yet and every part of the
specification not built yet: the Python model and its two rows, the bank's
layout, the planted layout and model faults, the datasheet and the fourth
threshold. The design notes (`doc/design_notes.rst`) keep each design failure
met so far, and the design review (`doc/design_review.rst`) keeps the faults
found in the plan with the runs that cover them.

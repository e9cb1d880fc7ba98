foycell-window datasheet
========================

foycell-window watches the pin of a thin-film lithium micro-battery and tells
its charger where the cell sits against three thresholds: 3.00 V (cell out of
range), 4.25 V (constant current to constant voltage) and 4.40 V (stop
charging). Each output has its own hysteresis, so a cell that creeps across a
threshold for tens of minutes switches its output exactly once. The IP uses
sg13_hv devices of IHP SG13G2 only, runs from 3.0 to 3.6 V over 0 to 70 °C, is
continuous-time and has no logic.

An rhigh ladder of 935 equal units (75 MOhm at 27 °C) divides the pin so that
each tap equals the 1.2 V reference exactly at its threshold. MIM pairs that
divide at the resistor ratios make each tap follow a step of the pin at once,
at every capacitor corner, and half the strips lie over a well tied to the
pin, so that the string's own capacitance divides like its resistors and draws
no settling current through it. Three identical
comparators compare the taps with the reference. Each is a cascoded NMOS pair
in weak inversion with cross-coupled PMOS loads, and the loads' positive
feedback (alpha = 7/6) sets the hysteresis. A 20 nA beta multiplier biases the
bank, and SPEED sets each comparator's tail to 40 nA (slow mode) or 0.5 uA
(fast mode). No transistor touches the pin, so the ladder stays connected when
the monitor is off.

::

   VBAT ──┬── ladder: 935 rhigh units, MIM-compensated ──────────────┐
          │        TAP300          TAP425          TAP440            VSS
   VREF ──┼──────────┼───── RC ──────┼───── RC ──────┼     (REF425, REF440)
          │          ▼               ▼               ▼
          │   ┌── bank: 3 x (comparator + output stage) + tail mirrors ──┐
   SPEED ─────│  tail 40 nA (slow) or 0.5 uA (fast)                       │──► ABOVE_3V00
   EN ───┐    │                                                           │──► ABOVE_4V25
         ▼    └─────────▲───────────────▲───────────────▲─────────────────┘──► ABOVE_4V40
      bias: 20 nA beta multiplier, start-up, EN power-down ── IB300, IB425, IB440, VCAS

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Pin
     - Range
     - Function
   * - VBAT
     - 0 to 5.5 V
     - Cell pin. The ladder, its capacitors and the n-wells under its strips
       connect to it, the wells with a junction to the substrate of about
       2.4 pF at 0 V.
   * - VREF
     - 1.2 V
     - Reference from the chip's bandgap. It must be valid before EN rises.
   * - VDD, VSS
     - 3.0 to 3.6 V
     - Supply.
   * - EN
     - VDD logic
     - High runs the monitor. Low leaves leakage only and holds every output
       low.
   * - SPEED
     - VDD logic
     - Low selects slow mode (nanopower tracking), high selects fast mode
       (brown-out detection). It may change at any time.
   * - ABOVE_3V00, ABOVE_4V25, ABOVE_4V40
     - VDD logic
     - High while VBAT is above that window. Together they form a
       thermometer code. Each may drive one hv inverter and 20 fF of wire.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - °C
   * - VREF (valid before EN)
     -
     - 1.2
     -
     - V
   * - VREF source impedance (as simulated)
     -
     - 10
     -
     - kOhm
   * - VDD source impedance (as simulated)
     -
     - 10
     -
     - Ohm
   * - VDD decoupling at the pin (as simulated)
     - 20 p
     - 1 n
     -
     - F
   * - Cell pin VBAT
     - 0
     -
     - 5.5
     - V

Electrical characteristics
--------------------------

The figures below come from ``signoff run signoff/monitor.toml`` at the tt, slow
(ss, 3.0 V, 0 °C, wcs passives) and fast (ff, 3.6 V, 70 °C, bcs passives)
corners. "Extracted bank" marks a run of the whole monitor with the comparator
bank as extracted from its layout (capacitance only) and the ladder and the
bias block as schematics with their estimated wire loads; "model" marks a
figure of the Python model, whose parameters come from the model bench's own
block runs at the same corner. Min and max are taken over the three corners,
and for the window centres over the mean ± 3 sigma of 30 fixed-seed mismatch
samples at each corner; typ is the tt run without mismatch. The last column
names the row of ``signoff/monitor.limits.toml`` or the bench and figure.
Supply current is taken at 3.3 V and 27 °C at every corner, and the pin current
at 70 °C. Every bench feeds VDD from a source behind 10 ohm with 1 nF on the
pin, except the pin-current and pins benches, which have no decoupling. With
20 pF at tt the function and start-up benches gave the same outputs (design
notes). The hysteresis comes from the trip benches: they pass each threshold
up at two rates (4 and 8 mV/ms in slow mode, 7 and 14 mV/ms in fast mode) and
remove the ramp's lag as linear in the rate. The lag grows more slowly than the
rate, so about 2 to 3 mV of it remains in slow mode, and a creeping cell sees
that much less than the table gives. The DC trips of the noise bench give
25.2 mV at 3.00 V at tt, against 27.2 mV from ramps at 2 and 4 mV/ms (design
notes).

.. include:: characteristics.rst

The hysteresis depends on the load ratio alpha (1 % of alpha moves it by
about 6.5 %), so its spread over mismatch matters as much as its corners.
Over the 30 mismatch samples at tt it ran from 23.6 to 31.6 mV (3.00 V), 29.4
to 41.8 mV (4.25 V) and 32.5 to 47.1 mV (4.40 V) in slow mode, and from 25.3 to
29.5, 33.8 to 40.4 and 36.1 to 43.7 mV in fast mode (the sampled trip_slow and
trip_fast runs of the sign-off run named above), with one sigma of 0.90 to 3.11
mV.

Typical curves
--------------

Every curve below is made by ``make plots``, which runs the benches it names
with ``signoff sim`` at tt (typical MOS and passives, 3.3 V, 27 °C unless the
curve sweeps it), on the extracted bank with the ladder and the bias block as
schematics, and then draws the PNGs with ``foycell_window/plots.py``. The
PNGs here were made from the netlists of commit d30789c (ladder divided by MIM
alone, 12 pF sub-tap pairs), the same as the clean-clone run whose figures the
tables give.

.. figure:: plots/trips_temperature.png

   Rising and falling trips and their hysteresis against temperature, both
   modes (trip_slow and trip_fast at 0, 27 and 70 °C, no mismatch). The
   hysteresis follows UT and grows by about 20 % from 0 to 70 °C.

.. figure:: plots/centre_spread.png

   Spread of the window centres over 30 fixed-seed mismatch samples at tt,
   both modes (trip_slow and trip_fast). The lines mark the ±35 mV limit.

.. figure:: plots/supply_vdd.png

   Supply current, ladder excluded, in the worst of the four output states
   against VDD at 27 °C (supply).

.. figure:: plots/delay_overdrive.png

   Delay against overdrive for steps from 100 mV below each threshold, at the
   bank with its inputs fed through the taps' Thevenin impedance (points), and
   the model's fitted lag (lines), from the model bench. The rightmost points
   are the step bench's ±100 mV step.

.. figure:: plots/startup.png

   Outputs after a 1 us supply ramp with EN tied to it and the cell at 4.32 V,
   slow mode (startup). ABOVE_4V40 goes high falsely from about 60 to 81 us,
   which is the open start-up fault described below.

.. figure:: plots/noise_spectrum.png

   Input noise at the pin, 1 mV below each rising trip in slow mode, from
   .noise of the whole monitor (solid) and the model's thermal plus 1/f fit
   (dashed), from the model bench.

.. figure:: plots/hour_ramp.png

   The model's record around the rising 4.40 V crossing of the one-hour
   5 mV/min ramp: the pin, the pin with noise after the comparator's lag, and
   the output, which switches once. Only the stretch within reach of the trip
   is stepped, at 5 us.

.. figure:: figures/bank_layout.png

   The drawn comparator bank (``layout/bank.py``, picture by
   ``layout/plot.py``), channel 300 at the bottom. It is 58 by 363 um.

Application notes
-----------------

**VREF before EN.** The comparators compare the taps with VREF, and REF425 and
REF440 follow VREF through RC filters of about 80 us. VREF should be valid
before EN rises. Until VREF arrives every comparator compares its tap with
0 V, so with VREF arriving 0.2 ms after EN the outputs went high with EN, and
the last wrong output fell 0.43 ms after VREF at tt and 0.62 ms after it at
the slow corner (startup, cell at 2.90, 4.10 and 4.32 V).

**Settling after EN.** When the tails start, the input pairs' channel charge
lifts the taps, and TAP300, which every sub-tap divides from, returns with its
own time constant (17.9 MOhm on about 112 pF). Each comparator input is within 1 mV
(at the pin) of its final value 5.2 ms after EN at tt, and between 3.4 and
7.1 ms over the three corners (startup, cell at 4.55 V, figures without a
limit). Trips read within the first milliseconds after EN are
displaced by up to the pin-referred error shown there, so a charger should
ignore the outputs for about 12 ms after EN, or after power-up with EN tied
high.

**Start-up fault.** After power-up, EN or a late VREF, an output can go to the
wrong level for up to about 0.8 ms before it settles (node x of the
output stage starts at 0 V, and the pairs' channel charge kicks the taps). The
start-up row (valid outputs within 500 us) is missed, and three recorded
repairs are described in the design notes. Until it is mended, the charger
must hold off for the settling time above.

**Choosing SPEED.** Slow mode draws at most 0.36 uA and answers a ±100 mV step
within 26.7 us at worst (ss, 3.6 V, 0 °C); fast mode draws at most 2.8 uA and
answers within 3.05 us there. SPEED may change at any time, and no output
moves (parks bench). A change moves a parked comparator's input by up to
0.66 mV (slow corner), mostly the channel charge that the comparators latched
far from their thresholds release into TAP300 and TAP425. A comparator parked
5 mV inside a trip of the mode entered then keeps at least 2.3 mV of that
distance (slow corner; 3.5 mV at tt). A step applied 5 us after SPEED rises
meets the fast-mode delay.

**Large pin moves.** After a brown-out, a drop to 0 V or a hot-plug, every tap
is within 0.70 mV of its share at the pin 20 us later at tt, and within 1.46 mV
over the three corners (function bench, fast mode). An output whose trip the
pin lands 10 mV past answers within 11.8 us when the pin falls from 4.40 V, and
within 11.1 us (fast corner), 14.2 us (tt) and 17.8 us (slow corner) when it
rises from 0 V, so a charger that acts on a hot-plug should allow 20 us. With
the capacitor corner crossed against the MOS corner (``make crossings``) the
figures were 1.47 mV and 18.1 us at worst. The taps follow a move through MIM
pairs that divide at the resistor ratios, and shorted rhigh strips balance the
loads that have no MIM corner. Those strips rest on the kit's rhigh body
capacitance, and a 20 % error in it would take the taps to about 10 mV and the
landing to about 80 us (design notes).

**Outputs with VDD absent.** Each output is driven by an inverter from VDD, so
with VDD and EN at 0 V and the cell at 4.4 V every output stays low: at most
0.73 mV at tt, slow and fast (pins bench), the charge that VREF's edge couples
onto an output whose inverter has no supply. The ladder still draws its pin
current.

**The pin at 0 V and at 5.5 V.** With the pin at 0 V every output is low, and
with the pin at 5.5 V every output is high, at tt, slow and fast (pins bench).
At 5.5 V TAP300 sits at 2.2 V, under the supply, and the pin draws 56 to
109 nA.

**Pin current, enabled and disabled.** The ladder draws the pin current: 75
MOhm at 27 °C, about 59 nA at 4.4 V. The wells' junction adds under 0.1 nA at
70 °C. The ladder stays connected when EN is low, so the pin current is the
same enabled and disabled (battery bench, which takes the worst of both modes
and both EN levels): 87.1 nA at 4.4 V, 70 °C and the fast resistor corner,
against the specification's 100 nA.

Open items
----------

The pins bench has no row, so ``signoff run`` does not run it; its figures
above come from ``signoff sim signoff/monitor.toml pins --corner tt,slow,fast``
(the ``make plots`` run). Every figure not yet met is listed in
``signoff/pending``. At the time of this datasheet these are the start-up row
and the fourth threshold at 2.0 V with its four rows, which is later work.

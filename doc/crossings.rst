Corner crossings
================

CI signs the monitor off at three corners, which pair slow MOS with cold, low
supply and wcs passives (slow) and fast MOS with hot, high supply and bcs
passives (fast). The crossings below are the other combinations inside the
specified ranges. ``make crossings`` runs the battery, stability, supply,
noise, step, startup and trip_slow benches once at each of them, outside CI,
with ``signoff sim benches/crossings.toml BENCH --corner ... --samples 0``,
which adds the crossings of ``benches/crossings.toml`` to the monitor's
configuration. The bank is the extracted layout, the ladder and the bias block
are schematics, and no mismatch is drawn.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10

   * - Crossing
     - MOS
     - VDD (V)
     - Temperature (°C)
     - Passives
   * - slow_hot
     - ss
     - 3.0
     - 70
     - wcs
   * - slow_high
     - ss
     - 3.6
     - 0
     - wcs
   * - slow_hot_high
     - ss
     - 3.6
     - 70
     - wcs
   * - slow_bcs
     - ss
     - 3.0
     - 0
     - bcs
   * - fast_cold
     - ff
     - 3.6
     - 0
     - bcs
   * - fast_low
     - ff
     - 3.0
     - 70
     - bcs
   * - fast_cold_low
     - ff
     - 3.0
     - 0
     - bcs
   * - fast_wcs
     - ff
     - 3.6
     - 70
     - wcs
   * - sf_cold, fs_cold
     - sf, fs
     - 3.0
     - 0
     - typ
   * - sf_hot, fs_hot
     - sf, fs
     - 3.0
     - 70
     - typ

The supply rows are held at 3.3 V and 27 °C and the battery row at 70 °C at
every crossing, as in CI, so those figures follow process and passives only.

Results
-------

The figures below are what ``make crossings`` printed on the drawn bank, on
the final circuit. The battery, stability, supply and noise benches ran at all
twelve crossings in one run. The step bench ran at eight of them in that run
and at the other four (fast_cold_low, sf_hot, fs_cold, fs_hot) in a second
one, and the startup and trip_slow benches ran at all twelve in a third, with
the trip ramps' near side at 12 mV and KLU. Every step run that gave figures
counted exactly one output edge per step.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 18 12 18

   * - Crossing
     - Noise (mV rms)
     - Loop gain (dB)
     - Supply current, slow / fast mode (uA)
     - Battery current (nA)
     - Delay, slow / fast mode (us)
   * - slow_hot
     - 0.4259
     - -9.641
     - 0.2130 / 1.647
     - 52.22
     - 67.84 / 7.395
   * - slow_high
     - 0.4047
     - -9.724
     - 0.2130 / 1.647
     - 52.22
     - 97.57 / 9.832
   * - slow_hot_high
     - 0.4223
     - -9.706
     - 0.2130 / 1.647
     - 52.22
     - 71.98 / 7.722
   * - slow_bcs
     - 0.3300
     - -9.524
     - 0.3584 / 2.764
     - 87.02
     - 57.24 / 6.104
   * - fast_cold
     - 0.3243
     - -9.629
     - 0.3603 / 2.784
     - 87.02
     - 54.80 / 5.910
   * - fast_low
     - 0.3424
     - -9.533
     - 0.3603 / 2.784
     - 87.02
     - 39.07 / 4.691
   * - fast_cold_low
     - 0.3271
     - -9.560
     - 0.3603 / 2.784
     - 87.02
     - 52.01 / 5.679
   * - fast_wcs
     - 0.4169
     - -9.770
     - 0.2143 / 1.659
     - 52.22
     - 65.13 / 7.159
   * - sf_cold
     - 0.3706
     - -9.621
     - 0.2680 / 2.070
     - 65.27
     - 68.67 / 7.201
   * - sf_hot
     - 0.3873
     - -9.597
     - 0.2680 / 2.070
     - 65.27
     - 51.34 / 5.845
   * - fs_cold
     - 0.3687
     - -9.628
     - 0.2678 / 2.071
     - 65.27
     - none (see below)
   * - fs_hot
     - 0.3850
     - -9.604
     - 0.2678 / 2.071
     - 65.27
     - 54.91 / 6.173
   * - Limit
     - 2
     - -3
     - 1 / 12
     - 100
     - 100 / 20

The noise column is from the older bench, with each latch 5 mV above its
threshold. The bench that measures 1 mV inside each trip, in both latch
states, ran again at all twelve crossings on the drawn bank and gave 0.3156
(fast_cold) to 0.4139 mV (slow_hot), every state held.

At fs_cold the step bench gave no figure: the second of its nine runs (the
4.25 V comparator in slow mode) found its operating point only through the
transient fallback, and the transient's own initial solution then settled in
the reference's zero-current state (nres at 15 uV against 51 mV), in which the
outputs sat at 0, 0 and VDD with the pin at 4.15 V. An operating point alone
from the same deck found the running state. The start-up circuit acts on a
supply ramp or on EN, and at 0 °C the leakage that would lift node dead did not
restart the loop within the 1.6 ms run. This case is listed in
``signoff/pending``.

With every bench starting the monitor from VDD at 0 V (commit be8cb80), the
step bench at fs_cold gave 72.32 us in slow mode and 7.397 us in fast mode
(76.93 and 7.771 us at 3.6 V), with one edge per step, and the function bench
at sf_cold ran clean, with 0.04756 mV of kick at a transition. Neither case is
open any more. The other crossing tables on this page are from the benches
before that change.

Of the other figures, none misses its limit. The slow-mode delay at slow_high (ss, 3.6 V,
0 °C) comes within 2.5 us of its 100 us limit, closer than at the slow corner
itself (90.0 us), because the wiring of the drawn bank slows every latch (see
the design notes). The fast-mode delay there, 9.83 us, still meets the 10 us
stretch row.

Start-up and trip points
------------------------

``startup`` and ``trip_slow`` at every crossing, on the drawn bank without
mismatch. The start-up row (at most 500 us) is missed at every crossing, as at
the three corners of CI, and stays on the pending list; the reference started
in every case. The settle columns are how long after EN each comparator's
input stays more than 1 mV (at the pin) off its final value, figures with no
limit. Centres are within 0.1 mV of their thresholds at every crossing (2.9999,
4.2500 and 4.4000 to 4.4001 V), and every slow crossing made one edge.

.. list-table::
   :header-rows: 1
   :widths: 16 12 20 14 14 14

   * - Crossing
     - Start-up (us)
     - Settle 300 / 425 / 440 (us)
     - Hysteresis 300 (mV)
     - Hysteresis 425 (mV)
     - Hysteresis 440 (mV)
   * - slow_hot
     - 749.95
     - 9588.9 / 9592.9 / 9592.9
     - 33.067
     - 45.85
     - 47.38
   * - slow_high
     - 806.44
     - 11232 / 11234 / 11234
     - 28.081
     - 38.505
     - 39.746
   * - slow_hot_high
     - 806.48
     - 9587.9 / 9589.9 / 9589.9
     - 32.933
     - 45.658
     - 47.18
   * - slow_bcs
     - 749.95
     - 5864.6 / 5866.6 / 5866.6
     - 27.059
     - 37.349
     - 38.563
   * - fast_cold
     - 806.37
     - 6030.4 / 6034.4 / 6034.4
     - 26.078
     - 36.099
     - 37.284
   * - fast_low
     - 749.95
     - 5140.5 / 5142.5 / 5142.5
     - 31.206
     - 43.566
     - 45.036
   * - fast_cold_low
     - 749.95
     - 6032.7 / 6036.7 / 6036.7
     - 26.211
     - 36.289
     - 37.482
   * - fast_wcs
     - 806.47
     - 9798.5 / 9802.5 / 9802.5
     - 31.835
     - 44.291
     - 45.76
   * - sf_cold
     - 749.95
     - 8471.9 / 8475.9 / 8475.9
     - 27.211
     - 37.493
     - 38.722
   * - sf_hot
     - 749.95
     - 7240.6 / 7242.6 / 7242.6
     - 32.132
     - 44.716
     - 46.222
   * - fs_cold
     - 749.95
     - 8582.6 / 8586.6 / 8586.6
     - 27.201
     - 37.481
     - 38.693
   * - fs_hot
     - 749.95
     - 7328.1 / 7330.1 / 7330.1
     - 32.125
     - 44.686
     - 46.175
   * - Limit
     - 500
     - none
     - 15 to 60
     - 15 to 60
     - 15 to 60

An earlier run on the schematic bank, before the SPEED repair and the layout,
also ran the function, trip and startup benches at the first eight crossings.
Its hysteresis lay between 24.77 and 45.69 mV, its centres within 0.13 mV of
the thresholds and its start-up times between 198.9 and 360.1 us, all within
their rows, and the function bench lost its operating point at sf_cold (see
the design notes).

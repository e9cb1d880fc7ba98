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

The figures below are what ``make crossings`` printed on the drawn bank, in
one run on the final circuit. The battery, stability, supply and noise benches
ran at all twelve crossings. The step bench ran at eight of them before the
run was stopped to leave the machine to CI, and the startup and trip_slow
benches were not run on this circuit at any crossing. Those gaps are listed in
``signoff/pending``. Every step run counted exactly one output edge per step.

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
     - not run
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
     - not run
   * - fs_cold
     - 0.3687
     - -9.628
     - 0.2678 / 2.071
     - 65.27
     - not run
   * - fs_hot
     - 0.3850
     - -9.604
     - 0.2678 / 2.071
     - 65.27
     - not run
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

No figure misses its limit. The slow-mode delay at slow_high (ss, 3.6 V,
0 °C) comes within 2.5 us of its 100 us limit, closer than at the slow corner
itself (90.0 us), because the wiring of the drawn bank slows every latch (see
the design notes). The fast-mode delay there, 9.83 us, still meets the 10 us
stretch row.

An earlier run on the schematic bank, before the SPEED repair and the layout,
also ran the function, trip and startup benches at the first eight crossings.
Its hysteresis lay between 24.77 and 45.69 mV, its centres within 0.13 mV of
the thresholds and its start-up times between 198.9 and 360.1 us, all within
their rows, and the function bench lost its operating point at sf_cold (see
the design notes).

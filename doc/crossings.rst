Corner crossings
================

CI signs the monitor off at three corners, which pair slow MOS with cold, low
supply and wcs passives (slow) and fast MOS with hot, high supply and bcs
passives (fast). The crossings below are the other combinations inside the
specified ranges. ``make crossings`` runs the battery, stability, supply,
noise, step, startup, trip_slow and pins benches once at each of them, outside CI,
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

The figures below are what ``make crossings`` printed on the drawn bank, at
commit 1b18233, with every bench starting the monitor from VDD at 0 V and the
trip bench giving the hysteresis as in CI, with about 2 to 3 mV of ramp lag left
in slow mode. All seven benches ran at all twelve crossings in one run, and
every step run counted exactly one output edge per step. The noise is the
bench's figure 1 mV inside each trip, in both latch states, with every state
held.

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
     - 0.4139
     - -9.641
     - 0.2131 / 1.647
     - 52.22
     - 67.39 / 7.282
   * - slow_high
     - 0.3929
     - -9.724
     - 0.2131 / 1.647
     - 52.22
     - 94.98 / 9.472
   * - slow_hot_high
     - 0.4108
     - -9.706
     - 0.2131 / 1.647
     - 52.22
     - 71.53 / 7.615
   * - slow_bcs
     - 0.3209
     - -9.524
     - 0.3585 / 2.764
     - 87.02
     - 55.76 / 5.917
   * - fast_cold
     - 0.3156
     - -9.629
     - 0.3603 / 2.784
     - 87.02
     - 54.66 / 5.861
   * - fast_low
     - 0.3337
     - -9.533
     - 0.3603 / 2.784
     - 87.02
     - 38.98 / 4.65
   * - fast_cold_low
     - 0.3181
     - -9.56
     - 0.3603 / 2.784
     - 87.02
     - 51.81 / 5.607
   * - fast_wcs
     - 0.4061
     - -9.771
     - 0.2143 / 1.659
     - 52.22
     - 64.86 / 7.115
   * - sf_cold
     - 0.3600
     - -9.621
     - 0.2680 / 2.07
     - 65.27
     - 68.26 / 7.093
   * - sf_hot
     - 0.3770
     - -9.597
     - 0.2680 / 2.07
     - 65.27
     - 51.15 / 5.781
   * - fs_cold
     - 0.3577
     - -9.628
     - 0.2679 / 2.071
     - 65.27
     - 72.32 / 7.461
   * - fs_hot
     - 0.3745
     - -9.604
     - 0.2679 / 2.071
     - 65.27
     - 54.71 / 6.084
   * - Limit
     - 2
     - -3
     - 1 / 12
     - 100
     - 100 / 20

The step bench also ran at 3.6 V at each crossing, where the supply is not
already 3.6 V. The slowest delays lie at slow_high (ss, 3.6 V, 0 °C), 94.98 us
in slow mode and 9.472 us in fast mode, which the CI rows
``delay_slow_high_supply`` and ``delay_fast_high_supply`` judge, and fs_cold
at 3.6 V gave 76.92 and 7.834 us. The step bench at fs_cold, which once started a
dead reference after the transient operating-point fallback, now runs like
the others, and so does the function bench at sf_cold (clean, 0.04756 mV of
kick at a transition, from ``signoff sim benches/crossings.toml function
--corner sf_cold`` at commit be8cb80). No figure misses its limit. The
slow-mode delay at slow_high keeps 5 us of margin, because the wiring of the
drawn bank slows every latch (see the design notes).

Large pin moves with the capacitor corner crossed
-------------------------------------------------

The locked corners tie cap wcs to ss and cap bcs to ff, while MIM moves against
the MOS, the resistors and the balance capacitance of the ladder, which have no
MIM corner. ``make crossings`` therefore also runs the function bench at
slow_capbcs (ss, 3.0 V, 0 °C, wcs resistors, bcs capacitors) and fast_capwcs (ff,
3.6 V, 70 °C, bcs resistors, wcs capacitors), and judges its large pin moves by
``tap_settling`` (at most 2 mV) and ``landing_delay`` (at most 20 us). At commit
c15fdcc, with the trip run at 10 us steps (``signoff sim benches/crossings.toml
function --corner tt,slow,fast,slow_capbcs,fast_capwcs --samples 0``):

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 20

   * - Corner
     - Clean
     - Tap error 20 us after a step (mV)
     - Landing delay (us)
   * - slow_capbcs
     - 1
     - 1.467
     - 18.05
   * - fast_capwcs
     - 1
     - 1.260
     - 10.28
   * - slow (locked)
     - 1
     - 1.162
     - 17.75
   * - fast (locked)
     - 1
     - 1.460
     - 11.05
   * - Limit
     - at least 1
     - 2
     - 20

Both crossings meet both rows. The same run at slow_capbcs with the trip run at
20 us steps stopped with "timestep too small" at a latch flip (design notes).

The pins bench
--------------

``pins`` at every crossing (``signoff sim benches/crossings.toml pins`` at commit
d30789c, drawn bank, no mismatch). With VDD and EN at 0 V and the cell at 4.4 V
every output stayed low, at most 0.81 mV (fast_cold), with the pin at 0 V every
output was low, and with the pin at 5.5 V and VDD present every output was high
at every crossing. The pin drew 55.6 nA (slow_high) to 108.9 nA (fast_low) at
5.5 V, a figure with no row.

Start-up and trip points
------------------------

``startup`` and ``trip_slow`` at every crossing, on the drawn bank without
mismatch. The start-up row (at most 500 us) is missed at every crossing, as at
the three corners of CI, and stays on the pending list; the reference started
in every case. The settle columns are how long after EN each comparator's
input stays more than 1 mV (at the pin) off its final value, figures with no
limit. The hysteresis is taken as in the trip benches, with about 2 to 3 mV of
ramp lag left in slow mode. Centres are within 0.15 mV of their thresholds at
every crossing (2.99985 to 2.99990, 4.24998 to 4.25005 and 4.39999 to
4.40006 V), and every slow crossing made one edge.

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
     - 9597.5 / 9602.5 / 9602.5
     - 32.194
     - 44.858
     - 46.326
   * - slow_high
     - 806.44
     - 11260 / 11265 / 11265
     - 26.902
     - 37.334
     - 38.44
   * - slow_hot_high
     - 806.48
     - 9597.8 / 9597.8 / 9597.8
     - 32.044
     - 44.653
     - 46.11
   * - slow_bcs
     - 749.95
     - 5863.9 / 5863.9 / 5868.9
     - 26.21
     - 36.34
     - 37.532
   * - fast_cold
     - 806.37
     - 6031.2 / 6031.2 / 6036.2
     - 25.287
     - 35.144
     - 36.285
   * - fast_low
     - 749.95
     - 5143.5 / 5148.5 / 5148.5
     - 30.557
     - 42.765
     - 44.219
   * - fast_cold_low
     - 749.95
     - 6031.2 / 6036.2 / 6036.2
     - 25.421
     - 35.331
     - 36.484
   * - fast_wcs
     - 806.47
     - 9807.5 / 9812.5 / 9812.5
     - 31.041
     - 43.556
     - 44.828
   * - sf_cold
     - 749.95
     - 8493.4 / 8493.4 / 8493.4
     - 26.327
     - 36.493
     - 37.633
   * - sf_hot
     - 749.95
     - 7241.2 / 7241.2 / 7241.2
     - 31.403
     - 43.855
     - 45.317
   * - fs_cold
     - 749.95
     - 8602.1 / 8607.1 / 8607.1
     - 26.268
     - 36.467
     - 37.557
   * - fs_hot
     - 749.95
     - 7326.4 / 7331.4 / 7331.4
     - 31.363
     - 43.768
     - 45.202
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

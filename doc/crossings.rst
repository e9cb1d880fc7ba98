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

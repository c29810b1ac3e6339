Crossings
=========

The locked corners pair slow process with low supply and fast process with high supply and
cold. `make crossings` runs each block's shortest benches, outside CI, at the crossings that
the specification's ranges also allow, from bench/crossings.toml: slow and cold at the high
supply, fast and hot at the low supply, and the passives against the transistors. The
benches are loopgain (the core), replica and current_ln over its supply and temperature
grid (the bias) and buffer (the buffer). osc, tune, start-up and phase noise were not run at
the crossings.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature
     - resistors and capacitors
   * - ss_cold_high
     - ss, 1.32 V, -20 C
     - wcs
   * - ff_hot_low
     - ff, 1.08 V, 85 C
     - bcs
   * - ff_cold_cap_wcs
     - ff, 1.32 V, -20 C
     - wcs
   * - ss_hot_cap_bcs
     - ss, 1.08 V, 85 C
     - bcs

The figures come from one run of the target on the shipped design (drawn core extracted,
fixed capacitors of 9 um a side, the bias OTA as a cell of its own, benches started at the
running state with the settling window shut) on the tree of 2026-12-23 that followed commit
4c27f85. Every row is met at every crossing.

.. list-table::
   :header-rows: 1

   * - row
     - ss_cold_high
     - ff_hot_low
     - ff_cold_cap_wcs
     - ss_hot_cap_bcs
   * - loop gain, low-noise
     - 6.72
     - 3.92
     - 6.37
     - 4.10
   * - loop gain, low-power
     - 3.77
     - 2.004
     - 3.44
     - 2.19
   * - bias loop margin, low-noise / low-power
     - 69.7 / 70.7 degrees
     - 83.0 / 88.1 degrees
     - 68.6 / 78.1 degrees
     - 73.6 / 79.7 degrees
   * - tail ratio of the sign condition, low-noise / low-power (at most 1)
     - 0.029 / 0.025
     - 0.063 / 0.054
     - 0.034 / 0.028
     - 0.042 / -0.003
   * - core current error, low-noise, worst of the grid
     - 2.53%
     - 3.92%
     - 4.85%
     - 2.50%
   * - buffer output, low-power
     - 948 mV
     - 598 mV
     - 873 mV
     - 673 mV

The low-power loop gain at ff_hot_low holds by 0.2%. The coil's resistance at 85 C sets
this margin, so the locked ss_hot corner, at the same supply and temperature, is as thin.
The low-noise current error rose by 1.4 to 2.5 points at ff_hot_low and ff_cold_cap_wcs
against the run with the bench window open, because the tail gates now start at their
leakage offset above `gate_rep`. The low-power current, whose worst grid point is the
open item of the current rows, was not run at the crossings. No row was missed at a
crossing, so no crossing became a row of its own.

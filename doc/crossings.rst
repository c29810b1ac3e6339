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

The figures come from one run of the target on the design of commit 8f97bfe (drawn core
extracted, fixed capacitors of 9 um a side) on 2026-12-23. Every row is met at every
crossing.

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
   * - replica margin, low-noise / low-power
     - 69.7 / 70.7 degrees
     - 83.0 / 88.0 degrees
     - 68.6 / 78.1 degrees
     - 73.6 / 79.7 degrees
   * - core current error, low-noise, worst of the grid
     - 1.70%
     - 2.43%
     - 2.33%
     - 1.80%
   * - buffer output, low-power
     - 954 mV
     - 611 mV
     - 884 mV
     - 680 mV

The low-power loop gain at ff_hot_low holds by 0.2%. An earlier run with fixed capacitors of
9.5 um a side gave 1.991 there, and the capacitors were cut to 9 um, which raises the lowest
band's frequency and with it the coil's parallel resistance (design notes, band centre on
the drawn core). The coil's resistance at 85 C sets this margin, so the locked ss_hot corner,
at the same supply and temperature, is as thin (2.012 in the clean-clone run of that commit).
No row was missed at a crossing, so no crossing became a row of its own.

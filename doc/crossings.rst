Crossings
=========

The locked corners pair slow process with low supply and fast process with high supply and
cold. `make crossings` runs each block's shortest benches, outside CI, at the crossings that
the specification's ranges also allow, from bench/crossings.toml: slow and cold at the high
supply, fast and hot at the low supply, and the passives against the transistors. The
benches are loopgain (the core), replica and current_ln over its supply and temperature
grid (the bias) and buffer (the buffer). osc, start-up and phase noise were not run at the
crossings, and tune runs at the passives-against-transistors crossings alone (below).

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

The figures come from one run of the target on the design with the new bias loop
(cascoded reference and sink, wide OTA inputs, bypassed cascode and reference gates), the
tree of 2026-12-24 after commit 3ebbaea, with the rows of the bias loop added. In that run
the replica bench at ss_cold_high stopped on its sign check, whose source node still moved
by 6% of its step from 60 ns. The sign runs now record from 84 ns, and a single-bench run
of replica at ss_cold_high with that change (commit be93ae3) gives the figures in its
column. The current rows are met at every crossing. The loop-gain and margin rows of
the bias loop miss at 85 C and 1.08 V on the slow crossings, from the OTA's output floor
(design notes, OTA output floor at 1.08 V), and the margin row misses by 5 to 6 mV on the
fast ones.

.. list-table::
   :header-rows: 1

   * - row
     - ss_cold_high
     - ff_hot_low
     - ff_cold_cap_wcs
     - ss_hot_cap_bcs
   * - loop gain, low-noise
     - 6.85
     - 4.03
     - 6.47
     - 4.18
   * - loop gain, low-power
     - 3.85
     - 2.078
     - 3.50
     - 2.24
   * - bias loop margin, low-noise / low-power
     - 64.1 / 65.1 degrees
     - 69.3 / 68.9 degrees
     - 60.8 / 62.3 degrees
     - 64.7 / 67.8 degrees
   * - tail ratio of the sign condition, low-noise / low-power (at most 1)
     - 0.039 / 0.018
     - 0.044 / 0.029
     - 0.039 / 0.017
     - 0.043 / 0.002
   * - core current error, low-noise, worst of the grid
     - 1.04%
     - 0.81%
     - 0.82%
     - 1.63%
   * - bias loop DC gain at the settled point, low-noise, least of the grid (40 dB or more)
     - 26.4 dB
     - 45.0 dB
     - 46.9 dB
     - 24.9 dB
   * - OTA saturation margin, low-noise, least of the grid (50 mV or more)
     - -111 mV
     - -4.8 mV
     - -5.7 mV
     - -111 mV
   * - buffer output, low-power
     - 829 mV
     - 627 mV
     - 862 mV
     - 694 mV

The low-power loop gain at ff_hot_low holds by 3.9%. The coil's resistance at 85 C sets
this margin, so the locked ss_hot corner, at the same supply and temperature, is as thin
(2.056). The low-power current, whose worst grid point is ff at 85 C and 1.08 V, was not
run at the crossings; the records at that point are doc/records/settled_long.txt and
doc/records/mismatch_worst_grid.txt.

Band coverage at the crossings
------------------------------

`make tune-crossings` runs tune_ln and tune_lp at the two passives-against-transistors
crossings over both ends of the supply and the temperature range. The figures come from one
run of the target on the tree of 2026-12-24 after commit 0c794ee, which has the committed
band plan. Each cell gives the coverage margin of the best code, low-noise / low-power mode.

.. list-table::
   :header-rows: 1

   * - process, passives
     - 1.08 V, -20 C
     - 1.32 V, -20 C
     - 1.08 V, 85 C
     - 1.32 V, 85 C
   * - ss, bcs
     - 16.7 / -11.1 MHz
     - 16.9 / -13.3 MHz
     - 24.4 / -14.0 MHz
     - 22.9 / -16.1 MHz
   * - ff, wcs
     - 23.8 / 46.0 MHz
     - 28.9 / 44.2 MHz
     - 24.4 / 38.7 MHz
     - 29.3 / 36.8 MHz

Low-power mode misses the band with slow transistors and bcs passives at every supply and
temperature, because its lowest band, code 7, stops 11 to 16 MHz above 2400 MHz at Vtune
1.05 V (design notes, band plan with slow transistors and the least cap_cmim). The case is
kept at 1.08 V as rows of signoff/vco_crossings.toml, which CI runs, and signoff/pending lists
it. Every other coverage holds with 16.7 MHz or more, and every overlap is 75% or more. The
same runs give the pair's drain-source peak in low-noise mode at 1.485 V (1.08 V) and
1.498 V (1.32 V) with slow transistors and bcs passives at -20 C, under the 1.5 V rating by
15 and 2 mV, where the locked ss_cold corner reads 1.43 V.

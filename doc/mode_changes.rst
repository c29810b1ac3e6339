Mode changes
============

The settling window must bring the core current and the swing back after every enable and
range edge. `make mode-changes` runs bench/mode_changes.sp at ss_cold and ff_cold: the VCO
starts in low-noise mode at code 4 and Vtune 0.6 V, range falls at 0.3 us and rises at
1.8 us, en falls at 3.3 us and rises again 200 ns later, and the run ends at 5.7 us. The
bench takes the mean core current and the peak-to-peak tank swing over 50 ns windows that
end 1 us after each range edge, 0.75 and 0.95 us after en rises again, and at the end of
each state.

The figures below come from one run of the target on the shipped design (the drawn core
with 9 um fixed capacitors, and the bias OTA as a cell of its own), on the tree of
2026-12-23 that followed commit 4c27f85. The current error is against the nominal current
of the mode, and the swing error against the swing at the end of the same state.

.. list-table::
   :header-rows: 1

   * - state and time
     - current error, ss_cold
     - swing error, ss_cold
     - current error, ff_cold
     - swing error, ff_cold
   * - 1 us after range falls (low-power mode)
     - -2.89%
     - -0.01%
     - -2.76%
     - 0.00%
   * - 1 us after range rises (low-noise mode)
     - -1.68%
     - +0.01%
     - -1.21%
     - +0.02%
   * - 0.75 us after en rises again, 200 ns after it fell
     - -1.69%
     - +0.01%
     - -1.09%
     - +0.30%
   * - 0.95 us after en rises again
     - -1.76%
     - +0.01%
     - -1.08%
     - +0.31%

Every state is back within the core-current rows' 6% and within 0.4% of its final swing
1 us after its edge, at both corners. The settled currents before the edges were 1.970 mA
and 0.777 mA at ss_cold and 1.970 mA and 0.778 mA at ff_cold.

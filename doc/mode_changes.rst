Mode changes
============

The settling window must bring the core current and the swing back after every enable and
range edge. `make mode-changes` runs bench/mode_changes.sp at ss_cold and ff_cold: the VCO
starts in low-noise mode at code 4 and Vtune 0.6 V, range falls at 0.3 us and rises at
1.8 us, en falls at 3.3 us and rises again 200 ns later, and the run ends at 5.7 us. The
bench takes the mean core current and the peak-to-peak tank swing over 50 ns windows that
end 1 us after each range edge, 0.75 and 0.95 us after en rises again, and at the end of
each state.

The figures below come from one run of the target on the design with the new bias loop
(the tree of 2026-12-24 after commit 213a457, whose netlists are those of this landing). The
current error is against the nominal current of the mode, and the swing error against the
swing at the end of the same state.

.. list-table::
   :header-rows: 1

   * - state and time
     - current error, ss_cold
     - swing error, ss_cold
     - current error, ff_cold
     - swing error, ff_cold
   * - 1 us after range falls (low-power mode)
     - +0.23%
     - +0.05%
     - +0.36%
     - +0.02%
   * - 1 us after range rises (low-noise mode)
     - +1.46%
     - +0.02%
     - +2.02%
     - +0.01%
   * - 0.75 us after en rises again, 200 ns after it fell
     - +1.68%
     - +0.08%
     - +2.15%
     - +0.53%
   * - 0.95 us after en rises again
     - +1.62%
     - +0.02%
     - +1.90%
     - +0.28%

Every state is back within the core-current rows' 6% and within 0.6% of its final swing
1 us after its edge, at both corners. The settled currents before the edges were 2.032 mA
and 0.802 mA at ss_cold and 2.029 mA and 0.803 mA at ff_cold.

Records
=======

The records are too long for CI, or are only read by people, so they are make targets whose
results are committed in doc/records/. Each file's first line names the target, the script
and the commit that made it. `make plots` draws the datasheet's plots from them with the
gnuplot scripts in doc/plots/.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - target
     - files
     - contents
   * - make tuning-curves
     - tuning_tt.txt, tuning_ss_cold.txt, tuning_ss_hot.txt, tuning_ff_cold.txt
     - the model bench at each corner, then the fitted model of that corner run at every code in both modes from Vtune 0.15 to 1.05 V in 50 mV steps
   * - make pn-offsets
     - pn_ln_tt.txt, pn_lp_tt.txt
     - the phase-noise estimate at typical from 10 kHz to 10 MHz, by term, at the Vtune that is worst at 1 MHz
   * - make startup-record
     - startup_ln_tt.txt, startup_lp_tt.txt
     - the output's peak-to-peak value of every fourth cycle after enable at typical, code 7, at both Vtune ends
   * - make long-record
     - long_CORNER_ln.txt, long_CORNER_lp.txt
     - the whole VCO from enable to 12 us at code 4, Vtune 0.6 V: carrier, tank and output swing, core current and the means of the bias and gate nodes in 100 ns windows every 250 ns, and the time at which the settling window closed
   * - make step-error
     - step_error.txt
     - the settled bench at code 4, Vtune 0.6 V at a 10 ps and a 2 ps maximum step, every corner in both modes
   * - make settled-long
     - settled_long.txt
     - current_ln and current_lp to 400 ns with the tail gates held to 300 ns at ff, 85 C and 1.08 V, against the 72 ns benches at the same point
   * - make settled-point
     - settled_point.txt
     - current_ln and current_lp at the running state: the current rows' worst grid point and each corner at its own supply and temperature
   * - make mismatch-record
     - mismatch_worst_grid.txt
     - 30 mismatch samples of each current row at ff, 85 C and 1.08 V
   * - make tank-record
     - tank_CORNER_MODE.txt
     - the tank term of the phase-noise estimate, white and flicker, at Vtune 0.15 to 1.05 V and at the codes nearest 2402 and 2480 MHz

Outcome of the last runs
------------------------

The model bench met its row at every corner in the tuning-curve runs, with worst errors at
Vtune 0.6 V of 0.40% at typical, 0.56% at ss_cold, 0.52% at ss_hot and 0.79% at ff_cold. The
first ff_cold run, before the benches moved to reltol 1e-4, failed: the varactor gates drifted
by 1.10 mV in its record, which the design notes trace to the simulator's tolerance.

The earlier phase-noise runs, before the flicker and Vtune terms, gave -111.7 dBc/Hz in
low-noise mode and -114.1 dBc/Hz in low-power mode at 1 MHz and -83.6 dBc/Hz at 100 kHz.
Below about 300 kHz the core-current term, which rises at 30 dB a decade or more, is larger
than the tank term.

The start-up runs gave 220 ns in low-noise mode and 130 ns in low-power mode to 90% of the
final amplitude at typical. In low-noise mode the amplitude peaks 1.5% above its final value at
257 ns, falls 8% below it within 5 ns as the tail gates step, and settles within 1% by 300 ns.

The tuning-curve, start-up, phase-noise-offset and long records predate the new bias loop
(their first lines name their commits) and were not run again.
The phase-noise records were run again with the present estimator: -109.7 dBc/Hz in
low-noise mode at Vtune 0.15 V and -114.1 dBc/Hz in low-power mode at 1 MHz, the same as
the clean-clone sign-off run of commit a9be1cc, and -82.9 dBc/Hz at 100 kHz in low-noise
mode.

The long records close the settling window at 2.47 us at typical, 3.90 us at ss_cold,
3.02 us at ss_hot and 1.83 us at ff_cold. From there to 12 us the carrier moves by 1.5 MHz
or less, and the tail gates rise 0.4 to 1.0 mV above `gate_rep` through the filters' leakage,
still rising at 12 us. The varactor gates drift below `varbias` at the simulator's reltol of
1e-4 (design notes, varactor gates off their running mean), so the records' carriers carry
that drift.

The step-error record, run again on the new bias loop (commit 428a1c4), reads the
10 ps step 3.1 to 4.1 MHz low in low-noise mode and 5.0 to 5.1 MHz low in low-power mode
against 2 ps, under the coverage margins of 18.0 MHz or more.

The settled-point, settled-long and mismatch records were run again on the new bias loop
(commit 3ebbaea, whose netlists are those of this landing). The settled-point record puts
the core current within 0.01 to 1.16% of nominal at the current rows' worst grid point and
at each corner's own supply and temperature. The settled-long record agrees with the 72 ns
benches within 0.21% of nominal in low-power mode and 0.03% in low-noise mode at ff, 85 C
and 1.08 V, where the last landing's bench read 6.30% against 9.1% settled. The mismatch
record there gives 0.004 to 0.67% in low-noise mode and 0.56 to 1.90% in low-power mode over
30 samples, against 5.67 to 7.30% before.

The tank record, now with injections of its own at every Vtune, was run at every corner in
both modes on the new bias loop (commits 213a457 and 428a1c4, the same netlists). Its worst
totals at 1 MHz are:

.. list-table::
   :header-rows: 1

   * - corner
     - low-noise mode, worst Vtune first
     - low-power mode, worst Vtune first
   * - tt
     - -110.05 (0.35 V), -110.11 (0.15 V)
     - -114.17 (0.35 V), -114.48 (2480 MHz code at 0.6 V)
   * - ss_cold
     - failed: a held operating point at Vtune 1.05 V fell back to a transient one
     - -115.43 (0.35 V), -116.22 (2480 MHz code at 0.6 V)
   * - ss_hot
     - -110.29 (0.35 V), -110.42 (0.15 V)
     - -113.66 (2402 MHz code at 0.6 V), -113.72 (0.6 V)
   * - ff_cold
     - -110.49 (0.15 V), -111.48 (0.35 V)
     - -110.04 (0.35 V), -111.06 (0.15 V)

CI's pn benches inject at 0.35 V and scale to 0.15 V (low-noise) or 0.6 V (low-power). That
choice reads the worst total within 0.1 dB or on the pessimistic side everywhere except
ff_cold in low-noise mode, where the record's own injections at 0.15 V give -110.49 dBc/Hz
against CI's -111.35: 0.86 dB optimistic, and still 0.49 dB inside -110. The injections
there are the least linear of the record (29% against 3.4 to 12% elsewhere), so that
figure carries the most doubt. Scaling one Vtune's injections to the others reads up to
2.5 dB optimistic against their own. The low-power channel-end codes sit within 0.1 dB of
the worst Vtune at ss_hot and within 0.8 dB at ss_cold, and CI does not run them.

Records of earlier work are doc/mode_changes.rst (make mode-changes) and doc/crossings.rst
(make crossings).

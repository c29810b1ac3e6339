Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases by hand from the kit's model files and found the faults
below. A second review of the plan added cases S1 to S4. Each row names the failing
case, its severity, the fix and the test or run that covers it, with its result so
far. Results name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 22 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result so far
   * - R1
     - At enable both OTA inputs sit near 0 V, under the OTA's input range, and only
       nanoamperes pull the tail gate, so the loop takes tens of microseconds or never
       starts.
     - blocks start-up
     - start-up sink of about 30 uA on the tail gate, gated by en and by a skewed
       inverter on repd
     - startup_ln and startup_lp from en low at DC with no .ic on bias nodes
       (the clean-clone sign-off run of 2026-12-22: t90 276 and 294 ns at typical, worst 363 and 375 ns at ss_cold, limit 1000 ns)
   * - R2
     - Low-power mode at ss_hot, code 7, Vtune 1.05 V: with a 5 nH coil the loop gain is
       1.5 to 1.8.
     - blocks loop_gain_lp
     - 7 nH coil at Q 12, pair sized for gm/Id near 18 at 85 C
     - loopgain at every corner, printing the tank parallel resistance (the clean-clone sign-off run of 2026-12-22: least low-power loop gain 2.31 at ss_hot, least tank parallel resistance 813 ohm there)
   * - R3
     - The first band grid put code 4 at Vtune 0.6 V near 2.36 GHz, off the channels.
     - blocks function_typical
     - band plan anchored on code 4 at 0.6 V at 2.44 GHz
     - osc at tt (the clean-clone sign-off run of 2026-12-22: 2441.8 MHz at typical)
   * - R4
     - In low-noise oscillation the source node can fall toward the OTA's input floor.
     - erodes current accuracy
     - weak-inversion OTA input pair with a floor near 0.3 V; currents measured in
       oscillation
     - current_ln and current_lp in settled oscillation (the clean-clone sign-off run of 2026-12-22: worst error 0.85% in low-noise mode and 1.59% in low-power mode over corners, supply and temperature; 1.84% and 2.23% over 30 mismatch samples)
   * - R5
     - Off bank plates held at vdd follow the swing past 1.65 V; the varactor gate to
       well voltage nears 1.65 V.
     - device limits broken in normal use
     - off plates held at about vdd/2 through rppd; varactor gates AC coupled
     - stress bench at ff_cold, low-noise mode (not built yet, listed in signoff/pending)
       (one-off design runs of the core at typical, outside CI: varactor gate to well -1.32 to +0.66 V with AC-coupled gates; off plates reach -0.10 V, a slight forward bias, at code 0 in low-noise mode)
   * - R6
     - In low-power mode the tail-gate capacitance falls by a third and the phase margin
       with it; a range change lifts the gate by more than the tail overdrive.
     - blocks replica_margin_lp
     - equal tail-gate capacitance in both modes, a fixed capacitor eight times the
       switched gates
     - replica bench, both modes (the clean-clone sign-off run of 2026-12-22: worst 73.6 and 71.4 degrees at ff_cold; a one-off range change at typical while running, outside CI, moved the gate by 48 and 40 mV against a 90 mV half overdrive)
   * - R7
     - A symmetric netlist need not start, and when it starts depends on rounding.
     - figures not repeatable
     - every oscillating bench seeds the tank with a seeded random current
     - every oscillating bench; fixed seeds (osc at typical gave 2441.8 MHz and 1306 mV in a single-bench run and again in the clean-clone sign-off run of 2026-12-22)
   * - R8
     - A polynomial model fitted around the varactor step misses Vtune 0.6 V by 1.2 to
       1.8%.
     - blocks model_frequency
     - varactor as a charge with a tanh C-V, fitted on low-power points
     - model bench (not built yet, listed in signoff/pending)
   * - R9
     - The estimator loses the flicker term, misses bias noise that acts by pushing, and
       misreads a conduction window narrower than its 16-point grid.
     - hides margin on the main figure
     - .noise at 64 phases with the ISF interpolated from 16 injections; pushing term
       printed and added
     - isf.test: a narrow window moves by under 0.3 dB on a half-step grid shift
       (passes); pn_ln and pn_lp print tank and pushing parts (the clean-clone sign-off run of 2026-12-22: tank term -114 to -117 dBc/Hz, pushing term -100 to -102.5 dBc/Hz in low-noise mode; the row is open)
   * - R10
     - About 137 runs of up to 5 CPU minutes per simulated microsecond overrun the run
       limit.
     - CI time-out
     - oscillating benches start from the DC point with the loop closed; start-up runs
       stop at 1.2 us
     - CPU time per bench in the README (the clean-clone sign-off run of 2026-12-22: 46.5 minutes on 8 cores, over the 40-minute budget)
   * - S1
     - The plan's coil resistance of 7.5 ohm gives Q 14.3, not the required Q 12.
     - optimistic loop gain and noise
     - coil series resistance 8.94 ohm at 27 C (Q 12 at 2.44 GHz with 7 nH), tc1 3.9e-3/K
     - coil model (coil_q row, the clean-clone sign-off run of 2026-12-22: Q 12.00)
   * - S2
     - Phase noise is judged at Vtune 0.6 V only, where varactor pushing is small.
     - may hide a miss at the Vtune ends
     - pushing at several Vtune values, the estimate at the worst
     - not built yet, listed in signoff/pending
   * - S3
     - A capacitance-only extraction hides the tank wiring resistance.
     - optimistic loop gain, noise and swing after layout
     - tank-net resistance in series with the capacitor branches in the extracted benches
     - not built yet (the core is not drawn), listed in signoff/pending
   * - S4
     - The replica phase margin is taken at the operating point that does not oscillate.
     - optimistic margin
     - the replica bench also runs with the source node held at its settled oscillating
       mean and prints the worse margin; a 2% iref step while running (make iref-step)
     - replica rows in the clean-clone sign-off run of 2026-12-22: 80.2 and 78.7 degrees at typical; the iref step at
       typical, outside CI and before the last bias change, settled with 0.8% overshoot in
       low-noise mode and 0.7% in low-power mode

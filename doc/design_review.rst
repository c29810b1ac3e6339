Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases by hand from the kit's model files and found the faults
below. A second review of the plan added cases S1 to S4. After the first cut was measured
at typical, the plan was amended (R11 to R15, from one-off runs of the first cut) and the
amended plan was reviewed once more by a reviewer who had no part in it (R16 to R20). Each
row names the failing case, its severity, the fix and the test or run that covers it, with
its result so far. Results name the run that gave them; the single-bench runs named
there are listed in the design notes. The landed design was then reviewed from its netlists,
design notes and the sign-off run's waveforms, with a check of the estimator against
closed-form stand-ins (R21 to R30), and the amended plan was worked by hand by one more
reviewer who had no part in it (R31 to R35). The first landing of those figures was read
again with its netlists, records and the estimator (R36 to R42, R48, R49), and the amended
plan was worked by hand by one more reviewer who had no part in it (R43 to R47).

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
       (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): worst t90 279 ns in low-noise and 169 ns in low-power mode, both at ss_hot, limit 1000 ns)
   * - R2
     - Low-power mode at ss_hot, code 7, Vtune 1.05 V: with a 5 nH coil the loop gain is
       1.5 to 1.8.
     - blocks loop_gain_lp
     - 7 nH coil at Q 12, pair sized for gm/Id near 18 at 85 C
     - loopgain at every corner, printing the tank parallel resistance (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): least low-power loop gain 2.01 at ss_hot, where the coil sets the tank resistance)
   * - R3
     - The first band grid put code 4 at Vtune 0.6 V near 2.36 GHz, off the channels.
     - blocks function_typical
     - band plan anchored on code 4 at 0.6 V at 2.44 GHz
     - osc at tt (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): 2435.1 MHz at typical). The clean-clone run of commit 8a1fd64 reads 2422.7 MHz, 22.7 MHz inside the bottom of the channels, because osc reads the carrier 420 ns after enable while the new sink's start-up overshoot is still recovering; the running carrier there is 2431.6 MHz, 8.4 MHz short of the 2.44 GHz anchor (design notes, start-up overshoot with the new sink; signoff/pending, startup_sink_sense)
   * - R4
     - In low-noise oscillation the source node can fall toward the OTA's input floor.
     - erodes current accuracy
     - weak-inversion OTA input pair with a floor near 0.3 V; currents measured in
       oscillation
     - current_ln and current_lp in settled oscillation (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): worst error 2.43% in low-noise and 3.75% in low-power mode over corners, supply and temperature, at ff_cold, 85 C, 1.08 V; 2.35% and 2.69% over 30 mismatch samples)
   * - R5
     - Off bank plates held at vdd follow the swing past 1.65 V; the varactor gate to
       well voltage nears 1.65 V.
     - device limits broken in normal use
     - off plates held at about vdd/2 through rppd; varactor gates AC coupled
     - the stress rows, from the tuning benches at every corner in both modes (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted):
       met, largest oxide voltage 1.41 V)
   * - R6
     - In low-power mode the tail-gate capacitance falls by a third and the phase margin
       with it; a range change lifts the gate by more than the tail overdrive.
     - blocks replica_margin_lp
     - equal tail-gate capacitance in both modes, a fixed capacitor eight times the
       switched gates
     - replica bench, both modes (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): worst 65.6 and 73.5 degrees at ff_cold; the tail gates now keep their capacitance in both modes, each with a filter of its own, and make mode-changes records the range edges in doc/mode_changes.rst)
   * - R7
     - A symmetric netlist need not start, and when it starts depends on rounding.
     - figures not repeatable
     - the benches from enable seed the tank with a seeded random current as large as its own noise, and the benches from the DC point kick it with 4 fC at t = 0
     - every oscillating bench; fixed seeds (osc at typical gave 2435.1 MHz and 1263 mV in a single-bench run and 2435.1 MHz and 1264 mV in the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted))
   * - R8
     - A polynomial model fitted around the varactor step misses Vtune 0.6 V by 1.2 to
       1.8%.
     - blocks model_frequency
     - varactor as a charge with a tanh C-V, fitted on low-power points
     - model bench, with 0.6 V held out in both modes (the clean-clone sign-off run of commit d219512: worst error 0.40% at tt, 0.56% at ss_cold, 0.52% at ss_hot, 0.79% at ff_cold)
   * - R9
     - The estimator loses the flicker term, misses bias noise that acts by pushing, and
       misreads a conduction window narrower than its 16-point grid.
     - hides margin on the main figure
     - .noise at 64 phases with the ISF interpolated from 16 injections; pushing term
       printed and added
     - isf.test: a narrow window moves by under 0.3 dB on a half-step grid shift
       (passes); pn_ln and pn_lp print tank and pushing parts (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): in low-noise mode the tank term is -112.4 to -113.8 dBc/Hz, the core-current term -118.3 to -119.0 and the varactor-gate term -127.5 to -132.0, for -111.3 to -112.5 dBc/Hz, met)
   * - R10
     - About 137 runs of up to 5 CPU minutes per simulated microsecond overrun the run
       limit.
     - CI time-out
     - oscillating benches start from the DC point with the loop closed; start-up runs
       stop at 1.2 us
     - CPU time per bench in the README (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): 34.5 minutes on 8 cores, and 32.0 minutes in the clean-clone run of commit 7826d24, over the 25-minute budget; 23.7 minutes in the clean-clone run of commit d219512)
   * - S1
     - The plan's coil resistance of 7.5 ohm gives Q 14.3, not the required Q 12.
     - optimistic loop gain and noise
     - coil series resistance 8.94 ohm at 27 C (Q 12 at 2.44 GHz with 7 nH), tc1 3.9e-3/K
     - coil model (coil_q row, the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): Q 12.00 for the 5.2 nH coil)
   * - S2
     - Phase noise is judged at Vtune 0.6 V only, where varactor pushing is small.
     - may hide a miss at the Vtune ends
     - pushing at several Vtune values, the estimate at the worst
     - pn_ln and pn_lp take pushing and gate sensitivity at Vtune 0.15, 0.35, 0.6, 0.8 and
       1.05 V and print the total at the worst (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): the worst is at 0.35 V
       in low-noise mode and at 0.6 V in low-power mode, at every corner)
   * - S3
     - A capacitance-only extraction hides the tank wiring resistance.
     - optimistic loop gain, noise and swing after layout
     - tank-net resistance in series with the capacitor branches in the extracted benches
     - the layout script writes each branch's drawn wiring resistance and tcl/extracted.tcl
       puts it in series in the simulated netlist of the drawn core, which every bench of
       the models configuration uses
   * - S4
     - The replica phase margin is taken at the operating point that does not oscillate.
     - optimistic margin
     - the replica bench also runs with the source node held at its settled oscillating
       mean and prints the worse margin; a 2% iref step while running (make iref-step)
     - replica rows in the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): 65.6 and 73.5 degrees at ff_cold, the worst corner; the iref step at
       typical, outside CI and before the last bias change, settled with 0.8% overshoot in
       low-noise mode and 0.7% in low-power mode
   * - R11
     - Typical, low-noise, Vtune 0.6 V: the varactor gates hung on 40 kohm from an
       undecoupled divider, with 21.8 nV/rtHz of common mode at 1 MHz and 237 MHz/V of
       sensitivity, -108.7 dBc/Hz that the estimate did not count.
     - blocks phase_noise_ln
     - gates AC coupled through 2.4 pF and biased through 1.3 Mohm rhigh from a decoupled
       `varbias`; a varactor-gate term in the estimate, from separate settled runs at varbias
       plus and minus an offset and the gate common-mode noise from .noise
     - pn_ln and pn_lp print the gate term at five Vtune values; isf.test checks it with a
       known answer (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): 2.7 to 3.8 nV/rtHz of gate common mode at 1 MHz; at the worst
       Vtune the gate term is -127.5 to -132.0 dBc/Hz in low-noise and -119.1 to
       -124.0 dBc/Hz in low-power mode)
   * - R12
     - The reference chain reached the tail with a ratio of 20 through a loop several MHz
       wide: about 230 pA/rtHz of core current at 1 MHz on -62 MHz/mA, -101 dBc/Hz.
     - blocks phase_noise_ln
     - the OTA drives a replica gate of its own; each tail gate takes it through 0.81 Mohm
       rhigh into 22.7 to 25.9 pF, with a settling window that shorts the filters
     - pn_ln prints the core-current term; startup and replica rows with the filters in
       (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): 19.7 to 21.1 pA/rtHz at 1 MHz, core-current term -118.3 to -119.0 dBc/Hz at
       the worst Vtune, against the budget's -121; startup and replica rows met)
   * - R13
     - The tank term was 9 to 11 dB above a clean tank: the tail set 67% of it, the ISF
       has an rms of 1.0, and 0.5 um varactors lost as much as the coil.
     - erodes phase-noise margin
     - 5 pF source capacitor, tail units of 60/1.5 um at a gm/Id of 5.3, 0.25 um varactors
     - pn prints the tank term at every corner (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): -112.4 to -113.8 dBc/Hz in
       low-noise mode, short of the budget's -116, because the 5.2 nH coil of R14 lowers the
       tank resistance)
   * - R14
     - The adaptive bias holds the current, so the low-noise swing is the current times the
       tank resistance: 1.99 V peak differential at ff_cold, code 0, over the pair's
       1.65 V oxide rating.
     - device limits broken in normal use
     - 5.2 nH coil, 220 um pair, a peak clamp of three diode-connected pMOS each way, pair
       wells on `source`
     - the stress rows at every corner (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): largest oxide voltage 1.41 V and largest
       drain-source voltage 1.41 V, both on the pair at ss_cold)
   * - R15
     - The whole sign-off took 46.5 minutes on 8 cores; a 2-core machine would pass CI's
       120-minute stop.
     - CI time-out
     - trapezoidal integration at 10 ps, runs from the DC point measured from 80 to 105 ns,
       the drawn core simulated with its fingers merged, collapsed buffer sinks
     - the README's CPU table from the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): 34.5 minutes on 8 cores (32.0 in the run of commit 7826d24), over the budget; 23.7 minutes in the clean-clone run of commit d219512, with the model bench
   * - R16
     - ff_cold, code 0: a current capped at 1.8 mA still gives 1.65 to 1.83 V; an inverted
       channel shields the well, so a transistor's oxide sees gate-source and gate-drain.
     - would leave the stress row failing
     - the stress figures judge gate-source and gate-drain of transistors and gate-to-well
       of varactors; the cap comes from the coil and clamp, not the current, because the
       core-current rows measure the error from 2.0 mA
     - stress rows at every corner (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): met)
   * - R17
     - A fixed bypass after en covers neither a range edge nor a re-enable 200 ns after a
       disable, and may close before the slowest start.
     - blocks start-up rows and mode changes
     - a settling window opened by every en rise and range edge and reset at once by en
       low, 1.8 us at ff_cold to 3.9 us at ss_cold
     - startup rows (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): worst 279 ns at ss_hot); make mode-changes, recorded in
       doc/mode_changes.rst (every edge recovered within 1 us at ss_cold and ff_cold)
   * - R18
     - Benches from the DC point read transients: lagging tail gates and megohm varactor
       gates that hold their charge for microseconds.
     - blocks current and coverage rows
     - benches open the window with an .ic on its timing node and record from 60 to 72 ns at reltol 1e-4;
       every such bench prints the drift of the tail and varactor gate means and fails
       above 1 mV; the gate sensitivity comes from separate settled runs
     - tune, current, buffer, power and pn benches (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): no bench failed its drift
       check); the varactor gates keep a few millivolts of swing shift at the window's
       close, about 1 to 3 MHz, described in the design notes
   * - R19
     - The budget lines summed to -112.8 dBc/Hz with nothing left for layout, the filter
       gave 1.8 to 2.0 nV/rtHz, and at 100 kHz the resistor terms rise 40 dB a decade.
     - erodes the -110 margin
     - lines of -116, -121 and -123; filters of 22.7 and 25.9 pF at 0.81 Mohm; the 100 kHz
       stretch row printed with its reason
     - pn prints each term (the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): -111.3 dBc/Hz at the worst corner in low-noise mode,
       -112.3 in low-power mode, and -83.6 dBc/Hz at 100 kHz at typical, unmet)
   * - R20
     - At about 290 CPU seconds per simulated microsecond the first cut already used 66 us
       of oscillation, and the new pushing and gate runs would add about 95 us.
     - CI time-out
     - as R15, with the CPU table written before the benches were added
     - the README's CPU table from the clean-clone sign-off run of 2026-12-23 (commit 8f97bfe, drawn core extracted): about 263 minutes of wall time per run summed over
       the benches (243 in the run of commit 7826d24), over the 200 planned; about 149 in the clean-clone run of commit d219512
   * - R21
     - Low-noise mode at typical, code 4, Vtune 0.6 V swings 1.82 times the low-power swing for 2.5 times the current. The pair is in triode at the peaks, sets 78% of the tank term and raises the ISF, so low-noise mode is the noisier one at three corners of four.
     - the mode misses its purpose; thin margin on the main figure
     - the peak clamp limits at the peaks below the knee, low-noise mode 2 dB under low-power mode's worst corner, a recorded knee sweep
     - open: the core redesign with the clamp rule, listed in signoff/pending (low_noise_mode). The clean-clone sign-off run of commit 8a1fd64 meets the main figure by 0.05 dB at typical (-110.05 dBc/Hz) against -113.9 in low-power mode there, so the mode is still the noisier one
   * - R22
     - Low-power mode at Vtune 0.15 V: Kvco +5 to +13 MHz/V at every corner, because the varactors are D=S=B capacitors on vtune whose gates reach accumulation.
     - positive feedback for a PLL near the rail
     - n-well on vdd, gate bias set afresh, band plan centred again, varactor oxide judged gate to channel
     - open: listed in signoff/pending (kvco_sign)
   * - R23
     - The tank term, about 80% of the total, was taken at Vtune 0.6 V alone and added to FM terms at five Vtune values.
     - hides up to 1 dB of the main figure
     - the tank term at the Vtune values that can be worst, chosen from a recorded sweep
     - make tank-record at typical and ss_hot in low-noise mode: -112.0 to -112.9 dBc/Hz over Vtune from one injection set, so every value lies within 1 dB. Injections of its own at 0.15 V read 1.5 dB worse, so pn now injects at 0.15 V and takes the tank term at 0.15 and 0.35 V, the worse standing in at the other values (single-bench run of pn_ln at typical: -110.54 dBc/Hz). The record at ss_cold failed and the low-power mode and ff_cold were not recorded (signoff/pending, tank_record)
   * - R24
     - The held-phase noise was taken at the carrier and treated as white, so the flicker of the pair and the clamp was not counted.
     - hides margin at 1 MHz and more at 100 kHz
     - white noise by the 64-phase mean, the flicker excess added per device through the phase mean of its signed effective ISF
     - pn prints flicker_l1m_dbchz and flicker_l100k_dbchz; single-bench runs at typical: -121.6 (low-noise) and -125.3 dBc/Hz (low-power) at 1 MHz; unit tests with a known answer and with the odd-ISF cancellation
   * - R25
     - The tail's noise near DC reaches both the tank term and the core-current term.
     - about 0.3 to 0.7 dB pessimistic
     - the conservative double count is kept and its size printed
     - pn prints tail_twice_db: 0.60 and 0.68 dB in low-noise mode at typical and ff_cold, 0.18 and 0.36 dB in low-power mode (single-bench runs)
   * - R26
     - Each held phase solved the DC point with the pair current equal to the tail current, while the running pair draws a pulsed current from the source capacitor.
     - the held-phase noise saw the wrong pair current
     - `source` held at its transient value through 100 H, open at the carrier and the offsets
     - pn prints source_hold_mv: under 0.001 mV at every corner run; at ss_cold in low-noise mode some held phases fell back to a transient operating point and the bench now fails there (signoff/pending, phase_noise_ln)
   * - R27
     - The replica bench held `source`, so the tail's own path, positive feedback with gain over 1 below about 100 kHz, was never in the measured loop.
     - a latch-up path never shown stable
     - the OTA a cell of its own, the whole loop broken at its output at the DC point, the replica margin at the oscillating point, a sign condition from settled runs
     - replica at every corner (single-bench runs): whole loop at the DC point 66.5 to 85.6 degrees, replica alone at the oscillating point 65.7 to 92.3 degrees, tail ratio 0.039 or less against 1 (rows replica_sign_ln and replica_sign_lp); make crossings: met at every crossing
   * - R28
     - Benches closed a short window that left the varactor gates 4 to 18 mV above their running mean, the 10 ps step reads the carrier low, and after the real window closes the tail gates rise 0.7 to 1.3 mV above `gate_rep` through the filters.
     - figures not those of the running VCO
     - runs start with the window shut and bench holds at the running values; the step error recorded; the long records outside CI
     - make long-record at every corner in both modes; make step-error: -3.1 to -5.2 MHz, under the coverage margins; varactor gates leave within 0.12 mV of their running mean. The long records' own gates drift at reltol 1e-4, so the benches read 1.4 to 2.6 MHz above them in two of eight cases. At the current rows' worst grid point the settled current is 9.1% under nominal (design notes, core current at the running state; signoff/pending, current_lp)
   * - R29
     - The current rows' mismatch samples ran at typical only.
     - the 6% row unproven where it is tightest
     - 30 samples at each current row's worst grid point
     - make mismatch-record (doc/records/mismatch_worst_grid.txt)
   * - R30
     - Low-power loop gain 2.012 at ss_hot and 2.004 at ff_hot_low.
     - no start-up margin against a 1% error
     - clamp caps the swing, so the coil can grow back; 2.2 or more at every corner and crossing
     - open: listed in signoff/pending (loop_gain_margin); make crossings on the shipped design: 2.004 at ff_hot_low
   * - R31
     - Class-C pair bias at ff_cold, low-noise, code 0 puts the off device's drain-source voltage over 1.5 V and cuts the low-power loop gain under 2.
     - would break two rows
     - struck from the levers
     - stress and loop-gain rows (the clean-clone sign-off run of commit 8a1fd64: the largest
       drain-source voltage is 1.43 V in low-noise mode at ss_cold, 4.6% under the 1.5 V
       rating and over the plan's 1.4 V target, up from 1.40 V because the core current no
       longer runs 2 to 3% low; the clamp of R21 is to lower it. The low-power loop gain is
       2.056 at ss_hot, 2.8% over its limit, as R30)
   * - R32
     - One Q-12 coil serves 2.0 and 0.8 mA and a 2.4 times spread of tank resistance, so the targets for loop gain, mode noise and mode shift cannot all be met at once.
     - targets not reachable together
     - loop gain 2.2, low-noise 2 dB under low-power worst against worst, two code steps between modes
     - open, with R21 and R30
   * - R33
     - The estimator amendments as first written would hold `source` with a voltage source, could count the tail zero times, and could count a band twice.
     - estimate optimistic by up to 1.5 dB
     - hold through an element open at AC, white by the phase mean only with the flicker excess added, no path dropped from both terms
     - estimator unit tests (tests/isf.test) with known answers, both orders and garbled input
   * - R34
     - A 4 ps step, 12 us records or gates left to settle in CI would take hours, and a 1 mV check against `varbias` fails when the gates are settled.
     - CI time-out; a check that fails on physics
     - 10 ps in CI with the recorded step error, holds at the running values, long records outside CI, the offset judged against the running mean
     - the README's CPU table from the clean-clone run; the whole run is over its 25-minute budget (signoff/pending, ci_time)
   * - R35
     - The whole bias loop at the oscillating point needs `source` held for .ac, and a break that leaves the tail loop closed measures an unstable open system.
     - unmeasurable as first written
     - whole loop at the DC point broken at the OTA output, the replica loop alone at the oscillating point, the sign condition from settled runs
     - as R27; the locked margin rows take the worse of the two, 65.7 degrees worst (ff_cold, low-noise mode)
   * - R36
     - Low-power mode at ff, 85 C, 1.08 V: the oscillating source node sits at 0.276 V, the OTA's tail at 0.136 V and the replica sink's cascode has 31 mV across it, so the loop loses its gain and the core current settles 9.1% low; 26 of 30 mismatch samples there exceed 6%.
     - a locked row missed
     - the loop keeps its gain over the whole grid: sink devices out of triode at the lowest `repd`, four OTA saturation margins of 50 mV each
     - the clean-clone sign-off run of commit 8a1fd64: 1.04% and 1.16% worst over the grids at every corner (rows met). The cause was the sink, 7% short at 0.24 V, now a cascoded reference and sink with matched drain voltages (design notes, bias loop at the lowest source node). make mismatch-record at ff, 85 C, 1.08 V: worst 0.67% and 1.90% in 30 samples. The loop gain is 40 dB or more and the OTA margins 50 mV or more except at 1.08 V on ss and typical, where the OTA's output floor reads down to -111 mV and the loop gain 26.4 dB (rows bias_loop_gain and bias_ota_margin, in signoff/pending; design notes, OTA output floor at 1.08 V)
   * - R37
     - The 72 ns current bench reads the current while the loop still settles, and the 1 mV drift check passes.
     - a row's figure off by 2.8 points
     - a record to 400 ns at the current rows' worst grid points agreeing with CI within 0.3%
     - make settled-long: 0.21% (low-power) and 0.03% (low-noise) of nominal between the 72 ns bench and the 380 to 400 ns mean at ff, 85 C, 1.08 V (doc/records/settled_long.txt)
   * - R38
     - The ISF rms follows the pushing, largest at the peaks where the pair is in triode; amplitude turned into phase costs up to 5.5 dB of the tank term.
     - sets the low-noise miss
     - a tank capacitance that does not follow the amplitude, then the clamp, with targets per mode
     - open: the core redesign (signoff/pending, low_noise_mode)
   * - R39
     - The tank record scaled one injection set by the swing's charge to every Vtune, flattening a 1.5 dB spread.
     - the worst Vtune chosen from a flattened record
     - the record injects at each Vtune
     - tcl/pn.tcl in tank mode injects at every Vtune and at the codes nearest 2402 and 2480 MHz; make tank-record at every corner in both modes: the ss_cold low-noise run failed on a held operating point at 1.05 V, and at ff_cold in low-noise mode CI's scaled figure is 0.86 dB optimistic against the record's -110.49 dBc/Hz (doc/records.rst; signoff/pending, tank_record)
   * - R40
     - A white-only oscillator whose noise is its coil gets a flicker term 7.5 dB under its white term, because the excess was taken over the density at the carrier.
     - estimate pessimistic where white series noise dominates
     - the excess over each device's own white floor near DC
     - unit case of a white-only coil oscillator (tests/isf.test): no flicker term; the low-noise flicker term at typical fell from -121.0 to -123.5 dBc/Hz on one netlist
   * - R41
     - tcltest wrote three test files into the project's root, and they were committed.
     - untidy tree; a stale file could be read
     - tests write into a fresh temporary folder; the stray files removed
     - tests/all.tcl and tests/scratch.test; `git status` stays clean after the tests
   * - R42
     - CI took 27.3 to 28.9 minutes on 8 cores, over the 25-minute budget.
     - CI time-out on a smaller machine
     - the held phases' Newton limit and phase count weighed against their error
     - 32 held phases and no failing first Newton attempt, within 0.02 dB: the phase-noise benches took 2794 s against 4635 s. The clean-clone run of commit 8a1fd64 took 27.1 minutes and 196.8 CPU minutes, still over 25 (signoff/pending, ci_time); the README's CPU table
   * - R43
     - At the ss_cold DC point `source` sits near 0.8 V, where a pMOS input pair cannot bias; the low end was lost in the sink's cascode.
     - both first fixes of R36 would give up the ss_cold end
     - nMOS input pair kept, sink devices out of triode, four margins of 50 mV, start-up sink ended on the replica's own current
     - input floor 71.9 mV at ff, 85 C, 1.08 V and input ceiling 89 mV or more at every grid point (current benches); the output floor is missed at 1.08 V (R36). A start-up sink ended by a copy of the replica current was tried and released too early for the OTA's 3 uA to finish the start; the inverter on `repd` stays (design notes, start-up overshoot with the new sink; signoff/pending, startup_sink_sense)
   * - R44
     - One pushing target for both modes has no end point, because the pair alone gives about -30 MHz/mA and the varactor step up to -53 MHz/mA of either sign.
     - would drive the redesign without an end
     - targets per mode: low-noise ISF rms 0.8 and pushing 54 MHz/mA or less; low-power held by its tank line
     - open: the core redesign
   * - R45
     - A clamp set at twice the DC source node never acts at typical, because the running node sits 0.1 to 0.3 V lower.
     - the clamp would leave the pair in triode
     - clamp set by a 50 mV margin on the pair's least source-drain voltage, referred to `source`
     - open: the core redesign
   * - R46
     - The tail gates' leakage drift has a 17 to 25 us time constant that a 400 ns record cannot see.
     - the 6% row judged on an unsettled figure
     - covered as built: each bench starts the tail gates at `gate_rep` plus the DC point's offset at its own grid point
     - the current benches print settled_tail_lp_offset_mv: 1.79 mV at ff, 85 C, 1.08 V in low-power mode (make settled-point)
   * - R47
     - A second injection set at another Vtune would add 30 to 40 CPU minutes to CI.
     - CI time-out
     - CI injects once at the worse of two Vtune values, scales to the other, and takes every term at those two alone
     - pn_ln and pn_lp inject at 0.35 V and scale to 0.15 V (low-noise) or 0.6 V (low-power), from the tank record at typical
   * - R48
     - The README and the datasheet called the varactors inversion-mode, while their diffusions and well are one node on vtune.
     - a datasheet claim the design does not meet
     - the documents name the device as built
     - README and doc/datasheet.rst name a D=S=B MOS capacitor on vtune until the wells go to vdd
   * - R49
     - With ideal linear varactors the ISF stays at 1.02 to 1.09 and the pushing flat, so the varactors alone carry 1.6 to 2.6 dB of the miss; the clamp does not conduct at typical.
     - the varactor redesign alone would leave most of the miss
     - a clamp that conducts below the knee first, the varactor bias second
     - open: the core redesign
   * - R50
     - Slow transistors with bcs passives, low-power mode: code 7 stops at 2411 to 2414 MHz.
     - listen channels under 2410 MHz lost
     - none within the band plan without losing loop gain
     - crossing rows of signoff/vco_crossings.toml; open, out of reach

# 2.4 GHz LC VCO for a Bluetooth Low Energy transceiver (IHP SG13G2)

This is a hard IP block: a 2.4 GHz LC voltage-controlled oscillator for the receive and
listen paths of a Bluetooth Low Energy radio on IHP SG13G2, built from sg13_lv devices for a
1.08 to 1.32 V supply over -20 to 85 C. A pMOS cross-coupled pair with a pMOS tail drives a
5.2 nH centre-tapped coil of Q 12 that sits outside the core. The tail gate is set by
adaptive gate biasing: a replica tail unit carries a copy of the reference current, and a
five-transistor OTA (`vco_ota`, a cell of its own) drives the replica's gate until the
replica drain sits at the tail's own drain voltage, so the core current follows the
reference whatever the threshold and mobility. The tail gates take the replica gate through 0.81 Mohm filters into 23 to 26 pF,
so the reference chain's noise stays off the tank, and a settling window shorts the filters
and the varactor-gate resistors for 1.8 to 3.9 us after every enable and range edge. The
range pin selects 2.0 mA (low-noise mode, receive) or 0.8 mA (low-power mode, listen).
pMOS varactors (MOS capacitors with diffusions and well on vtune, not yet inversion-mode),
AC coupled and biased through megohm resistors, and a 3-bit
binary cap_cmim bank tune it, a peak clamp holds the swing under the oxide rating, and an
AC-coupled source follower drives the divider. The core is drawn (layout/vco_core.tcl) and
every bench simulates it extracted.

```
 iref ──►┌──────────┐ gate_rep, gate_lp, gate_ln ┌──────────────────────────┐ tankp ┌──────┐
 en ────►│ vco_bias │───────────────────────────►│ vco_core (drawn)         │◄─────►│ coil │ 5.2 nH,
 range ─►│ vco_ota, │◄───────── source, repd ────│ pair, tail and replica,  │ tankn │      │ Q 12,
         │ filters, │── plate, varbias, settle ─►│ source capacitor, clamp, │◄─────►│      │ centre
         │ window   │── nbias ──┐                │ varactors, band bank     │       └──────┘ tap to
         └──────────┘           │                └──────────────────────────┘                ground
 vtune, band[2:0] ──────────────┼──────────────►          │ tankp, tankn
                                └──────────────►┌────────────┐ outp, outn
                                                │ vco_buffer │──► 50 fF a side
                                                └────────────┘
```

## Results

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone of
commit a9be1cc on 2026-12-23 (`signoff run signoff/vco.toml`), with `vco_core` drawn and
extracted (fingers merged, coupling of 0.1 fF and more, and the drawn tank wiring in series
with each branch) and `vco_bias`, `vco_ota` and `vco_buffer` from their schematics with
estimated wire loads. Benches from the DC point keep the settling window shut and start with
the tail gates at `gate_rep` plus their leakage offset and the varactor gates at their
running mean. "Worst" is the worst of tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot
(1.08 V, 85 C) and ff_cold (1.32 V, -20 C). Phase-noise figures are estimates: ngspice has
no periodic noise analysis, so they combine .noise at 64 held phases of the cycle, weighted
by an impulse sensitivity function from charge injection at 16 phases, with the flicker
excess of each device through its signed effective ISF, the core-current and varactor-gate
terms from settled runs and .noise, and the tank term at Vtune 0.15 and 0.35 V. doc/datasheet.rst
holds the full table at every corner.

| row | limit | typical | worst |
|---|---|---|---|
| carrier, low-noise, code 4, Vtune 0.6 V | 2400 to 2483.5 MHz | 2437.0 MHz | (typical only) |
| buffer output from enable, low-noise | 300 mV pp or more | 1262 mV | 1063 mV (ss_hot) |
| band coverage margin, low-noise / low-power | 0 MHz or more | 24.2 / 38.6 MHz | 19.4 MHz (ss_cold) / 23.0 MHz (ff_cold) |
| least band overlap, low-noise / low-power | 20% or more | 79.4 / 80.9% | 75.6% (ss_cold) / 77.8% (ss_hot) |
| phase noise at 1 MHz, low-noise (estimate) | -110 dBc/Hz or better | -109.7 dBc/Hz, unmet | -109.7 dBc/Hz (tt), unmet |
| phase noise at 1 MHz, low-power (estimate) | -104 dBc/Hz or better | -114.1 dBc/Hz | -110.6 dBc/Hz (ff_cold) |
| phase noise at 100 kHz, low-noise (estimate, stretch) | -85 dBc/Hz or better | -82.9 dBc/Hz, unmet | (typical only) |
| core current error over supply and temperature, low-noise / low-power | 6% or less | 3.06 / 4.22% | 3.92% / 6.30% (ff_cold, 85 C, 1.08 V), unmet |
| core current error over 30 mismatch samples at typical, low-noise / low-power | 6% or less | 3.24 / 4.51% | (typical only) |
| small-signal loop gain, low-noise / low-power | 2 or more | 5.16 / 2.77 | 3.77 / 2.01 (ss_hot) |
| enable to 90% amplitude, low-noise / low-power | 1000 ns or less | 220 / 130 ns | 280 / 170 ns (ss_hot) |
| bias loop phase margin, low-noise / low-power | 50 degrees or more | 73.9 / 79.4 degrees | 65.7 / 73.5 degrees (ff_cold) |
| bias loop sign, tail path over replica path, low-noise / low-power (the project's own row) | 1 or less | 0.035 / 0.024 | 0.039 (ss_hot) / 0.031 (ff_cold) |
| buffer output, low-power, worse tuning extreme | 300 mV pp or more | 800 mV | 612 mV (ss_hot) |
| supply power, low-noise / low-power | 9 / 6 mW or less | 3.45 / 2.02 mW | (typical only) |
| model frequency error at Vtune 0.6 V, codes 0, 4, 7, both modes | 1% or less | 0.36% | 0.71% (ff_cold) |
| largest oxide voltage, low-noise / low-power (the project's own row) | 1.65 V or less | 1.30 / 1.20 V | 1.40 V (ss_cold) / 1.32 V (ff_cold) |
| largest drain-source voltage, low-noise / low-power (the project's own row) | 1.5 V or less | 1.20 / 0.94 V | 1.40 V (ss_cold) / 1.00 V (ff_cold) |
| coil Q at 2.44 GHz, 27 C (the project's own row) | 11.9 to 12.1 | 12.00 | |

The stress rows are taken from the tuning runs, over every code at both Vtune ends, and
judge the SG13G2 Process Specification's ratings (sections 2.1 and 2.2): a transistor's
gate-source and gate-drain voltage and a varactor's gate-to-well voltage against 1.65 V,
and drain-source against 1.5 V. The loop gain is the ratio of the net negative conductance of
the biased pair to the loss of the tank with the VCO disabled, both from .ac at the DC point
at the frequency where the active tank's susceptance is zero. The bias loop margin is the
worse of the whole loop at the DC point, broken at the OTA output with the replica and the
tail paths live, and the replica loop alone at the oscillating point with `source` held.

In low-noise mode the phase-noise estimate is set by the tank term at Vtune 0.15 V (-110.4
to -111.1 dBc/Hz over the corners, ISF rms 1.00 to 1.34) and the core-current term (-118.3
to -119.3 dBc/Hz). The flicker excess adds -120.0 to -126.0 dBc/Hz inside the tank term, and
the tail's noise near DC is counted in both terms, 0.57 to 0.70 dB on the pessimistic side.
In low-power mode the varactor-gate term (-119.1 to -124.0 dBc/Hz at Vtune 0.6 V) is the
second largest. The 100 kHz stretch row stays unmet because the noise of the bias resistors
above their RC corner falls only as 1/f, so both slow terms rise by 40 dB a decade below
1 MHz.

`signoff run signoff/vco.toml` ends in SIGNOFF OPEN: every row but two is met at every
corner, both planted circuit faults are caught, and the two rows that are missed stand in
`signoff/pending` with their figures and causes. The low-noise phase noise misses -110 dBc/Hz
at typical by 0.26 dB and meets it by 0.15 to 0.38 dB elsewhere, once the flicker, the tank
term at the worst Vtune and the running source node are counted. The low-power current
misses 6% at ff, 85 C and 1.08 V, where the oscillating source node reaches the bias loop's
input floor (design notes, core current at the running state). Neither is signed off. The
100 kHz stretch row is printed as unmet and gates nothing. `signoff run
signoff/vco_core.toml` ends in SIGNOFF PASS (DRC clean in the kit's KLayout deck, LVS
matched, the core's tank capacitance row met and the planted layout fault caught).

## Use

Two commands do everything on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | netlists the schematics, draws the core, and runs the whole VCO from enable at the typical corner (bench `osc`) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`; CI calls it through `.ci/run` |

The project needs `signoff`, the sign-off command installed on this machine. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the list of open items, `signoff/pending`, which `make test` prints. It also needs ngspice 45,
OpenVAF (for the Verilog-A model), xschem, Magic, KLayout with its Python module
(`$PYTHON_EXE`), tclsh 8.6 with tcltest, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`.
`.ci/run` installs tclsh and make from Debian's packages where they are missing and fails
where one of the others is.

Records outside CI are make targets, and their results are committed in doc/:

| target | record |
|---|---|
| `make tuning-curves` | the model fitted at each corner, and its tuning curves of every code in both modes (doc/records/tuning_*.txt) |
| `make pn-offsets` | the phase-noise estimate against offset at typical (doc/records/pn_l?_tt.txt) |
| `make startup-record` | the output amplitude after enable at typical (doc/records/startup_l?_tt.txt) |
| `make plots` | doc/tuning.png, doc/phase_noise.png and doc/startup.png from those records, with gnuplot (Debian's gnuplot-nox, which the target installs) |
| `make results-table VALUES=... RUN=...` | doc/results.rst, the datasheet's results table, from a sign-off run's values.csv |
| `make mode-changes` | en and range toggled while the VCO runs (doc/mode_changes.rst) |
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges (doc/crossings.rst) |
| `make iref-step`, `make layout-plot` | the core current after a reference step; doc/vco_core.png |
| `make long-record` | the whole VCO from enable to 12 us at code 4, Vtune 0.6 V, every corner in both modes (doc/records/long_*.txt) |
| `make step-error` | the carrier at a 10 ps and a 2 ps maximum step, every corner in both modes (doc/records/step_error.txt) |
| `make settled-point` | the core current and tail-gate offsets at the running state, at the current rows' worst grid point and at each corner (doc/records/settled_point.txt) |
| `make settled-long` | the core current to 400 ns with the tail gates held at `gate_rep` plus their offset until 300 ns, against the 72 ns bench, at each current row's worst grid point, ff at 85 C and 1.08 V (doc/records/settled_long.txt) |
| `make mismatch-record` | 30 mismatch samples of each current row at its worst grid point, ff at 85 C and 1.08 V (doc/records/mismatch_worst_grid.txt) |
| `make tank-record` | the phase-noise tank term over Vtune and at the codes of 2402 and 2480 MHz (doc/records/tank_*.txt) |

The datasheet is doc/datasheet.rst.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and a row or check
must fail on it. Each patch's first lines say that it is a deliberate test bug.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/sink_device_missing.patch` | one of the four replica sink devices left out, so the bias loop sets the core current a quarter low | the low-power current row (signoff/vco.toml) |
| `tests/faults/bank_bit2_doubled.patch` | bit 2 of the band bank drawn with eight capacitors a side in place of four, in the schematic and the layout alike | the typical carrier row (signoff/vco.toml); the model bench fits 399 fF for code 4 in place of 146 fF |
| `tests/faults/pair_gate_to_own_drain.patch` | the gates of half the pair wired to their own drain in the layout | LVS (signoff/vco_core.toml) |
| `tests/faults/ota_inputs_swapped.patch` | the inputs of the bias OTA (`vco_ota`) swapped | not caught cleanly, so it is not in sign-off and stands in `signoff/pending` |

The sink fault reads 20.4 to 22.2% on the low-power current row at ss_cold and ff_cold
(single-bench runs of current_lp on a patched copy). The OTA fault was aimed at the
low-power loop gain, which it now takes only from 2.056 to 1.973 at ss_hot, while its DC
point at ss_cold fails Newton, gmin and source stepping and was still in ngspice's
transient operating point after 16 minutes. With the OTA swapped the start-up sink and the
inverter on `repd` hold the replica near its current on their own, so osc at typical reads
2419.9 MHz and 1241 mV, as the clean design does (single-bench runs of loopgain and osc on a
patched copy). The patch stays in tests/faults as a listed miss until the start-up sink no
longer regulates the loop.

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high enables; low turns off the OTA, the start-up sink and the buffer, pulls the replica gate to vdd and holds the settling window open |
| range | in | high selects low-noise mode (2.0 mA), low selects low-power mode (0.8 mA) |
| band2..band0 | in | binary band code; a set bit adds bank capacitance, so code 0 is the highest band |
| vtune | in | 0.15 to 1.05 V; raising it lowers the frequency |
| iref | in | 50 uA into the pin |
| outp, outn | out | buffer outputs, for a divider input of 50 fF a side |

## Repository

| folder | contents |
|---|---|
| `xschem/` | the leaf cells `vco_core`, `vco_bias`, `vco_ota` and `vco_buffer`, schematics and symbols |
| `spice/` | the hand-written top level `vco` and the coil model |
| `model/` | the Verilog-A model `vco.va` and `vco.spice`, which puts it in place of the transistor-level `vco` |
| `layout/` | the Magic script that draws `vco_core`, the EXTBlock step and the layout plot |
| `bench/` | ngspice testbenches, one a file, the shared harness and run bodies they include, and the crossings configuration |
| `tcl/` | measurements: waveforms, tuning, stress, drift, loop gain and stability (`measure.tcl`), the phase-noise estimator (`isf.tcl`, `pn.tcl`), the model's fit and bench (`fit.tcl`, `model.tcl`), the command benches' decks (`runs.tcl`), the benches' post-processing (`post.tcl`), the drawn core's simulated netlist (`extracted.tcl`) and the records (`curves.tcl`, `records.tcl`, `datasheet.tcl`) |
| `signoff/` | the sign-off configurations (`vco.toml` of kind models, `vco_core.toml` of kind analog), the locked limits and the open items |
| `tests/` | tcltest cases of the measurement code, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, design notes, the drawn core, records (`doc/records/`), plots and their gnuplot scripts (`doc/plots/`) |

## Simulation time

The whole `.ci/run` on a clean clone of commit a9be1cc took 28.9 minutes of wall time on
8 cores (2026-12-23), with 209.5 CPU minutes: 26.6 minutes for the VCO's rows, 2.2 minutes
for its two planted faults, and under a minute for the build, the unit tests and the drawn
core's configuration. That is over the 25-minute budget, and it stands in signoff/pending.
The table gives each bench's wall seconds per run from the same run, summed over its runs,
with more simulations than cores running at most times, so these are upper figures of its
CPU time. One ngspice thread a run, trapezoidal integration with a 10 ps maximum step,
reltol 1e-4.

| bench | runs | simulated per run | wall s, all runs | change against commit d219512 |
|---|---|---|---|---|
| pn_ln, pn_lp | 8 | the code search, 3 injection runs and 2 steady runs per Vtune value (72 ns each), then .noise at 64 held phases with a Newton limit of 1000 | 4635 | +1280: held phases with the device list and a Newton limit of 1000, fewer injection runs |
| tune_ln, tune_lp | 8 | 16 runs of 72 ns | 2177 | +378: the start's holds and the record from 0 ns |
| current_ln, current_lp | 92 | 72 ns | 1412 | +183 |
| startup_ln, startup_lp | 8 | 2 runs of 420 ns and a settled run a Vtune end | 1495 | +408: the settled final amplitude |
| model | 4 | 20 runs of 72 ns in two ngspice runs side by side, then the model | 991 | +275 |
| replica | 4 | .ac at the DC point and at the oscillating point in both modes, and 4 settled sign runs | 503 | +233: the whole loop and the sign runs |
| osc | 4 | 420 ns | 463 | +141 |
| buffer | 4 | 2 runs of 72 ns | 113 | +22 |
| power | 1 | 2 runs of 72 ns | 41 | +11 |
| loopgain, coil | 5 | .ac only | 27 | +3 |
| planted faults (vco.toml) | 2 | current_ln at every corner (now loopgain); osc at typical after a layout build | 129 of wall time | -57: the bank fault moved from tune_lp at four corners to osc at typical |

The benches sum to about 198 minutes of wall time, about 209 CPU minutes with the model
bench's second process and the faults, over the 200 planned. A 2-core machine would need
about 105 minutes, close to CI's 120-minute stop. The clean-clone run of commit 3f072b5, which aims the OTA
fault at the low-power loop gain (a .ac bench of about 30 s) in place of current_ln over its
grid, ended with exit 0, 141 tests passed and 0 failed, SIGNOFF OPEN on signoff/vco.toml with
both faults caught in 94 s, and SIGNOFF PASS on signoff/vco_core.toml. It took 32.0 minutes
and 213.7 CPU minutes, because two phase-noise record runs (make pn-offsets) shared the
machine for its first 20 minutes, so its time is not the table's.

## Design notes and review

`doc/design_review.rst` holds the review of the plan, each finding with the test or run
that covers it, `doc/design_notes.rst` the failures met while designing, with their causes
and fixes, and `doc/vco_core_layout.rst` the drawn core. The IP has no synthesised logic:
its pins are static, and the band-bit inverters and the settling window are transistors in
the leaf cells.

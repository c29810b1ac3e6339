# 2.4 GHz LC VCO for a Bluetooth Low Energy transceiver (IHP SG13G2)

This is a hard IP block: a 2.4 GHz LC voltage-controlled oscillator for the receive and
listen paths of a Bluetooth Low Energy radio on IHP SG13G2, built from sg13_lv devices for a
1.08 to 1.32 V supply over -20 to 85 C. A pMOS cross-coupled pair with a pMOS tail drives a
5.2 nH centre-tapped coil of Q 12 that sits outside the core. The tail gate is set by
adaptive gate biasing: a replica tail unit carries a copy of the reference current, and a
five-transistor OTA drives the replica's gate until the replica drain sits at the tail's own
drain voltage, so the core current follows the reference whatever the threshold and
mobility. The tail gates take the replica gate through 0.81 Mohm filters into 23 to 26 pF,
so the reference chain's noise stays off the tank, and a settling window shorts the filters
and the varactor-gate resistors for 1.8 to 3.9 us after every enable and range edge. The
range pin selects 2.0 mA (low-noise mode, receive) or 0.8 mA (low-power mode, listen).
Inversion-mode pMOS varactors, AC coupled and biased through megohm resistors, and a 3-bit
binary cap_cmim bank tune it, a peak clamp holds the swing under the oxide rating, and an
AC-coupled source follower drives the divider. The core is drawn (layout/vco_core.tcl) and
every bench simulates it extracted.

```
 iref ──►┌──────────┐ gate_rep, gate_lp, gate_ln ┌──────────────────────────┐ tankp ┌──────┐
 en ────►│ vco_bias │───────────────────────────►│ vco_core (drawn)         │◄─────►│ coil │ 5.2 nH,
 range ─►│ OTA,     │◄───────── source, repd ────│ pair, tail and replica,  │ tankn │      │ Q 12,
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
commit 7826d24 on 2026-12-23 (an earlier clean-clone run of commit 8f97bfe, which differs
only in documents and the open items, gave the same figures) (`signoff run signoff/vco.toml`), with `vco_core` drawn and
extracted (fingers merged, coupling of 0.1 fF and more, and the drawn tank wiring in series
with each branch) and `vco_bias` and `vco_buffer` from their schematics with estimated wire
loads. "Worst" is the worst of tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V,
85 C) and ff_cold (1.32 V, -20 C). Phase-noise figures are estimates: ngspice has no periodic
noise analysis, so they combine .noise at 64 held phases of the cycle, weighted by an
impulse sensitivity function from charge injection at 16 phases, with the core-current and
varactor-gate terms from settled runs and .noise, taken at the worst of five Vtune values.

| row | limit | typical | worst |
|---|---|---|---|
| carrier, low-noise, code 4, Vtune 0.6 V | 2400 to 2483.5 MHz | 2435.1 MHz | (typical only) |
| buffer output from enable, low-noise | 300 mV pp or more | 1264 mV | 1071 mV (ss_hot) |
| band coverage margin, low-noise / low-power | 0 MHz or more | 29.3 / 38.8 MHz | 17.5 MHz (ss_cold) / 23.4 MHz (ff_cold) |
| least band overlap, low-noise / low-power | 20% or more | 79.4 / 81.0% | 75.5% (ss_cold) / 77.8% (ss_hot) |
| phase noise at 1 MHz, low-noise (estimate) | -110 dBc/Hz or better | -111.3 dBc/Hz | -111.3 dBc/Hz (tt) |
| phase noise at 1 MHz, low-power (estimate) | -104 dBc/Hz or better | -114.1 dBc/Hz | -112.3 dBc/Hz (ff_cold) |
| phase noise at 100 kHz, low-noise (estimate, stretch) | -85 dBc/Hz or better | -83.6 dBc/Hz, unmet | (typical only) |
| core current error over supply and temperature, low-noise / low-power | 6% or less | | 2.43% / 3.75% (ff_cold, 85 C, 1.08 V) |
| core current error over 30 mismatch samples, low-noise / low-power | 6% or less | 2.35 / 2.69% | (typical only) |
| small-signal loop gain, low-noise / low-power | 2 or more | | 3.77 / 2.01 (ss_hot) |
| enable to 90% amplitude, low-noise / low-power | 1000 ns or less | | 279 / 169 ns (ss_hot) |
| replica loop phase margin, low-noise / low-power | 50 degrees or more | | 65.6 / 73.5 degrees (ff_cold) |
| buffer output, low-power, worse tuning extreme | 300 mV pp or more | | 618 mV (ss_hot) |
| supply power, low-noise / low-power | 9 / 6 mW or less | 3.47 / 2.04 mW | (typical only) |
| largest oxide voltage, low-noise / low-power (the project's own row) | 1.65 V or less | 1.30 / 1.20 V | 1.41 V (ss_cold) / 1.32 V (ff_cold) |
| largest drain-source voltage, low-noise / low-power (the project's own row) | 1.5 V or less | | 1.41 V (ss_cold) / 1.00 V (ff_cold) |
| coil Q at 2.44 GHz, 27 C (the project's own row) | 11.9 to 12.1 | 12.00 | |
| model frequency error | 1% or less | not built yet | |

The stress rows are taken from the tuning runs, over every code at both Vtune ends, and
judge the SG13G2 Process Specification's ratings (sections 2.1 and 2.2): a transistor's
gate-source and gate-drain voltage and a varactor's gate-to-well voltage against 1.65 V,
and drain-source against 1.5 V. The loop gain is the ratio of the net negative conductance of
the biased pair to the loss of the tank with the VCO disabled, both from .ac at the DC point
at the frequency where the active tank's susceptance is zero.

In low-noise mode the phase-noise estimate is set by the tank term (-112.4 to -113.8 dBc/Hz
over the corners) and the core-current term (-118.3 to -119.0 dBc/Hz at Vtune 0.35 V, with
about 20 pA/rtHz of core-current noise at 1 MHz), and the varactor-gate term is -127.5 to
-132.0 dBc/Hz. In low-power mode the varactor-gate term (-119.1 to -124.0 dBc/Hz at Vtune
0.6 V) is the second largest. The stretch row at 100 kHz stays unmet because the noise of
the bias resistors above their RC corner falls only as 1/f, so both slow terms rise by
40 dB a decade below 1 MHz.

`signoff run signoff/vco.toml` ends in SIGNOFF OPEN: every row is met except the model row,
which is open in `signoff/pending` with the other parts not built yet (the model, the
datasheet and the model's planted fault). `signoff run signoff/vco_core.toml` ends in
SIGNOFF PASS (DRC clean in the kit's KLayout deck, LVS matched, the core's tank capacitance
row met and the planted layout fault caught).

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

The datasheet is doc/datasheet.rst.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and a row or check
must fail on it. Each patch's first lines say that it is a deliberate test bug.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/ota_inputs_swapped.patch` | the bias OTA's inputs swapped, so the replica loop is positive feedback | the low-noise current row (signoff/vco.toml) |
| `tests/faults/bank_bit2_doubled.patch` | bit 2 of the band bank drawn with eight capacitors a side in place of four, in the schematic and the layout alike | the low-power overlap row (signoff/vco.toml); the model bench fits 399 fF for code 4 in place of 146 fF |
| `tests/faults/pair_gate_to_own_drain.patch` | the gates of half the pair wired to their own drain in the layout | LVS (signoff/vco_core.toml) |

The bank fault fails the low-power overlap row at every corner (-19.8% at tt, -30.8% at
ss_cold, -34.8% at ss_hot and -4.4% at ff_cold, against 20% or more), because codes 3 and 4
no longer meet. The low-power coverage row fails too at tt and ff_cold, and the low-noise
overlap row at every corner (single-bench runs of tune_lp and tune_ln at each corner and of
the model bench at typical on a patched copy; tune_ln ran before the benches moved to
reltol 1e-4).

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
| `xschem/` | the leaf cells `vco_core`, `vco_bias` and `vco_buffer`, schematics and symbols |
| `spice/` | the hand-written top level `vco` and the coil model |
| `model/` | the Verilog-A model `vco.va` and `vco.spice`, which puts it in place of the transistor-level `vco` |
| `layout/` | the Magic script that draws `vco_core`, the EXTBlock step and the layout plot |
| `bench/` | ngspice testbenches, one a file, the shared harness and run bodies they include, and the crossings configuration |
| `tcl/` | measurements: waveforms, tuning, stress, drift, loop gain and stability (`measure.tcl`), the phase-noise estimator (`isf.tcl`, `pn.tcl`), the model's fit and bench (`fit.tcl`, `model.tcl`), the command benches' decks (`runs.tcl`), the benches' post-processing (`post.tcl`), the drawn core's simulated netlist (`extracted.tcl`) and the records (`curves.tcl`, `records.tcl`, `datasheet.tcl`) |
| `signoff/` | the sign-off configurations (`vco.toml` of kind models, `vco_core.toml` of kind analog), the locked limits and the open items |
| `tests/` | tcltest cases of the measurement code, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, design notes, the drawn core, records (`doc/records/`), plots and their gnuplot scripts (`doc/plots/`) |

## Simulation time

The whole `.ci/run` on a clean clone took 32.0 minutes of wall time on 8 cores (commit
7826d24, 2026-12-23), over the 25 minutes that it is meant to take; the item is open in
`signoff/pending`. The table gives each bench's wall seconds per run from the same run, summed
over its runs, with more simulations than cores running at most times, so these are upper
figures of its CPU time. One ngspice thread a run, trapezoidal integration with a 10 ps
maximum step.

| bench | runs | simulated per run | wall s, all runs | wall s per us |
|---|---|---|---|---|
| pn_ln, pn_lp | 8 | about 3.3 us in 27 transient runs, then .noise | 6437 | 244 |
| tune_ln, tune_lp | 8 | 16 runs of 105 ns | 3266 | 243 |
| current_ln, current_lp | 92 | 105 ns | 2063 | 214 |
| startup_ln, startup_lp | 8 | 2 runs of 600 ns | 1805 | 188 |
| osc | 4 | 600 ns | 519 | 216 |
| replica | 4 | 2 runs of 150 ns, then .ac | 195 | 163 |
| buffer | 4 | 2 runs of 105 ns | 155 | 185 |
| power | 1 | 2 runs of 105 ns | 41 | 195 |
| loopgain, coil | 5 | .ac only | 32 | |
| planted faults (both configurations) | 2 | current_ln at every corner; LVS | 57 | |

The sum is about 243 minutes of wall time per run against the 200 CPU minutes planned.
The phase-noise benches cost most: each runs the code search, the plan and three injection
runs (about 0.23 us each) and 20 settled runs of 105 ns for the pushing and gate sensitivity
at five Vtune values. The tuning benches come next.

## Design notes and review

`doc/design_review.rst` holds the review of the plan, each finding with the test or run
that covers it, `doc/design_notes.rst` the failures met while designing, with their causes
and fixes, and `doc/vco_core_layout.rst` the drawn core. The IP has no synthesised logic:
its pins are static, and the band-bit inverters and the settling window are transistors in
the leaf cells.

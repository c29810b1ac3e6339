# 2.4 GHz LC VCO for a Bluetooth Low Energy transceiver (IHP SG13G2)

This is a hard IP block: a 2.4 GHz LC voltage-controlled oscillator for the receive and
listen paths of a Bluetooth Low Energy radio on IHP SG13G2, built from sg13_lv devices for a
1.08 to 1.32 V supply over -20 to 85 C. A pMOS cross-coupled pair with a pMOS tail drives a
5.2 nH centre-tapped coil of Q 12 that sits outside the core. The tail gate is set by
adaptive gate biasing: a replica tail unit carries a copy of the reference current, and a
five-transistor OTA (`vco_ota`, a cell of its own) drives the replica's gate until the
replica drain sits at the tail's own drain voltage, so the core current follows the
reference whatever the threshold and mobility. A cascoded sink, whose lower devices sit at
the reference's own drain voltage, takes four times the reference from the replica down to
a replica drain of about 0.2 V. The tail gates take the replica gate through 0.81 Mohm
filters into 23 to 26 pF, so the reference chain's noise stays off the tank, and a settling window shorts the filters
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
commit 2a07fa2 on 2026-12-24 (`signoff run signoff/vco.toml`), with `vco_core` drawn and
extracted (fingers merged, coupling of 0.1 fF and more, and the drawn tank wiring in series
with each branch) and `vco_bias`, `vco_ota` and `vco_buffer` from their schematics with
estimated wire loads. Benches from the DC point keep the settling window shut and start with
the tail gates at `gate_rep` plus their leakage offset and the varactor gates at their
running mean. "Worst" is the worst of tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot
(1.08 V, 85 C) and ff_cold (1.32 V, -20 C). Phase-noise figures are estimates: ngspice has
no periodic noise analysis, so they combine .noise at 32 held phases of the cycle, weighted
by an impulse sensitivity function from charge injection at 16 phases, with the flicker
excess of each device over its own white floor through its signed effective ISF, and the
core-current and varactor-gate terms from settled runs and .noise, at the two Vtune values
where the tank record at typical puts the worst totals. doc/datasheet.rst holds the full
table at every corner.

| row | limit | typical | worst |
|---|---|---|---|
| carrier, low-noise, code 4, Vtune 0.6 V | 2400 to 2483.5 MHz | 2422.7 MHz | (typical only) |
| buffer output from enable, low-noise | 300 mV pp or more | 1236 mV | 872 mV (ss_cold) |
| band coverage margin, low-noise / low-power | 0 MHz or more | 22.6 / 37.5 MHz | 18.0 MHz (ss_cold) / 24.5 MHz (ff_cold) |
| least band overlap, low-noise / low-power | 20% or more | 79.0 / 81.0% | 75.1% (ss_cold) / 77.8% (ss_hot) |
| phase noise at 1 MHz, low-noise (estimate) | -110 dBc/Hz or better | -110.05 dBc/Hz | -110.05 dBc/Hz (tt) |
| phase noise at 1 MHz, low-power (estimate) | -104 dBc/Hz or better | -113.9 dBc/Hz | -110.0 dBc/Hz (ff_cold) |
| phase noise at 100 kHz, low-noise (estimate, stretch) | -85 dBc/Hz or better | -83.4 dBc/Hz, unmet | (typical only) |
| core current error over supply and temperature, low-noise / low-power | 6% or less | 0.92 / 0.53% | 1.04% (ss_cold, -20 C, 1.08 V) / 1.16% (ff_cold, 85 C, 1.08 V) |
| core current error over 30 mismatch samples at typical, low-noise / low-power | 6% or less | 1.31 / 1.40% | (typical only) |
| small-signal loop gain, low-noise / low-power | 2 or more | 5.27 / 2.83 | 3.83 / 2.056 (ss_hot) |
| enable to 90% amplitude, low-noise / low-power | 1000 ns or less | 238 / 142 ns | 314 / 195 ns (ss_cold) |
| bias loop phase margin, low-noise / low-power | 50 degrees or more | 67.9 / 68.7 degrees | 61.0 / 62.6 degrees (ff_cold) |
| bias loop sign, tail path over replica path, low-noise / low-power (the project's own row) | 1 or less | 0.042 / 0.018 | 0.053 / 0.021 (ff_cold) |
| bias loop DC gain, settled, low-noise / low-power (the project's own row) | 40 dB or more | 36.6 / 45.6 dB (85 C, 1.08 V) | 26.4 / 39.8 dB (ss_cold, 85 C, 1.08 V), unmet |
| OTA saturation margin, low-noise / low-power (the project's own row) | 50 mV or more | -73.9 / -28.0 mV (85 C, 1.08 V) | -111 / -88 mV (ss_cold, 85 C, 1.08 V), unmet |
| buffer output, low-power, worse tuning extreme | 300 mV pp or more | 807 mV | 629 mV (ss_hot) |
| supply power, low-noise / low-power | 9 / 6 mW or less | 3.56 / 2.09 mW | (typical only) |
| model frequency error at Vtune 0.6 V, codes 0, 4, 7, both modes | 1% or less | 0.34% | 0.72% (ff_cold) |
| largest oxide voltage, low-noise / low-power (the project's own row) | 1.65 V or less | 1.31 / 1.20 V | 1.43 V (ss_cold) / 1.32 V (ff_cold) |
| largest drain-source voltage, low-noise / low-power (the project's own row) | 1.5 V or less | 1.23 / 0.92 V | 1.43 V (ss_cold) / 1.00 V (ff_cold) |
| coil Q at 2.44 GHz, 27 C (the project's own row) | 11.9 to 12.1 | 12.00 | |

The stress rows are taken from the tuning runs, over every code at both Vtune ends, and
judge the SG13G2 Process Specification's ratings (sections 2.1 and 2.2): a transistor's
gate-source and gate-drain voltage and a varactor's gate-to-well voltage against 1.65 V,
and drain-source against 1.5 V. The loop gain is the ratio of the net negative conductance of
the biased pair to the loss of the tank with the VCO disabled, both from .ac at the DC point
at the frequency where the active tank's susceptance is zero. The bias loop margin is the
worse of the whole loop at the DC point, broken at the OTA output with the replica and the
tail paths live, and the replica loop alone at the oscillating point with `source` held.
The bias loop's DC gain and the OTA's saturation margins come from the devices' operating
points at the DC point and at the settled end of every current run.

The core current now holds within 1.16% of nominal over every corner, supply and
temperature, where the last landing read 6.30% (9.1% settled) at ff, 85 C and 1.08 V. The
cause was the replica sink, which left saturation at the low source node of that point;
its lower devices now sit at the reference's own drain voltage (design notes, bias loop at
the lowest source node). The low-noise phase noise meets -110 dBc/Hz at every corner, by
0.05 dB at typical. At ff_cold the tank record's own injections at Vtune 0.15 V read
-110.49 dBc/Hz, 0.86 dB worse than CI's scaled figure and still inside the limit
(doc/records.rst). That is a hair: low-noise mode is still the noisier mode at typical,
and the core redesign that makes it the quieter one stands in signoff/pending. The 100 kHz
stretch row stays unmet, because the noise of the bias resistors above their RC corner falls
only as 1/f, so both slow terms rise by 40 dB a decade below 1 MHz.

`signoff run signoff/vco.toml` ends in SIGNOFF OPEN: every row of the specification is met
at every corner and both planted circuit faults are caught, and the project's own rows on
the bias loop's DC gain and the OTA's saturation margin miss at 1.08 V on the slow and
typical corners, where a five-transistor OTA cannot drive the replica gate 0.75 V under vdd
while its inputs sit at the source node (design notes, OTA output floor at 1.08 V). They
stand in `signoff/pending` with their figures, and the block is not signed off. `signoff
run signoff/vco_core.toml` ends in SIGNOFF PASS (DRC clean in the kit's KLayout deck, LVS
matched, the core's tank capacitance row met and the planted layout fault caught).

The locked corners pair slow transistors with wcs passives, so a third configuration,
`signoff/vco_crossings.toml`, runs tune_ln and tune_lp with ss transistors and bcs passives
at 1.08 V, -20 and 85 C. There low-power mode does not reach 2400 MHz: code 7 stops at
2411.2 and 2414.0 MHz at Vtune 1.05 V, a coverage margin of -11.1 and -14.0 MHz, while
low-noise mode keeps 16.7 and 24.4 MHz (single-bench runs of both benches in that
configuration; `make tune-crossings` gives the whole supply and temperature range, and
doc/crossings.rst its figures). Three band plans that reached the band there each broke
another row, the typical carrier, the low-power loop gain or the low-noise phase noise
(design notes, band plan with slow transistors and the least cap_cmim). The row stands in
`signoff/pending` as out of reach with those three records, and that configuration ends in
SIGNOFF OPEN.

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
| `make tune-crossings` | tune_ln and tune_lp with ss transistors and bcs passives and with ff transistors and wcs passives, at both ends of the supply and temperature range (doc/crossings.rst) |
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
| `bench/` | ngspice testbenches, one a file, the shared harness and run bodies they include, the circuit and its benches as the sign-off configurations share them (`circuit.toml`), and the crossings configuration |
| `tcl/` | measurements: waveforms, tuning, stress, drift, loop gain and stability (`measure.tcl`), the phase-noise estimator (`isf.tcl`, `pn.tcl`), the model's fit and bench (`fit.tcl`, `model.tcl`), the command benches' decks (`runs.tcl`), the benches' post-processing (`post.tcl`), the drawn core's simulated netlist (`extracted.tcl`) and the records (`curves.tcl`, `records.tcl`, `datasheet.tcl`) |
| `signoff/` | the sign-off configurations (`vco.toml` and `vco_crossings.toml` of kind models, `vco_core.toml` of kind analog), the locked limits and the open items |
| `tests/` | tcltest cases of the measurement code, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, design notes, the drawn core, records (`doc/records/`), plots and their gnuplot scripts (`doc/plots/`) |

## Simulation time

The whole `.ci/run` on a clean clone of commit 2a07fa2 took 30.6 minutes of wall time on
8 cores (2026-12-24, with an empty HOME), with 224.1 CPU minutes: 28.7 minutes for the VCO's
rows, 1.5 minutes for its two planted faults, 9.7 minutes for the crossing configuration's
rows beside them, and under a minute for the build, the unit tests and the drawn core's
configuration. That is over the 25-minute budget, and it stands in signoff/pending. A 2-core
machine would need about 115 minutes, just under CI's 120-minute stop. The table gives each
bench's wall seconds per run from the same run, from the start of its deck to its last
file, summed over its runs. Up to twelve simulations shared the eight cores, so these are
upper figures of its CPU time. One ngspice thread a run, trapezoidal integration with a
10 ps maximum step, reltol 1e-4.

| bench | runs | simulated per run | wall s, all runs | change against commit 8a1fd64 |
|---|---|---|---|---|
| pn_ln, pn_lp | 8 | the code search, one injection set at Vtune 0.35 V and 2 steady runs per Vtune value at two values (72 ns each), then .noise at 32 held phases without the failing first Newton attempt | 2699 | -95 |
| tune_ln, tune_lp | 8 | 16 runs of 72 ns | 3567 | +1268 |
| tune_ln, tune_lp (vco_crossings.toml) | 4 | 16 runs of 72 ns | 1922 | new |
| startup_ln, startup_lp | 8 | 2 runs of 420 ns and a settled run a Vtune end | 2070 | +260 |
| current_ln, current_lp | 92 | 72 ns, with the bias loop's operating points | 1819 | +222 |
| model | 4 | 20 runs of 72 ns in two ngspice runs side by side, then the model | 1071 | -107 |
| replica | 4 | .ac at the DC point and at the oscillating point in both modes, and 4 settled sign runs of 96 ns | 749 | -45 |
| osc | 4 | 420 ns | 701 | +294 |
| buffer | 4 | 2 runs of 72 ns | 133 | +11 |
| power | 1 | 2 runs of 72 ns | 47 | +9 |
| loopgain, coil | 5 | .ac only | 39 | +5 |
| planted faults (vco.toml) | 2 | current_lp over its grid at every corner (sink fault); osc at typical after a layout build (bank fault) | 90 of wall time | -12 |

The benches sum to about 245 minutes of wall time, against 185 for commit 8a1fd64, whose
decks and circuit were the same. The CPU time rose by 27.3 minutes, most of it the crossing
configuration's four tuning runs. The rest of the rise in wall time is the slower progress of
every run while twelve simulations shared the cores.

## Design notes and review

`doc/design_review.rst` holds the review of the plan, each finding with the test or run
that covers it, `doc/design_notes.rst` the failures met while designing, with their causes
and fixes, and `doc/vco_core_layout.rst` the drawn core. The IP has no synthesised logic:
its pins are static, and the band-bit inverters and the settling window are transistors in
the leaf cells.

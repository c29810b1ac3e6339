# 2.4 GHz LC VCO for a Bluetooth Low Energy transceiver (IHP SG13G2)

This is a hard IP block: a 2.4 GHz LC voltage-controlled oscillator for the receive and
listen paths of a Bluetooth Low Energy radio on IHP SG13G2, built from sg13_lv devices for a
1.08 to 1.32 V supply over -20 to 85 C. A pMOS cross-coupled pair with a pMOS tail drives a
7 nH centre-tapped coil of Q 12 that sits outside the core. The tail gate is set by adaptive
gate biasing: a replica of the tail carries a copy of the reference current, and a
five-transistor OTA moves the common tail gate until the replica drain sits at the tail's
own drain voltage, so the core current follows the reference whatever the threshold and
mobility. The range pin selects 2.0 mA (low-noise mode, receive) or 0.8 mA (low-power mode,
listen). Inversion-mode pMOS varactors and a 3-bit binary cap_cmim bank tune it, and an
AC-coupled source follower drives the divider.

```
 iref ──►┌──────────┐ gate_lp, gate_ln ┌──────────────────────────┐ tankp ┌──────┐
 en ────►│ vco_bias │─────────────────►│ vco_core                 │◄─────►│ coil │ 7 nH, Q 12,
 range ─►│          │◄── source, repd ─│ pair, tail and replica,  │ tankn │      │ centre tap
         │          │───── plate ─────►│ varactors, band bank     │◄─────►│      │ to ground
         └──────────┘── nbias ──┐      └──────────────────────────┘       └──────┘
 vtune, band[2:0] ──────────────┼────────────►    │ tankp, tankn
                                └──────────────►┌────────────┐ outp, outn
                                                │ vco_buffer │──► 50 fF a side
                                                └────────────┘
```

## Results at typical

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone on
2026-12-22 (`signoff run signoff/vco.toml`, schematic netlists with estimated wire loads, no
layout yet), at the typical corner (tt, 1.2 V, 27 C) unless the row says otherwise. The
worst corner is from the same run. Phase-noise figures are estimates: ngspice has no periodic
noise analysis, so they combine .noise at 64 held phases of the cycle with an impulse
sensitivity function from charge injection at 16 phases, plus a current-pushing term.

| row | limit | typical | worst corner |
|---|---|---|---|
| carrier, low-noise, code 4, Vtune 0.6 V | 2400 to 2483.5 MHz | 2441.8 MHz | (typical only) |
| buffer output from enable, low-noise | 300 mV pp or more | 1306 mV | 1095 mV (ss_cold) |
| band coverage margin, low-noise / low-power | 0 MHz or more | 37.7 / 49.8 MHz | 29.1 / 30.6 MHz (ff_cold) |
| least band overlap, low-noise / low-power | 20% or more | 71.2 / 75.8% | 67.2% (ss_cold) / 72.9% (ss_hot) |
| phase noise at 1 MHz, low-noise (estimate) | -110 dBc/Hz or better | -100.8 dBc/Hz | -100.0 dBc/Hz (ss_cold), open |
| phase noise at 1 MHz, low-power (estimate) | -104 dBc/Hz or better | -110.0 dBc/Hz | -104.4 dBc/Hz (ff_cold) |
| phase noise at 100 kHz, low-noise (estimate, stretch) | -85 dBc/Hz or better | -74.4 dBc/Hz | (typical only) |
| core current error over supply and temperature, low-noise / low-power | 6% or less | 0.64 / 1.39% | 0.85% (ss_cold) / 1.59% (ff_cold) |
| core current error over 30 mismatch samples, low-noise / low-power | 6% or less | 1.84 / 2.23% | (typical only) |
| small-signal loop gain, low-noise / low-power | 2 or more | 5.74 / 3.24 | 4.14 / 2.31 (ss_hot) |
| enable to 90% amplitude, low-noise / low-power | 1000 ns or less | 276 / 294 ns | 363 / 375 ns (ss_cold) |
| replica loop phase margin, low-noise / low-power | 50 degrees or more | 80.2 / 78.7 degrees | 73.6 / 71.4 degrees (ff_cold) |
| buffer output, low-power, worse tuning extreme | 300 mV pp or more | 969 mV | 740 mV (ss_hot) |
| supply power, low-noise / low-power | 9 / 6 mW or less | 3.40 / 1.93 mW | (typical only) |
| model frequency error | 1% or less | not built yet | |
| coil Q at 2.44 GHz, 27 C (the project's own row) | 11.9 to 12.1 | 12.00 | |

The low-noise phase noise and the model row are open, with their reasons, in
`signoff/pending`, which also lists the parts not built yet. The loop gain is the ratio of the
net negative conductance of the biased pair (its output conductance included) to the loss of
the tank with the VCO disabled, both from .ac at the DC point at the frequency where the
active tank's susceptance is zero.

## Use

Two commands do everything on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | netlists the schematics and runs the whole VCO from enable at the typical corner (bench `osc`) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`; CI calls it through `.ci/run` |

The project needs `signoff`, the sign-off command installed on this machine. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the list of open items, `signoff/pending`, which `make test` prints. It also needs ngspice 45,
xschem, tclsh 8.6 with tcltest, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run`
installs tclsh and make from Debian's packages where they are missing and fails where one of
the others is.

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high enables; low turns off the OTA, the start-up sink and the buffer, and pulls both tail gates to vdd |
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
| `bench/` | ngspice testbenches, one a file, and the shared harness they include |
| `tcl/` | measurements: waveforms, tuning, loop gain and stability (`measure.tcl`), the phase-noise estimator (`isf.tcl`, `pn.tcl`) and the benches' post-processing (`post.tcl`) |
| `signoff/` | the sign-off configuration, the locked limits it includes and the open items |
| `tests/` | tcltest cases of the measurement code, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `layout/` | the Magic script that draws `vco_core`, the EXTBlock step and the plot |
| `doc/` | datasheet, design review, design notes and the drawn core (`vco_core_layout.rst`) |

## Simulation time

CPU seconds per simulated microsecond of each bench, one ngspice thread a run, from the
same clean-clone run on 8 cores (every core busy, so these are upper figures). The whole
`signoff run` took 46.5 minutes of wall time there: 44.5 minutes for the specification
rows and 2 minutes for the planted fault. The plan's budget is 40 minutes; the benches
that cost most are the two phase-noise benches (about 10 minutes a corner), the start-up
benches (about 11 minutes a corner) and the tuning benches (about 8 minutes a corner).

| bench | simulated per run | CPU s per us |
|---|---|---|
| osc | 600 ns | 237 |
| tune_ln, tune_lp | 16 runs of 100 ns | 289 |
| startup_ln, startup_lp | 2 runs of 1.2 us | 270 |
| current_ln, current_lp | 200 ns | 305 |
| buffer | 2 runs of 100 ns | 295 |
| power | 2 runs of 200 ns | 283 |
| replica | 2 runs of 150 ns, then .ac | 307 |
| pn_ln, pn_lp | about 2.0 us in 9 runs, then .noise | 290 |
| loopgain, coil | .ac only | 11 s a run |

## Design notes and review

`doc/design_review.rst` holds the review of the plan, each finding with the test or run
that covers it, and `doc/design_notes.rst` the failures met while designing, with their
causes and fixes. The IP has no synthesised logic: its pins are static, and the band-bit
inverters are transistors in the core.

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

RESULTS

## Use

Two commands do everything on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | netlists the schematics, draws the core, and runs the whole VCO from enable at the typical corner (bench `osc`) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`; CI calls it through `.ci/run` |

The project needs `signoff`, the sign-off command installed on this machine. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the list of open items, `signoff/pending`, which `make test` prints. It also needs ngspice 45,
xschem, Magic, KLayout with its Python module (`$PYTHON_EXE`), tclsh 8.6 with tcltest, GNU
make and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs tclsh and make from
Debian's packages where they are missing and fails where one of the others is.

Records outside CI are make targets: `make mode-changes` (en and range toggled while the
VCO runs, doc/mode_changes.rst), `make crossings` (each block's shortest benches at the
crossings of the specification's ranges, doc/crossings.rst), `make iref-step` and
`make layout-plot` (doc/vco_core.png).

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
| `layout/` | the Magic script that draws `vco_core`, the EXTBlock step and the layout plot |
| `bench/` | ngspice testbenches, one a file, the shared harness and run bodies they include, and the crossings configuration |
| `tcl/` | measurements: waveforms, tuning, stress, drift, loop gain and stability (`measure.tcl`), the phase-noise estimator (`isf.tcl`, `pn.tcl`), the benches' post-processing (`post.tcl`) and the drawn core's simulated netlist (`extracted.tcl`) |
| `signoff/` | the sign-off configurations (`vco.toml` of kind models, `vco_core.toml` of kind analog), the locked limits and the open items |
| `tests/` | tcltest cases of the measurement code, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, design notes, the drawn core, records and the layout plot |

## Simulation time

CPUTABLE

## Design notes and review

`doc/design_review.rst` holds the review of the plan, each finding with the test or run
that covers it, `doc/design_notes.rst` the failures met while designing, with their causes
and fixes, and `doc/vco_core_layout.rst` the drawn core. The IP has no synthesised logic:
its pins are static, and the band-bit inverters and the settling window are transistors in
the leaf cells.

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

RESULTS_TABLE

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
| `doc/` | datasheet, design review and design notes |

CPU_TABLE

# nahzero

nahzero is a duty-cycled, auto-zeroed current-sense hard macro on IHP SG13G2 for the perturb-and-observe tracker of a solar-harvesting wearable. On each request it wakes, auto-zeroes a switched-capacitor amplifier with a gain of 20, samples the 0 to 20 mV across its 10 Ω shunt and holds 20 × that voltage for the system's ADC, then powers itself down.

```
   cell +  ──────────── converter (load) ─────────┐
   cell −  ── ISNS ─┐                               │
                    │ ▲ I cell (0 to 2 mA)          │
          SNS_N ◀── │  Rsh 10 Ω rsil                │
          SNS_P ◀── │                               │
                    └── PGND ── VSS ────────────────┘
                     (Kelvin taps carry no current)

   SNS_P, SNS_N ──▶ nz_sw ─────────────────┐  ┌── nz_ota ────────┐
                    Cs 20 units, Cf 1 unit  │◀▶│ two-stage Miller │── OUTP ──▶ ADC 1 pF a side
                    bottom-plate switches   │  │ fully diff., AZ  │── OUTN ──▶
                    AZ gates, Cf gates      │  └───────┬──────────┘
                                            └── nz_cmfb (SC) ◀── VCM 0.55 V
   nz_bias (beta multiplier) ──▶ NBIAS, PBIAS        headers on VDDA, gate PD
   CLK 2 MHz, RST_N, EN ──▶ nz_seq ──▶ nz_drive (kit cells) ──▶ switch gates, TRACK, READY
```

The cell's negative terminal goes to ISNS and the converter returns to VSS, so the cell current enters at PGND and leaves through ISNS. SNS_P is the Kelvin tap at the PGND end, and OUTP − OUTN = +20 (SNS_P − SNS_N) is positive for a harvested current.

## Results

Every figure below is from run A: `signoff run signoff/nahzero.toml` on commit e65cae3, schematic netlists with the kit's pre-layout junction areas and estimated wire loads. No layout has been drawn yet, so nothing is extracted. The verdict of that run was SIGNOFF OPEN, with every row that has a bench met and the rest in `signoff/pending`.

| Row | Limit | Worst value | Corner | Netlist | Run |
|---|---|---|---|---|---|
| function_tt, held error referred to input | ±500 µV | −36.3 µV | tt | schematic | A |
| function, held error referred to input | ±500 µV | −49.1 µV | ff_hot | schematic | A |
| offset after auto-zero, 3σ about the mean, 30 samples | ±300 µV | 198 µV | ff_hot | schematic | A |
| gain, slope from 2 to 18 mV | 19.8 to 20.2 | 19.957 | ff_hot | schematic | A |
| wakeup, to 1 mV of final, ADC attached | ≤ 20 µs | 14.15 µs | tt, ff_hot | schematic | A |
| supply_active (VDDA, drivers' VDDD and VCM) | ≤ 60 µA | 41.0 µA | tt | schematic | A |
| supply_pd (VDDA, drivers' VDDD and VCM) | ≤ 100 nA | 57.9 nA | ff_hot | schematic | A |
| pm_az, worse of ADC attached and detached | ≥ 55° | 80.7° | ss_cold | schematic | A |
| pm_amp, ADC attached | ≥ 55° | 89.5° | tt | schematic | A |
| startup, bias at the end of settling over settled | 0.95 to 1.05 | 0.99994 | ff_hot | schematic | A |
| noise, with sampled kT/C | ≤ 150 µV | not built yet | | | |
| model against transistors | ≤ 2 mV | not built yet | | | |
| sequencer bench, reset test, flow | 0 failures, 0 unknown, 0 violations, slack ≥ 0 | not built yet | | | |
| offset before auto-zero (printed) | | 6.26 mV | ss_cold | schematic | A |
| offset stretch | ±100 µV | 198 µV, missed | ff_hot | schematic | A |
| wake-up stretch | ≤ 10 µs | 14.15 µs, missed | tt, ff_hot | schematic | A |

Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives), ff_hot (ff, 1.32 V, 70 C, bcs passives).

## Commands

The main job, two conversions of the solar cell's current at the typical corner, which prints each conversion's Kelvin voltage, held output and error:

    make && signoff sim signoff/nahzero.toml function --corner tt

The tests, of the project's own measurements and of the committed netlists:

    make test

`.ci/run` builds everything, runs the tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. A whole run took 233 s on 8 cores in the last CI run.

## Requirements

The flow needs the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 and `signoff`, the project's sign-off tool. `signoff` judges what the project builds and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `make plots` needs matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: nz_bias, nz_ota, nz_cmfb, nz_sw |
| `netlist/` | their netlists, written by `make netlist` |
| `spice/` | hand-written compositions: nz_core, nz_drive, nz_top |
| `rtl/` | the sequencer nz_seq in SystemVerilog |
| `benches/` | ngspice decks, bench parts in `lib/`, post-processors in `post/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the post-processors, planted faults in `faults/` |
| `doc/` | datasheet, design review, design failures, plots |

The datasheet is `doc/datasheet.md`.

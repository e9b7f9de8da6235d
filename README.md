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
                    Cs 20 units, Cf 1 unit  │◀▶│ two-stage Miller │── OTP=OUTP ──▶ ADC 1 pF a side
                    bottom-plate switches   │  │ fully diff., AZ  │── OTN=OUTN ──▶
                    AZ gates, Cf gates      │  └───────┬──────────┘
                                            └── nz_cmfb (SC) ◀── VCM 0.55 V
   └──────────── nz_core, drawn in Magic (array, switches and CMFB, OTA) ────────────┘
   nz_bias (beta multiplier) ──▶ NBIAS, PBIAS        headers on VDDA, gate PD
   CLK 2 MHz, RST_N, EN ──▶ nz_seq ──▶ nz_drive (kit cells) ──▶ switch gates, TRACK, READY
```

The cell's negative terminal goes to ISNS and the converter returns to VSS, so the cell current enters at PGND and leaves through ISNS. SNS_P is the Kelvin tap at the PGND end, and OUTP − OUTN = +20 (SNS_P − SNS_N) is positive for a harvested current.

## Results

The figures below are from run D, `signoff run` of `signoff/nahzero.toml` and `signoff/nz_core.toml` on commit 7703284. Every bench there simulates the extraction of the drawn core (`nz_core`, capacitance only), with nz_bias, the drivers and nz_top as schematics with the kit's pre-layout junction areas and nz_top's estimated wire loads. The verdicts were SIGNOFF OPEN for the macro, every row that has a bench met and the rest in `signoff/pending`, and SIGNOFF PASS for the core. The crossing runs are in `doc/crossings.md` (run E, `make crossings` on commit a647bcb, whose design equals that of 7703284).

| Row | Limit | Worst value | Corner | Netlist | Run |
|---|---|---|---|---|---|
| function_tt, held error referred to input | ±500 µV | −63.0 µV | tt | extracted core | D |
| function, held error referred to input | ±500 µV | −63.0 µV | tt | extracted core | D |
| offset after auto-zero, 3σ about the mean, 30 samples | ±300 µV | −100.7 µV | tt | extracted core | D |
| gain, slope from 2 to 18 mV | 19.8 to 20.2 | 19.950 | ff_hot | extracted core | D |
| wakeup, to 1 mV of final, ADC attached | ≤ 20 µs | 14.15 µs | ss_cold | extracted core | D |
| supply_active (VDDA, drivers' VDDD and VCM) | ≤ 60 µA | 39.9 µA | tt | extracted core | D |
| supply_pd (VDDA, drivers' VDDD and VCM) | ≤ 100 nA | 52.8 nA | ff_hot | extracted core | D |
| pm_az, worse of ADC attached and detached | ≥ 55° | 66.9° | ff_hot | extracted core | D |
| pm_amp, ADC attached | ≥ 55° | 88.6° | ff_hot | extracted core | D |
| startup, bias at the end of settling over settled | 0.95 to 1.05 | 1.00003 | ss_cold | extracted core | D |
| core_pm_az, the drawn core alone with a bench bias | ≥ 55° | 64.4° | ff_hot | extracted core | D |
| nz_core DRC and LVS | 0 errors, match | 0 errors, match | | layout | D |
| gain at ff, 70 C, 1.08 V (own row) | 19.8 to 20.2 | 19.935 | ff_hot at 1.08 V | extracted core | D |
| gain at ss, 0 C, 1.32 V (own row) | 19.8 to 20.2 | 20.063 | ss_cold at 1.32 V | extracted core | D |
| noise, with sampled kT/C | ≤ 150 µV | not built yet | | | |
| model against transistors | ≤ 2 mV | not built yet | | | |
| sequencer bench, reset test, flow | 0 failures, 0 unknown, 0 violations, slack ≥ 0 | not built yet | | | |
| offset before auto-zero (printed) | | −5.85 mV | tt | extracted core | D |
| offset stretch | ±100 µV | −100.7 µV, missed | tt | extracted core | D |
| wake-up stretch | ≤ 10 µs | 14.15 µs, missed | ss_cold | extracted core | D |

Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives), ff_hot (ff, 1.32 V, 70 C, bcs passives), with VDDD equal to VDDA. The drawn core measures 110.4 by 221.5 µm (24,454 µm²) with 1,373 fF of extracted wiring capacitance, and both planted faults of this revision are caught (crossed_kelvin_inputs fails the gain row, array_unit_on_wrong_side fails LVS).

## Commands

The main job, two conversions of the solar cell's current at the typical corner on the extracted core, which prints each conversion's Kelvin voltage, held output and error:

    make && signoff sim signoff/nahzero.toml function --corner tt

The tests, of the project's own measurements and of the committed netlists:

    make test

`.ci/run` builds everything, the drawn core included, runs the tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. The crossing runs, outside CI, are `make crossings`. A whole run took 631 s on 8 cores in the last CI run, on a fresh clone of commit 41a6850 with an empty HOME.

## Requirements

The flow needs the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), xschem, Magic, ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with the klayout module and `signoff`, the project's sign-off tool. `signoff` judges what the project builds and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `make plots` needs matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: nz_bias, nz_ota, nz_cmfb, nz_sw |
| `netlist/` | their netlists and the core's one-file schematic, written by `make netlist` |
| `layout/` | the drawn core in Magic Tcl (`nz_core.tcl` joins the array, switch and OTA blocks), the EXTBlock fix and the coupling readout |
| `spice/` | hand-written compositions: nz_core, nz_drive, nz_top |
| `rtl/` | the sequencer nz_seq in SystemVerilog |
| `benches/` | ngspice decks, bench parts in `lib/`, post-processors in `post/`, the bench list both configurations share |
| `signoff/` | the macro's and the drawn core's configurations, the locked limits and the pending list |
| `crossings/` | the crossing corners and the script behind `make crossings` |
| `tests/` | unit tests of the post-processors, planted faults in `faults/` |
| `doc/` | datasheet, design review, design failures, plots |

The datasheet is `doc/datasheet.md`.

# nahzero datasheet

nahzero measures the current of a solar cell for a perturb-and-observe maximum power point tracker. The cell's return current flows through a 10 Ω rsil shunt inside the macro. On each request the macro powers up, auto-zeroes a fully differential switched-capacitor amplifier, samples both Kelvin ends of the shunt on 2 pF per side and transfers the charge onto 100 fF, so the held output is 20 times the shunt voltage. Between requests every analog block is gated off, and the average supply current follows the request rate.

The figures here come from run D (`signoff run` of `signoff/nahzero.toml` and `signoff/nz_core.toml` on commit 7703284) unless a line names another run. In run D every bench simulates the extraction of the drawn core, while nz_bias, the drivers and nz_top stay schematics. The crossings of the specification's ranges are in `doc/crossings.md` (run E, `make crossings` on commit a647bcb, whose design equals that of 7703284).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 1.08 to 1.32 V, gated inside by PMOS headers |
| VDDD | supply | sequencer and switch drivers, same range, never gated |
| VSS | ground | common ground |
| ISNS | input | to the solar cell's negative terminal; the cell current leaves the macro here |
| PGND | ground | shunt return, joined to VSS at the pad; the cell current enters here |
| VCM | input | 0.55 V output common-mode reference from the system, no static load |
| CLK | input | 2 MHz clock |
| RST_N | input | asynchronous reset, low active; it asserts at once and releases on CLK |
| EN | input | conversion request, a level, synchronised by two flops |
| TRACK | output | high in AMP and HOLD; the ADC may connect its sampling capacitor while it is high |
| READY | output | high for a 10 µs read window once the held output is valid |
| OUTP, OUTN | output | held output, OUTP − OUTN = 20 × (V(PGND end) − V(ISNS end)) of the shunt, about VCM |

### Connection

The cell's negative terminal goes to ISNS and its positive terminal to the converter, which returns to VSS. The cell current therefore flows from VSS through PGND and the shunt and out of ISNS, and ISNS sits up to 26 mV below PGND. SNS_P is the Kelvin tap at the PGND end of the shunt and SNS_N the tap at the ISNS end, so a harvested current of 0 to 2 mA gives 0 to +400 mV at the output. Reverse current at night reads negative and stays within the output range.

```
   cell + ──▶ converter ──▶ VSS ── PGND ──┬── SNS_P
                                          │ Rsh 10 Ω   I cell flows upward
   cell − ◀─────────────────────── ISNS ──┴── SNS_N
```

### Using the output

EN high starts a conversion. READY rises 14.5 to 15.0 µs after the EN edge, depending on where the edge falls in the clock period (14.65 µs in the benches), and the held output may be read for the next 10 µs. The macro then lowers TRACK and READY, powers down one clock later and waits for EN to fall before it takes the next request. EN low at any point ends the conversion the same way: while TRACK is high, TRACK and READY fall one clock before the amplifier powers down, so an ADC that samples on the fall of TRACK keeps a valid voltage. The charge the bench's ADC kept after TRACK fell was within 20 µV of the held output, referred to the input, at every corner (adc_kept_err_uv).

## Sequence

| State | Clocks | What happens |
|---|---|---|
| OFF | | headers off, bias pulled down, every switch open |
| SETTLE | 10 | headers on, bias starts, AZ gates closed, AZ-mode Miller capacitors in, CMFB preset for 4 clocks, then refreshed |
| AZ | 4 | unity-gain auto-zero, Cs samples the shunt, Cf at VCM, CMFB refresh for 2 clocks, then stopped |
| SAMPLE | 1 | AZ gates open on the rising edge (the sampling instant), input and Cf-to-VCM gates open on the falling edge |
| AMP | 12 | bottom plates shorted, Cf to the outputs, TRACK high, CMFB refreshed |
| HOLD | 20 | READY high, CMFB refresh stopped |
| RELEASE | 1 | TRACK and READY low, amplifier still powered |
| DONE | until EN falls | as OFF |

The CMFB refresh runs at 250 kHz: P1 for one clock, one clock of gap, P2 for one clock and one more of gap. Its last edge before the sampling instant comes at least 1 µs earlier.

## Characteristics

| Quantity | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Held error at the maximum power point, referred to input (µV) | −63.0 | −62.4 | −25.8 | ±500 |
| Held error near 2 mA, referred to input (µV) | −62.4 | −61.4 | −43.8 | ±500 |
| Gain, slope from 2 to 18 mV | 19.979 | 19.982 | 19.950 | 19.8 to 20.2 |
| Offset after auto-zero, mean ± 3σ, 30 samples (µV) | −100.7 to 30.0 | −77.5 to 17.2 | −82.5 to 81.7 | ±300 |
| Offset after auto-zero without mismatch (µV) | −40.9 | −38.5 | 5.1 | |
| Offset before auto-zero, mean ± 3σ (mV) | −5.85 to 5.05 | −5.87 to 5.08 | | printed |
| Wake-up to 1 mV of final, ADC attached (µs) | 14.15 | 14.15 | 14.15 | ≤ 20 |
| Hold droop over the 10 µs window (mV at the output) | 0.034 | −0.006 | 0.169 | |
| Active current, VDDA + VDDD + VCM (µA) | 39.9 | | 60.9 | ≤ 60 at tt |
| Power-down current, VDDA + VDDD + VCM (nA) | 2.8 | | 52.8 | ≤ 100 at ff_hot |
| Phase margin in AZ, worse of ADC attached and detached (°) | 68.1 | 69.0 | 66.9 | ≥ 55 |
| Phase margin in AZ, drawn core alone with a bench bias (°) | 67.9 | 69.5 | 64.4 | ≥ 55 |
| Phase margin in AMP, ADC attached (°) | 88.7 | 88.9 | 88.6 | ≥ 55 |
| Common-mode margin in AZ / AMP (°) | 87.2 / 123.4 | 97.4 / 129.4 | 75.8 / 113.4 | printed |
| AZ / AMP loop crossover (MHz) | 6.18 / 0.573 | 4.59 / 0.415 | 8.38 / 0.777 | |
| Output common mode after the preset, against VCM (mV) | −29.8 | −46.7 | −4.3 | |
| Bias current at the end of SETTLE over settled | 0.99999 | 1.00003 | 1.00001 | 0.95 to 1.05 |
| NBIAS reference current (µA) | 1.02 | 0.77 | 1.42 | |

The offset without mismatch comes from the offset bench run with no samples on the same commit. Offset before auto-zero at ff_hot is in the run folders only as the row's worst over all corners, −5.85 mV at tt. The power-down current at ff_hot splits into 16.4 nA from VDDA (headers, bias, the two VDDA inverters of the PD drive), 31.7 nA from the drivers on VDDD and 4.7 nA into VCM. The sequencer's own leakage is not in these figures. It runs in Icarus here, and its flow will print it.

![Two conversions at tt](function_tt.png)

![Loop gain at tt](loop_gain_tt.png)

Both plots are made by `make plots` (doc/plots.py) from the run folders of run D, and the layout picture below by doc/layout_png.py from the GDS that `make layout` writes.

## Design

**Bias (nz_bias).** A beta multiplier sets about 1 µA in a 2/1 µm NMOS diode (NBIAS). Its 4:1 pair runs over four rppd segments, because rppd's small temperature coefficient keeps gm flat from 0 to 70 C, and an NMOS cascode holds the drains of the pair so the current moves only about 3% over the supply range. A start-up pull-up on ungated VDDA injects current until the cascode node shows the loop conducting, and then draws under 0.07 µA (48, 32 and 62 nA at tt, ss_cold and ff_hot, hand runs of the block). PD pulls NBIAS to VSS and PDB pulls PBIAS to VDDA, which also gives start-up a known zero-current state. The block draws 2.0 µA at tt (startup bench, run A).

**OTA (nz_ota).** A fully differential two-stage Miller amplifier with a cascoded NMOS input pair of L = 1 µm, a PMOS common-source second stage and cascoded NMOS sinks. Stage one sets its own common mode through long NMOS resistors across its outputs onto its load gates. The CMFB drives the whole second-stage sink, which gives the common-mode loop one inversion, and a falling output cuts its own sink through the hold capacitors. The loads and the second-stage PMOS are wide for a low VSG, so that stage one keeps its cascode in saturation down to 1.08 V at ff and 70 C. Cc is about 0.75 pF with a 10 kΩ rppd nulling resistor, sized for 65° in auto-zero at the worst corner and crossing. In SETTLE and AZ an equal capacitor is switched in beside each Cc, which halves the auto-zero crossover to about 6 MHz at tt. It is released on the falling edge of SAMPLE, after the AZ gates have opened. DC gain is 79 to 87 dB at the corners and crossings, the AZ-loop gain at 100 Hz in hand runs of the stability bench on the schematic. The PMOS header of L = 0.4 µm drops about 16 mV at full current at ff with 1.08 V.

**CMFB (nz_cmfb).** Hold capacitors of 198 fF sit between each output and the control node CMC. Refresh capacitors of 50 fF alternate between VCM and NBIAS (P1) and the outputs and CMC (P2). The preset in SETTLE puts CMC at NBIAS and both outputs at VCM, so the loop starts converged.

**Switch network (nz_sw).** Cs is 20 unit cap_cmim of about 100 fF per side and Cf one unit, with the top plate toward the OTA input. The bottom-plate input switches are 1/0.13 µm NMOS with half-size dummies, and the bottom plates are shorted in AMP, so the OTA input common mode does not move. The AZ gates join each OTA input to its opposite output. Each is a transmission gate of 4/0.4 µm NMOS and PMOS, 2.96 kΩ at ss_cold in a hand run of the block, against a budget of 4 kΩ inside the auto-zero loop. It has no dummies, because its halves switch one inverter apart and a dummy on either complement added charge instead of cancelling it. Every switch PMOS has its n-well on ungated VDDA, so no junction at VCM or at a capacitor plate forward-biases into a gated rail in power-down.

**Drivers (nz_drive).** Kit sg13g2 inverters on VDDD make each switch gate and its complement. The two inverters of the power-down drive run on VDDA, so a VDDD below VDDA cannot leave a header half open.

## Layout of the core

![nz_core as drawn](nz_core_layout.png)

`layout/nz_core.tcl` stacks three blocks on the mirror axis of the core, each drawn by its own procedure: the capacitor array at the bottom, the switches with the CMFB in the middle and the OTA on top. They abut on interface stubs at fixed places, so the summing pair, the bias lines and the power run straight from one block into the next. The core measures 110.4 by 221.5 µm (24,454 µm²) and has 1,373 fF of extracted wiring capacitance (run D).

The 40 Cs and 2 Cf units sit in one array of 6 by 7 units inside a ring of 30 dummy units on VSS. Both Cs groups map onto themselves under the point reflection about the array's centre, where the two Cf units sit. Top plates are strapped on TopMetal1 under a TopMetal2 VSS lid, and bottom plates go down to Metal4 straps. INN and INP leave the array as a matched pair on Metal3 with VSS lines beside them and a Metal4 VSS strip above, and keep that section through the switch block into the OTA's input pair. In the OTA the input pair is common-centroid (A B B A) with dummies at the row ends, and the cascodes, loads, second stage and sinks are interdigitated and mirrored. In the switch block the AZ gates sit right beside the summing pair with grounded strips over their gates, the Cf and sampling switches mirror each other about the axis, and every shared phase line runs the block's whole width beside its complement.

The capacitances that touch the summing nodes, read from the extraction of commit 7703284 with `layout/couplings.py`:

| Summing node | to | same side (fF) | other side's net | other side (fF) |
|---|---|---|---|---|
| INN | OUTP | 0.025 | OUTN | 0 |
| INN | OTP | 0 | OTN | 0 |
| INN | XP | 0.969 | XN | 0.380 |
| INP | OUTN | 0.025 | OUTP | 0 |
| INP | OTN | 0 | OTP | 0 |
| INP | XN | 1.029 | XP | 0.433 |

The wiring across Cf (OUTP and OTP) stays far under the 0.15 fF a side that costs 0.15% of gain. The INN to XP figure lies inside the Cf unit, in the fringe between its own plates and the strap beside it, and every Cs unit carries the same, 1.01 fF from INN to its own bottom plate and 0.45 fF to the other side's, so the ratio of Cs to Cf moves by about 0.03%.

| Phase line | to INN (fF) | to INP (fF) |
|---|---|---|
| SMP | 0.0386 | 0.0386 |
| SMPB | 0.0390 | 0.0390 |
| AMP | 0.0980 | 0.0980 |
| AMPB | 0.0384 | 0.0384 |
| P1, P1B, P2, P2B | 0.0384 | 0.0384 |
| AZ | 0.1287 | 0.1287 |
| AZB | 0.1369 | 0.1369 |

Every line couples to both summing nodes within 0.0001 fF of each other, against a budget of 0.1 fF a line.

## Crossings

The shortest benches of each block ran at ss with 0 C and 1.32 V, ss with 70 C and 1.08 V, ff with 70 C and 1.08 V, ff with 0 C and 1.32 V, both transistor corners against the opposite passives, ff_hot with VDDD at 1.22 V, and 2 mA on the high shunt at 70 C (run E, `doc/crossings.md`). Every row is met there. The worst figures are a gain of 19.925 (ff, 0 C, 1.32 V), a phase margin in AZ of 63.0° (ss with bcs passives), a power-down current of 71.6 nA with VDDD 0.1 V below VDDA, and a held error of −85 µV near 2 mA on the high shunt at 70 C. The active current at ff_hot with the lower VDDD reads 60.6 µA, over the 60 µA that the specification sets at the typical corner only.

## Known limits of this revision

- The offset stretch row (±100 µV) is missed by 0.7 µV at tt, where a systematic −41 µV arises at the falling edge of SMP on the bottom plates of the extracted core. The extracted couplings of the phase lines to both sides are equal, and the source of that step has not been found yet.
- The wake-up stretch row (10 µs) is missed at 14.15 µs. It needs a faster mode of the sequencer.
- The common mode of the outputs sits up to 47 mV below VCM after the preset (ss_cold), because the preset puts CMC on NBIAS, where the sixteen sink units draw a little more than the second stage's PMOS supplies.

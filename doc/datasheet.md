# nahzero datasheet

nahzero measures the current of a solar cell for a perturb-and-observe maximum power point tracker. The cell's return current flows through a 10 Ω rsil shunt inside the macro. On each request the macro powers up, auto-zeroes a fully differential switched-capacitor amplifier, samples both Kelvin ends of the shunt on 2 pF per side and transfers the charge onto 100 fF, so the held output is 20 times the shunt voltage. Between requests every analog block is gated off, and the average supply current follows the request rate.

The figures here come from run A (`signoff run signoff/nahzero.toml` on commit e65cae3) on schematic netlists, unless a line names another run. Nothing is extracted yet.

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
| Held error at the maximum power point, referred to input (µV) | −25.5 | −27.9 | −34.2 | ±500 |
| Held error near 2 mA, referred to input (µV) | −36.3 | −42.2 | −49.1 | ±500 |
| Gain, slope from 2 to 18 mV | 19.968 | 19.960 | 19.957 | 19.8 to 20.2 |
| Offset after auto-zero, mean ± 3σ, 30 samples (µV) | −99.6 to 113 | −58.7 to 69.1 | −171 to 198 | ±300 |
| Offset before auto-zero, mean ± 3σ (mV) | −5.66 to 6.17 | −5.72 to 6.26 | −5.63 to 6.09 | printed |
| Wake-up to 1 mV of final, ADC attached (µs) | 14.15 | 13.69 | 14.15 | ≤ 20 |
| Hold droop over the 10 µs window (mV at the output) | −0.005 | 0.037 | −0.026 | |
| Active current, VDDA + VDDD + VCM (µA) | 41.0 | | 60.9 | ≤ 60 at tt |
| Power-down current, VDDA + VDDD + VCM (nA) | 3.1 | | 57.9 | ≤ 100 at ff_hot |
| Phase margin in AZ, worse of ADC attached and detached (°) | 81.2 | 80.7 | 81.2 | ≥ 55 |
| Phase margin in AMP, ADC attached (°) | 89.5 | 89.6 | 89.6 | ≥ 55 |
| Common-mode margin in AZ / AMP (°) | 92.6 / 92.7 | 98.7 / 97.7 | 85.2 / 86.3 | printed |
| AZ / AMP loop crossover (MHz) | 2.82 / 0.263 | 2.16 / 0.199 | 3.75 / 0.352 | |
| Output common mode after the preset, against VCM (mV) | 1.3 | 4.1 | 11.4 | |
| Bias current at the end of SETTLE over settled | 0.99996 | 1.0000 | 0.99994 | 0.95 to 1.05 |
| NBIAS reference current (µA) | 1.02 | 0.77 | 1.42 | |

The power-down current at ff_hot splits into 16.3 nA from VDDA (headers, bias, the two VDDA inverters of the PD drive), 37.6 nA from the drivers on VDDD and 4.1 nA into VCM. The kit's inv_1 leaks 0.87 nA with its input low and about 2.9 nA with it high, and the fourteen drivers account for most of the VDDD part. The sequencer's own leakage is not in these figures. It runs in Icarus here, and its flow will print it.

![Two conversions at tt](function_tt.png)

![Loop gain at tt](loop_gain_tt.png)

Both plots are made by `make plots` (doc/plots.py) from the run folders of run A.

## Design

**Bias (nz_bias).** A beta multiplier sets about 1 µA in a 2/1 µm NMOS diode (NBIAS). Its 4:1 pair runs over four rppd segments, because rppd's small temperature coefficient keeps gm flat from 0 to 70 C, and an NMOS cascode holds the drains of the pair so the current moves only about 3% over the supply range. A start-up pull-up on ungated VDDA injects current until the cascode node shows the loop conducting, and then draws under 0.07 µA (48, 32 and 62 nA at tt, ss_cold and ff_hot, hand runs of the block). PD pulls NBIAS to VSS and PDB pulls PBIAS to VDDA, which also gives start-up a known zero-current state. The block draws 2.0 µA at tt (startup bench, run A).

**OTA (nz_ota).** A fully differential two-stage Miller amplifier with a cascoded NMOS input pair of L = 1 µm, a PMOS common-source second stage and cascoded NMOS sinks. Stage one sets its own common mode through long NMOS resistors across its outputs onto its load gates. The CMFB drives half of the second-stage sinks, which gives the common-mode loop one inversion. Cc is 1.84 pF with a 7.3 kΩ rppd nulling resistor. In SETTLE and AZ an equal capacitor is switched in beside each Cc, which halves the auto-zero crossover to 2.8 MHz at tt. It is released on the falling edge of SAMPLE, after the AZ gates have opened. DC gain is about 80 dB, and stays above 74 dB from 0.22 to 0.88 V per side at tt and from 0.26 to 0.84 V at ff_hot (open-loop hand runs of the block with an ideal 1 µA reference). The PMOS header of L = 0.4 µm drops 9.6 mV at the 39 µA it carries at tt (a hand run of the stability bench).

**CMFB (nz_cmfb).** Hold capacitors of 198 fF sit between each output and the control node CMC. Refresh capacitors of 50 fF alternate between VCM and NBIAS (P1) and the outputs and CMC (P2). The preset in SETTLE puts CMC at NBIAS and both outputs at VCM, so the loop starts converged.

**Switch network (nz_sw).** Cs is 20 unit cap_cmim of about 100 fF per side and Cf one unit, with the top plate toward the OTA input. The bottom-plate input switches are 1/0.13 µm NMOS with half-size dummies, and the bottom plates are shorted in AMP, so the OTA input common mode does not move. The AZ gates join each OTA input to its opposite output. Each is a transmission gate of 4/0.4 µm NMOS and PMOS with half-size dummies, 2.96 kΩ at ss_cold in a hand run of the block, against a budget of 4 kΩ inside the auto-zero loop. Every switch PMOS has its n-well on ungated VDDA, so no junction at VCM or at a capacitor plate forward-biases into a gated rail in power-down.

**Drivers (nz_drive).** Kit sg13g2 inverters on VDDD make each switch gate and its complement. The two inverters of the power-down drive run on VDDA, so a VDDD below VDDA cannot leave a header half open.

## Known limits of this revision

- The AZ-gate dummies roughly double the offset. Each dummy adds its own random channel charge to the stored node, while the common-mode charge it cancels does not matter to a fully differential circuit. Without them σ fell from 69 to 29 µV at ff_hot in a 16-sample hand run on the same seeds. They stay for now, and the offset stretch row (±100 µV) is missed.
- At ff, 70 C and 1.08 V the held error near 2 mA grew to −132 µV in a hand run of the function bench, a gain of about 19.86. That crossing is not yet a row.
- No block is drawn yet, so offset and wake-up, which the specification judges on the extracted layout, are schematic figures.

# nahzero datasheet

nahzero measures the current of a solar cell for the perturb-and-observe maximum power point tracker of a harvesting wearable. The cell's return current flows through a 10 Ω rsil shunt inside the macro. On each request the macro powers up, auto-zeroes a fully differential switched-capacitor amplifier, samples both Kelvin ends of the shunt on 2 pF per side and transfers the charge onto 100 fF, so the held output is 20 times the shunt voltage. The system's ADC samples that voltage, and between requests every analog block is gated off, so the average supply current follows the request rate.

Unless a line names another run, the figures come from run F, the CI run (`.ci/run`) on a fresh clone of commit 31c255f with an empty HOME, which ended SIGNOFF PASS for both configurations. In run F every bench simulates the extraction of the drawn core (nz_core, capacitance only), while nz_bias, the drivers and nz_top stay schematics with the kit's pre-layout junction areas and nz_top's estimated wire loads. The crossings of the specification's ranges are in `doc/crossings.md` (run G, `make crossings`) and the transfer sweep in `doc/transfer.md` (run H, `make transfer`), both made outside CI on commit 7a1a44c, whose circuit and layout equal those of 31c255f. The working tree then held only edits of documents.

## Use in the harvester

The tracker perturbs the converter's operating point, asks for a conversion, and compares the cell power with the last one. EN starts a conversion, and the tracker reads the ADC once READY is high. The cell's negative terminal goes to ISNS and its positive terminal to the converter, which returns to VSS. The cell current therefore flows from VSS through PGND and the shunt and out of ISNS, and ISNS sits up to 26 mV below PGND. SNS_P is the Kelvin tap at the PGND end of the shunt and SNS_N the tap at the ISNS end, so a harvested current of 0 to 2 mA gives 0 to +400 mV at the output. Reverse current at night reads negative and stays within the output range.

```
   cell + ──▶ converter ──▶ VSS ── PGND ──┬── SNS_P
                                          │ Rsh 10 Ω   I cell flows upward
   cell − ◀─────────────────────── ISNS ──┴── SNS_N
```

The bench's cell is the single-diode model with its maximum power point at 1.0 V and 1.32 mW and about 2 mA of short-circuit current. Near the maximum power point the shunt reads about 13 mV and the output about 262 mV at tt.

## Block diagram

```
   SNS_P, SNS_N ──▶ nz_sw ─────────────────┐  ┌── nz_ota ────────┐
                    Cs 20 units, Cf 1 unit  │◀▶│ two-stage Miller │── OTP=OUTP ──▶ ADC 1 pF a side
                    bottom-plate switches   │  │ fully diff., AZ  │── OTN=OUTN ──▶
                    AZ gates, Cf gates      │  └───────┬──────────┘
                                            └── nz_cmfb (SC) ◀── VCM 0.55 V
   └──────────── nz_core, drawn in Magic (array, switches and CMFB, OTA) ────────────┘
   nz_bias (beta multiplier) ──▶ NBIAS, PBIAS        headers on VDDA, gate PD
   CLK 2 MHz, RST_N, EN ──▶ nz_seq ──▶ nz_drive (kit cells) ──▶ switch gates, TRACK, READY
```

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

## Timing

One character is one clock of 0.5 µs. SAMPLE and RELEASE last one clock each and show as the double bars.

```
state  OFF|SETTLE   |AZ ||AMPLIFY    |HOLD               ||DONE
EN     _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__
PD     ‾‾‾\_______________________________________________/‾‾‾‾‾‾
AZ     ___/‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________________
AMP    __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
TRACK  __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
READY  ______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
                                     <-- read window --->
clock  0         10        20        30        40        50
```

EN high starts a conversion. READY rises 14.5 to 15.0 µs after the EN edge, depending on where the edge falls in the clock period (14.65 µs in the benches), and the held output may be read for the next 10 µs. The benches read it 1 µs after READY rises. The macro then lowers TRACK and READY, powers down one clock later and waits for EN to fall before it takes the next request. EN low at any point ends the conversion the same way: while TRACK is high, TRACK and READY fall one clock before the amplifier powers down, so an ADC that samples on the fall of TRACK keeps a valid voltage. The charge the bench's ADC kept after TRACK fell was within 9 µV of the held output, referred to the input, at every corner (adc_kept_err_uv).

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

The input switches (SMP) follow the AZ gates by half a clock, on the falling edge. The CMFB refresh runs at 250 kHz: P1 for one clock, one clock of gap, P2 for one clock and one more of gap. Its last edge before the sampling instant comes at least 1 µs earlier. When EN falls in SETTLE or AZ, PD rises and the AZ gates open on one edge and the input switches follow half a clock later, as in a conversion, so they stay closed for 250 ns after power-down. Nothing stored then matters, because the next conversion auto-zeroes again.

## Results

Every row of the specification, with its worst value over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff, 1.32 V, 70 C, bcs passives), VDDD equal to VDDA. "Extracted core" means the benches ran the drawn core's extraction with the rest of the macro as schematics.

| Row | Limit | Worst value | Corner | From | Run |
|---|---|---|---|---|---|
| function_tt, held error referred to input | ±500 µV | −58.7 µV | tt | extracted core | F |
| function, held error referred to input | ±500 µV | −58.7 µV | tt | extracted core | F |
| offset after auto-zero, mean ± 3σ of 30 samples | ±300 µV | −111.6 µV | ff_hot | extracted core | F |
| gain, slope from 2 to 18 mV | 19.8 to 20.2 | 19.954 | ss_cold | extracted core | F |
| wakeup, to 1 mV of final, ADC attached | ≤ 20 µs | 14.15 µs | ss_cold | extracted core | F |
| supply_active (VDDA, drivers' VDDD and VCM) | ≤ 60 µA | 39.2 µA | tt | extracted core | F |
| supply_pd (VDDA, drivers' VDDD and VCM) | ≤ 100 nA | 53.1 nA | ff_hot | extracted core | F |
| pm_az, worse of ADC attached and detached | ≥ 55° | 66.5° | ss_cold | extracted core | F |
| pm_amp, ADC attached | ≥ 55° | 89.2° | ff_hot | extracted core | F |
| startup, bias at the end of settling over settled | 0.95 to 1.05 | 1.00005 | ff_hot | extracted core | F |
| noise, input-referred with sampled kT/C, an estimate from .noise | ≤ 150 µV | 139.9 µV | ff_hot | extracted core | F |
| model, held output of the model against the transistors | ≤ 2 mV | 0.165 mV | tt | model and extracted core | F |
| seq_bench, sequencer testbench failures | 0 | 0 | | model with the RTL sequencer | F |
| seq_reset, outputs unknown after reset | 0 | 0 | | RTL sequencer | F |
| flow_violations, routing DRC and antenna | 0 | 0 | | routed sequencer | F |
| flow_slack_slow, 5% derate | ≥ 0 ns | 0.388 ns | slow Liberty | routed sequencer | F |
| flow_slack_fast, 5% derate | ≥ 0 ns | 0.097 ns | fast Liberty | routed sequencer | F |
| core_pm_az, the drawn core alone with a bench bias | ≥ 55° | 63.9° | ss_cold | extracted core | F |
| nz_core DRC and LVS | 0 errors, match | 0 errors, match | | layout | F |
| gain at ff, 70 C, 1.08 V (own row) | 19.8 to 20.2 | 19.937 | ff_hot at 1.08 V | extracted core | F |
| gain at ss, 0 C, 1.32 V (own row) | 19.8 to 20.2 | 19.876 | ss_cold at 1.32 V | extracted core | F |
| offset before auto-zero (printed) | | 5.63 mV | ss_cold | extracted core | F |
| sequencer leakage (printed) | | 49.4 nW | typical Liberty | routed sequencer | F |
| offset stretch | ±100 µV | −111.6 µV, missed | ff_hot | extracted core | F |
| wake-up stretch | ≤ 10 µs | 14.15 µs, missed | ss_cold | extracted core | F |

The four planted faults are caught in run F: crossed_kelvin_inputs (the Kelvin taps crossed at the core) and half_width_bias_diode (the bias reference diode drawn at half width) fail the gain row, input_switches_open_with_az (the input switches opening on the AZ edge) fails the sequencer testbench, and array_unit_on_wrong_side (a pattern slip in the capacitor array) fails LVS.

## Characteristics

| Quantity | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Held error at the maximum power point, referred to input (µV) | −56.3 | −27.6 | −39.5 | ±500 |
| Held error near 2 mA, referred to input (µV) | −58.7 | −45.4 | −52.4 | ±500 |
| Gain, slope from 2 to 18 mV | 19.975 | 19.954 | 19.960 | 19.8 to 20.2 |
| Offset after auto-zero, mean ± 3σ, 30 samples (µV) | −102.3 to 59.3 | −48.8 to 58.7 | −111.6 to 92.6 | ±300 |
| Offset after auto-zero without mismatch (µV) | −31.3 | +1.8 | −11.6 | |
| Offset before auto-zero, mean ± 3σ (mV) | −5.44 to 5.59 | −5.50 to 5.63 | −5.40 to 5.58 | printed |
| Input-referred noise, rms (µV) | 122.1 | 105.1 | 139.9 | ≤ 150 |
| Wake-up to 1 mV of final, ADC attached (µs) | 14.15 | 14.15 | 14.15 | ≤ 20 |
| Hold droop over the 10 µs window (mV at the output) | 0.035 | 0.017 | 0.254 | |
| Active current, VDDA + VDDD + VCM (µA) | 39.2 | | 58.1 | ≤ 60 at tt |
| Power-down current, VDDA + VDDD + VCM (nA) | 2.8 | | 53.1 | ≤ 100 at ff_hot |
| Phase margin in AZ, worse of ADC attached and detached (°) | 72.1 | 66.5 | 72.5 | ≥ 55 |
| Phase margin in AZ, drawn core alone with a bench bias (°) | 71.4 | 63.9 | 71.2 | ≥ 55 |
| Phase margin in AMP, ADC attached (°) | 89.2 | 89.3 | 89.2 | ≥ 55 |
| Common-mode margin in AZ / AMP (°) | 89.2 / 101.7 | 97.9 / 108.8 | 79.4 / 92.6 | printed |
| AZ / AMP loop crossover (MHz) | 1.87 / 0.286 | 1.34 / 0.220 | 2.50 / 0.379 | |
| Output common mode after the preset, against VCM (mV) | −38.4 | −26.6 | −39.0 | |
| Bias current at the end of SETTLE over settled | 0.99999 | 0.99999 | 1.00005 | 0.95 to 1.05 |
| NBIAS reference current (µA) | 1.02 | 0.77 | 1.42 | |

The offset without mismatch is the model bench's systematic offset, from its zero-input conversion with no samples. The power-down current at ff_hot splits into 16.4 nA from VDDA (headers, bias, the two VDDA inverters of the PD drive), 31.7 nA from the drivers on VDDD and 5.0 nA into VCM. The sequencer's own leakage, 49.4 nW at the typical Liberty corner (41 nA at 1.2 V), comes from the flow and is not in these figures.

### Noise

ngspice has no periodic noise analysis, so the noise row is an estimate from `.noise` in the two held configurations. In AZ the bench integrates the charge that the AZ gates freeze on each summing node, over Cs, which is the noise stored with the offset. In AMP it integrates OUTP − OUTN with the ADC attached and divides by 20. Both bands start at 5.4 kHz, because the auto-zero cancels noise that is still correlated between the sampling instant and the end of the read window 16.5 µs later. The ADC's own kT/C of 1 pF a side is added, referred to the input, and the parts add as powers. The switches' thermal noise at the storing nodes is the sampled kT/C of Cs, so it is taken from `.noise` and not added again. The bench forces the sparse solver, since KLU gives wrong `.noise` results, and checks that a lone rppd resistor makes 4kT/R of noise.

| Part, rms at the input (µV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA noise stored in AZ | 101.6 | 82.5 | 117.3 |
| Switch noise stored on Cs | 57.9 | 56.2 | 65.4 |
| OTA noise in AMP | 34.9 | 32.6 | 38.9 |
| ADC kT/C | 4.6 | 4.3 | 4.9 |
| Total | 122.1 | 105.1 | 139.9 |

### Model

`model/nz_top_model.sv` is a real-number model of the macro for chip simulation. It has the pins of nz_top, the analog ones as `real`, with ISNS carrying the cell current in amperes, and it runs the real nz_seq, so TRACK, READY and every phase step as in the macro. The Kelvin voltage R_SHUNT × ISNS is sampled as the AZ gates open. From the start of AMP the differential output settles from zero towards GAIN × (kelvin + OFFSET) with time constant TAU, about VCM, and it holds until power-down drops both outputs to VSS.

The model bench takes the parameters from short transistor runs at each corner (the gain and offset benches' conversions, a fit of the amplify-phase settling, and the shunt alone), runs the function bench's two conversions on the transistors and on the model in Icarus with the same cell current, and compares the held outputs.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| GAIN | 19.9749 | 19.9543 | 19.9597 |
| OFFSET (µV) | −31.3 | +1.8 | −11.6 |
| TAU (µs) | 0.553 | 0.701 | 0.422 |
| R_SHUNT (Ω) | 9.982 | 10.314 | 9.876 |
| Largest held difference, model against transistors (mV) | 0.165 | 0.049 | 0.032 |

A chip simulation instantiates it as `nz_top_model #(.GAIN(19.975), .OFFSET(-31.3e-6), .TAU(0.553e-6), .R_SHUNT(9.982)) macro (...)` with the typical values, or with those of the corner it needs. The model has no ADC load and no hold droop, and its output keeps creeping towards the target in HOLD by about 1 µV.

### Sequencer

nz_seq goes through the kit's stock OpenROAD flow on sg13g2_stdcell by `flow/run.sh`. It is repaired at the slow and fast Liberty corners and timed with a 5% derate at each. The routed block has 2,442 µm² of cells in a core of 7,105 µm², no routing DRC or antenna violation, a worst slack of 0.388 ns at the slow corner and 0.097 ns at the fast one, both on hold paths (setup slack is about 149 ns), and 49.4 nW of leakage at the typical corner (run F).

## Curves

![Held output and its error over the input range](transfer_tt.png)

The transfer sweep at tt (run H, `make transfer`, 12 conversions from −0.2 to 2 mA) is recorded in `doc/transfer.md`.

![Two conversions at tt](function_tt.png)

![Loop gain at tt](loop_gain_tt.png)

![Offset of 30 samples at each corner](offset_histogram.png)

All four are made by doc/plots.py (`make plots`), the first from the folder of run H and the others from the run folders of run F, and the layout picture below by doc/layout_png.py from the GDS that `make layout` writes.

## Design

**Bias (nz_bias).** A beta multiplier sets about 1 µA in a 2/1 µm NMOS diode (NBIAS). Its 4:1 pair runs over four rppd segments, because rppd's small temperature coefficient keeps gm flat from 0 to 70 C, and an NMOS cascode holds the drains of the pair so the current moves only about 3% over the supply range. A start-up pull-up on ungated VDDA injects current until the cascode node shows the loop conducting, and then draws under 0.07 µA (48, 32 and 62 nA at tt, ss_cold and ff_hot, hand runs of the block). PD pulls NBIAS to VSS and PDB pulls PBIAS to VDDA, which also gives start-up a known zero-current state. The block draws 2.0 µA at tt (startup bench).

**OTA (nz_ota).** A fully differential two-stage Miller amplifier with a cascoded NMOS input pair of L = 1 µm, a PMOS common-source second stage and cascoded NMOS sinks. Stage one sets its own common mode through long NMOS resistors across its outputs onto its load gates. The CMFB drives the whole second-stage sink, which gives the common-mode loop one inversion, and a falling output cuts its own sink through the hold capacitors. The loads and the second-stage PMOS are wide for a low VSG, so that stage one keeps its cascode in saturation down to 1.08 V at ff and 70 C. Cc is two units of about 0.75 pF with a 5 kΩ rppd nulling resistor. In SETTLE and AZ five more units are switched in beside each Cc through 4 µm transmission gates, which brings the auto-zero crossover down to 1.3 to 2.5 MHz and with it the OTA noise that is sampled onto Cs. They are released on the falling edge of SAMPLE, after the AZ gates have opened. DC gain is 79 to 87 dB at the corners and crossings, the AZ-loop gain at 100 Hz in hand runs of the stability bench on the schematic. The PMOS header of L = 0.4 µm drops about 16 mV at full current at ff with 1.08 V.

**CMFB (nz_cmfb).** Hold capacitors of 198 fF sit between each output and the control node CMC. Refresh capacitors of 50 fF alternate between VCM and NBIAS (P1) and the outputs and CMC (P2). The preset in SETTLE puts CMC at NBIAS and both outputs at VCM, so the loop starts close to converged.

**Switch network (nz_sw).** Cs is 20 unit cap_cmim of about 100 fF per side and Cf one unit, with the top plate toward the OTA input. The bottom-plate input switches are 1/0.13 µm NMOS with half-size dummies, and the bottom plates are shorted in AMP, so the OTA input common mode does not move. The AZ gates join each OTA input to its opposite output. Each is a transmission gate of 1/1.2 µm NMOS and PMOS (two fingers of 0.5 µm). Its resistance with Cs is a pole that limits the OTA noise reaching the storing node, and it stays clear of the auto-zero crossover. It has no dummies, because its halves switch one inverter apart and a dummy on either complement added charge instead of cancelling it. Every switch PMOS has its n-well on ungated VDDA, so no junction at VCM or at a capacitor plate forward-biases into a gated rail in power-down.

**Drivers (nz_drive).** Kit sg13g2 inverters on VDDD make each switch gate and its complement. The two inverters of the power-down drive run on VDDA, so a VDDD below VDDA cannot leave a header half open.

## Layout of the core

![nz_core as drawn](nz_core_layout.png)

`layout/nz_core.tcl` stacks three blocks on the mirror axis of the core, each drawn by its own procedure: the capacitor array at the bottom, the switches with the CMFB in the middle and the OTA on top. They abut on interface stubs at fixed places, so the summing pair, the bias lines and the power run straight from one block into the next. The core measures 110.4 by 292.3 µm (32,270 µm²) and has 1,461 fF of extracted wiring capacitance (run F).

The 40 Cs and 2 Cf units sit in one array of 6 by 7 units inside a ring of 30 dummy units on VSS. Both Cs groups map onto themselves under the point reflection about the array's centre, where the two Cf units sit. Top plates are strapped on TopMetal1 under a TopMetal2 VSS lid, and bottom plates go down to Metal4 straps. INN and INP leave the array as a matched pair on Metal3 with VSS lines beside them and a Metal4 VSS strip above, and keep that section through the switch block into the OTA's input pair. In the OTA the input pair is common-centroid (A B B A) with dummies at the row ends, and the cascodes, loads, second stage and sinks are interdigitated and mirrored. The seven compensation units of each side stand in two columns of 22 µm units above the OTA, the two sides mirrored. In the switch block the AZ gates sit right beside the summing pair with grounded strips over their gates, the Cf and sampling switches mirror each other about the axis, and every shared phase line runs the block's whole width beside its complement.

The capacitances that touch the summing nodes, read from the extraction of commit 31c255f with `layout/couplings.py`:

| Summing node | to | same side (fF) | other side's net | other side (fF) |
|---|---|---|---|---|
| INN | OUTP | 0.009 | OUTN | 0 |
| INN | OTP | 0 | OTN | 0 |
| INN | XP | 0.969 | XN | 0.380 |
| INP | OUTN | 0.009 | OUTP | 0 |
| INP | OTN | 0 | OTP | 0 |
| INP | XN | 1.029 | XP | 0.433 |

The wiring across Cf (OUTP and OTP) stays far under the 0.15 fF a side that costs 0.15% of gain. The INN to XP figure lies inside the Cf unit, in the fringe between its own plates and the strap beside it, and every Cs unit carries the same, 1.01 fF from INN to its own bottom plate and 0.45 fF to the other side's, so the ratio of Cs to Cf moves by about 0.03%.

| Phase line | to INN (fF) | to INP (fF) |
|---|---|---|
| SMP | 0.0386 | 0.0387 |
| SMPB | 0.0389 | 0.0389 |
| AMP | 0.0914 | 0.0914 |
| AMPB | 0.0384 | 0.0384 |
| P1, P1B, P2, P2B | 0.0384 to 0.0385 | 0.0384 to 0.0385 |
| AZ | 0.0999 | 0.0999 |
| AZB | 0.1346 | 0.1346 |

Every line couples to both summing nodes within 0.0001 fF of each other, against a budget of 0.1 fF a line.

## Crossings

The shortest benches of each block ran at ss with 0 C and 1.32 V, ss with 70 C and 1.08 V, ff with 70 C and 1.08 V, ff with 0 C and 1.32 V, both transistor corners against the opposite passives, ff_hot with VDDD at 1.22 V, and 2 mA on the high shunt at 70 C (run G, `doc/crossings.md`). Every row is met there. The worst figures are a gain of 19.876 (ss, 0 C, 1.32 V, see the known limits), a phase margin in AZ of 63.5° (ss with bcs passives), a noise estimate of 134.3 µV (ff, 70 C, 1.08 V), a power-down current of 71.8 nA with VDDD 0.1 V below VDDA, a held error of −81.9 µV near 2 mA on the high shunt at 70 C, and a wake-up of 14.15 µs. The active current at ff_hot with the lower VDDD reads 57.6 µA, under the 60 µA that the specification sets at the typical corner only.

## Known limits of this revision

- The offset stretch row (±100 µV) is missed at tt (−102.3 µV) and ff_hot (−111.6 µV). The systematic part is −31.3 µV at tt, and the source of the step that the extracted core shows at the falling edge of SMP has not been found.
- The wake-up stretch row (10 µs) is missed at 14.15 µs. It needs a faster mode of the sequencer.
- At ss, 0 C and 1.32 V the common-mode loop has not converged by the sampling instant of the first conversion after the supplies come up: the outputs sit at 0.74 V common mode there, against 0.52 V in the second conversion. That first conversion (2 mV in the gain bench) then holds 1.1 mV more than at 1.08 V, while the second agrees within 0.2 mV, so the slope of that crossing's row reads 19.876 (run F, read from its waveforms).
- The common mode of the outputs sits up to 39 mV below VCM after the preset, because the preset puts CMC on NBIAS, where the sixteen sink units draw a little more than the second stage's PMOS supplies.
- The noise is an estimate from `.noise` in the two held configurations, not a periodic noise analysis.

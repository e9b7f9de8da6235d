# Design failures

Each entry says what failed, why, and what fixed it. They are in the order they were met, block by block.

## Sequencer and composition

**Sequencer outputs never moved in nz_top.** The d_cosim event nodes were named `seq_pd` and so on, and the analog nodes behind the bridges `SEQ_PD`. SPICE names are not case-sensitive, so both were one node and the bridges drove nothing. The event nodes now carry a `d` prefix (`dpd`, `daz`).

**Macro powered with reset held.** At the operating point the sequencer outputs are all low and take their reset values only at the first clock edge, because the asynchronous reset sees no falling edge at time zero. With RST_N low and no clock the headers were on. The benches give the sequencer a few clocks under reset before they rely on the power-down state.

## Bias (nz_bias)

**Bias moved with supply.** The drains of the 4:1 units followed PBIAS and the supply, and their DIBL moved the current by 11 to 13% from 1.08 to 1.32 V. An NMOS cascode pair (MC1, MC2) holds the drains, and the current now moves by about 3%.

**Leakage through the 4:1 branch in power-down.** With PBIAS clamped to VDDA, the four off units leaked about 60 nA at ff_hot. MCUT, an NMOS on PDB in series with the branch, removes it.

**Slow start-up.** The weak pull-up of the start-up branch had to charge its own channels from the collapsed rail, and at ss_cold the current was still short at 5 us. The pull-up now sits on ungated VDDA, so its node is already high in power-down.

**Start-up fooled by the CMFB preset.** At release the preset shared the charge of CMC onto NBIAS and held it at 0.3 V with the loop still off, and the start-up sense on NBIAS then shut the injector. That cost about 2 us at ss_cold and left the CMFB reference wrong by 137 mV after the preset. The sense device now watches the cascode node NC1.

**Simulator stall in the start-up stack.** A fast step on the gate or source of the 20 um pull-up stack drove an inner node of the kit model to -1.6 V, and ngspice stopped with "timestep too small" at power-down release (ff, 1.08 V). Every terminal of the stack now sits on a quiet node (VDDA, VSS, SU).

## OTA and CMFB (nz_ota, nz_cmfb)

**DC gain far below 80 dB.** A plain two-stage gave about 59 dB, because at L = 1 um the input pair has a gm/gds of only about 25 and a 2/1 sink unit has 0.8 uS of output conductance. The input pair is cascoded, with its cascode gate taken from a diode on the tail node so that it follows the input common mode, and so are the second-stage sinks. The gain is now about 80 dB, and at least 74 dB down to 0.22 V out.

**Operating points failed with AZC open.** The released AZ-mode capacitor left a floating plate, so every operating point in AMP or power-down failed, and ngspice fell back silently to a transient operating point in the wrong state. A small NMOS now shorts the released capacitor to the output.

**OTA latched off in AZ at tt.** After the preset was released the output common mode dipped below about 0.35 V. The AZ switch makes the input common mode follow the output, so the tail collapsed and the outputs latched at 0 V. A weak preset switch and a slow pole at the stage-one sense midpoint caused it. The preset gate got a 2 um PMOS half and the midpoint a faster node. The stability bench's transient and its cm_error_mv cover the case.

**Common-mode margin in AMP of 47 degrees at tt.** It fell when the sense resistors were raised to 4.4 Mohm for gain. 50 fF bypass capacitors across them restore 85 to 105 degrees.

**Wrong operating points in the stability bench.** 1 Tohm holders cannot override up to 80 pA of switch and gate leakage at ff_hot, and a plain operating point in AZ has a second solution with the OTA off, which gmin stepping finds. The holders are now 1 kohm with 1 GH in series, set to the values of the bench's own transient, and switched to 1 Tohm and 1 nH during that transient so that they move no charge. The post-processor fails the run if a held node lies more than 5 mV from the transient.

## Switch network and conversion benches (nz_sw)

**Operating point failed for some mismatch draws.** Three of ten seeded offset runs at tt stopped with "timestep too small" after a failed operating point, because in power-down the summing nodes, bottom plates and CMFB control node are held only by leakage. The conversion decks start their transient from a discharged macro (`uic`), which agrees with the operating-point runs within 0.4 uV on the same seed.

**Kelvin voltage read on the AZ edge.** Read exactly at the sampling instant, the Kelvin voltage showed a 200 uV glitch from the opening AZ gate. The decks read it, and the OTA input, 50 ns before AZ crosses half the supply.

**Charge kept by the ADC after TRACK falls.** Without dummies the bench ADC's gate left about 10 mV on a 400 mV sample, over 500 uV referred to the input. Half-size dummies on the capacitor side bring it under 25 uV.

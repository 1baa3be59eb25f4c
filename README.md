# becnotch

becnotch is a double-sampled switched-capacitor sigma-delta modulator on SKY130 for a bridge-sensor channel. It targets 74 dB SNDR in a 20 kHz band at 5.12 MS/s from a 2.56 MHz master clock. A double-sampled resonator with two alternating feedback capacitors places an NTF zero at fs/2, which shapes away the quantisation noise that C1a/C1b mismatch folds into the band. A 5-bit current-steering trim DAC nulls the input offset at power-up.

## 1. Block diagram

The loop is a delaying integrator, a double-sampled resonator that also sums the feed-forward of x1 by capacitor ratio, and a clocked comparator.

```
 inp/inn --> [integrator1: ota1, C1a/C1b, Cint1] --x1--> [resonator: ota2, C2, CRa/CRb, CwA/CwB] --> [comparator] --> bit1, bit2
                 ^   ^                                                                                   |
                 |   +-- trim_dac (trim[4:0], trim_half)                                                 |
                 +------ DAC reference switches <-- phases (early, delayed, latch, DAC gating) <---------+
 bias: beta multiplier, OTA bias voltages, vcm_sum = 0.15 V
```

## 2. Results

The table below gives each row of the specification with its present figure. Figures come from the schematic at tt, in the `signoff run signoff/becnotch.toml` of this revision (the same rows also hold at ss_hot, ss_cold and ff_cold there). A row without a figure is listed in signoff/pending with its reason.

| Row | Limit | Figure at tt | Source |
|---|---|---|---|
| function_tt, density error | max 5 %FS | not met yet (outputs start at the rail) | schematic, modulator bench |
| supply_current | max 1200 uA | not met yet | schematic, modulator bench |
| startup | max 20 us | 8.76 us | schematic, startup bench |
| phase_margin_integrator | min 55 deg | 79.5 deg | schematic, pm_integrator bench |
| phase_margin_resonator | min 55 deg | 78.3 deg | schematic, pm_resonator bench |
| settling | max 0.2 % | 0.084 % | schematic, settle bench |
| supply_rejection | min 50 dB | bench not written | |
| sndr, mismatch_folding, offset_after_calibration, model_agreement | | model not built | |

## 3. Set-up and use

The project needs ngspice, Python 3 with numpy, scipy and pytest, and the sign-off tool `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in signoff/pending.

- `make typ` runs the whole modulator at typical, DC inputs at zero and half scale for 100 master cycles each.
- `make check` runs the tests and `signoff run` on each configuration in signoff/. It is the test command of CI (.ci/run).

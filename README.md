# becnotch

becnotch is a double-sampled switched-capacitor sigma-delta modulator on SKY130 for a bridge-sensor channel. It targets 74 dB SNDR in a 20 kHz band at 5.12 MS/s from a 2.56 MHz master clock. A double-sampled resonator with two alternating feedback capacitors places an NTF zero at fs/2, which shapes away the quantisation noise that C1a/C1b mismatch folds into the band. A 5-bit current-steering trim DAC nulls the input offset at power-up.

## 1. Block diagram

The loop is a delaying integrator, a double-sampled resonator that also sums the feed-forward of x1 by capacitor ratio, and a clocked comparator. While rst is high, both OTAs have their outputs and their summing nodes shorted, which clears the loop states.

```
 inp/inn --> [integrator1: ota1, C1a/C1b, Cint1] --x1--> [resonator: ota2, C2, CRa/CRb, CwA/CwB] --> [comparator] --> bit1, bit2
                 ^   ^                                                                                   |
                 |   +-- trim_dac (trim[4:0], trim_half)                                                 |
                 +------ DAC reference switches <-- phases (early, delayed, latch, DAC gating) <---------+
 bias: beta multiplier, OTA bias voltages, vcm_sum = 0.15 V          rst: clears both integrators
```

## 2. Results

The table below gives each row of the specification and each project row with its figure at every corner. All figures come from the schematic, in `signoff sim` runs of this revision (benches modulator, startup, pm_integrator, pm_resonator, settle, psrr, cmfb_recovery, resonator and trim_dac at tt, ss_hot, ss_cold and ff_cold). A row without a figure, or with a figure that misses its limit, is listed in signoff/pending with its reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, function (density error, %FS) | max 5 | 0.013 | 0.021 | 0.028 | 0.009 |
| supply_current (uA, judged at tt) | max 1200 | 646 | 605 | 404 | 650 |
| swing_x1 (peak differential x1, V) | max 0.6 | 0.441 | 0.392 | 0.397 | 0.464 |
| swing_resonator (peak differential output, V) | max 0.7 | 0.419 | 0.453 | 0.534 | 0.351 |
| decision_errors (count) | max 0 | 0 | 0 | 0 | 0 |
| cmfb_recovery (mV) | max 50 | 5.8 | 5.0 | 10.9 | 6.6 |
| resonator_w, resonator_w_large | 0.776 to 0.824 | 0.800, 0.800 | 0.800, 0.800 | 0.800, 0.801 | 0.799, 0.799 |
| resonator_c2, resonator_c2_large | 0.504 to 0.536 | 0.518, 0.518 | 0.520, 0.520 | 0.521, 0.521 | 0.516, 0.516 |
| startup (us) | max 20 | 8.76 | 9.35 | 9.22 | 8.33 |
| phase_margin_integrator (deg) | min 55 | 79.5 | 80.6 | 78.6 | 77.6 |
| phase_margin_resonator (deg) | min 55 | 78.3 | 79.6 | 77.5 | 76.1 |
| settling (%) | max 0.2 | 0.073 | 0.082 | 0.067 | 0.078 |
| supply_rejection (dB, 30 samples at tt) | min 50 | 71.2 to 110.3 in 29 samples, 1 rejected | | | |
| supply_rejection_stretch (dB, stretch) | min 60 | 71.2 to 110.3 in 29 samples, 1 rejected | | | |
| sndr, sndr_stretch, mismatch_folding, offset_after_calibration, model_agreement | | model not built | | | |

The modulator bench also prints the figures below, which no row judges. The tail margin is the smallest Vds minus Vdsat of the ota1 tail over the run after reset, and the decision time is taken for the decision with the smallest input, from the 50% point of the falling phase until the StrongARM outputs are half a supply apart.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ota1 tail Vds margin (V) | 0.286 | 0.162 | 0.125 | 0.430 |
| decision time after the phase edge (ns) | 1.83 | 2.65 | 3.41 | 1.30 |
| x1 and resonator output common mode (V) | 0.898, 0.901 | 0.897, 0.900 | 0.895, 0.898 | 0.899, 0.901 |

The settling and supply-rejection rows are for the extracted first integrator, which is not drawn yet. The trim_dac bench, which no row judges yet, gives an LSB of 1.025 to 1.038 mV against the C1 of each corner, every weight within 0.002 LSB of its value, and a half-LSB step of -0.55 to -0.57 LSB.

## 3. Bench run times

The run times below are wall times of one ngspice thread each, from the CI run of this revision, in which the benches of all four corners run side by side on an 8-core machine. They are upper bounds for an idle machine. The modulator bench misses its aim of 12 minutes per corner. At trtol = 3 it took 11.5 min at tt, but that setting let decisions follow the previous one at ss_cold.

| Bench | Per corner |
|---|---|
| modulator (217 master cycles, trtol = 1) | 14.7 to 15.9 min (tt, ss_hot, ss_cold), 20.2 min (ff_cold) |
| cmfb_recovery | 1.4 to 1.8 min (tt, ss), 4.3 min (ff_cold) |
| resonator | 1.4 min |
| settle | 0.6 min (tt, ss), 1.3 min (ff_cold) |
| trim_dac | 20 s |
| psrr | 1 s a sample |
| startup, pm_integrator, pm_resonator | 1 s |

## 4. Set-up and use

The project needs ngspice, Python 3 with numpy, scipy and pytest, and the sign-off tool `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in signoff/pending.

- `make typ` runs the whole modulator at typical, DC inputs at zero and half scale for 100 master cycles each after 16 cycles of rst.
- `make corners` runs the same bench at every corner.
- `make check` runs the tests and `signoff run` on each configuration in signoff/. It is the test command of CI (.ci/run).

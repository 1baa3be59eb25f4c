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

The table below gives each row of the specification and each project row with its figure at every corner. All figures come from the CI run of commit 1ac4e95 (`signoff run signoff/becnotch.toml` on a clean clone), with the first integrator extracted from its layout and every other block from schematic. The later commits change no circuit or model, and the benches that they touch give the same figures. A row without a figure, or with a figure that misses its limit, is listed in signoff/pending with its reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, function (density error, %FS) | max 5 | 0.013 | 0.021 | 0.027 | 0.546 |
| supply_current (uA, judged at tt) | max 1200 | 646 | 605 | 404 | 651 |
| swing_x1 (peak differential x1, V) | max 0.6 | 0.440 | 0.431 | 0.453 | 0.449 |
| swing_resonator (peak differential output, V) | max 0.7 | 0.402 | 0.429 | 0.498 | 0.382 |
| decision_errors (count) | max 0 | 0 | 0 | 0 | 0 |
| cmfb_recovery (mV) | max 50 | 17.3 | 13.6 | 18.6 | 21.0 |
| resonator_w, resonator_w_large | 0.776 to 0.824 | 0.800, 0.800 | 0.800, 0.800 | 0.800, 0.801 | 0.799, 0.799 |
| resonator_c2, resonator_c2_large | 0.504 to 0.536 | 0.518, 0.518 | 0.520, 0.520 | 0.521, 0.521 | 0.516, 0.516 |
| startup (us) | max 20 | 8.76 | 9.35 | 9.22 | 8.33 |
| phase_margin_integrator (deg) | min 55 | 84.8 | 88.1 | 82.2 | 80.5 |
| phase_margin_resonator (deg) | min 55 | 78.3 | 79.5 | 77.5 | 76.1 |
| settling (%) | max 0.2 | 0.134 | 0.150 | 0.130 | 0.133 |
| supply_rejection (dB, 30 samples at tt) | min 50 | 59.7 to 63.8 | | | |
| supply_rejection_stretch (dB, stretch) | min 60 | 59.7 to 63.8, misses in some samples | | | |
| trim_sign (judged at tt) | min 0.5 | +1 | +1 | +1 | +1 |
| trim_lsb (mV) | 0.8 to 1.3 | 0.975 | 0.990 | 0.981 | 0.958 |
| offset_before_trim (mV, 20 samples at tt) | max 12 | 0.02 to 2.61 (signed -2.61 to +1.70) | | | |
| sndr (model, dB, signal phase 0) | min 74 | 75.66 | 75.45 | 75.88 | 75.40 |
| sndr_stretch (model, dB, stretch) | min 80 | misses | misses | misses | misses |
| mismatch_folding (model, dB) | max 3 | 0.69 | 1.11 | 0.61 | 1.36 |
| model_agreement (%FS rms) | max 3 | 0.134 | 0.096 | 0.045 | 0.481 |
| model_swing_x1 (model, V) | max 0.6 | 0.389 | 0.390 | 0.390 | 0.389 |
| model_swing_resonator (model, V) | max 0.7 | 0.357 | 0.361 | 0.353 | 0.365 |
| offset_after_calibration (model and cal_ctrl, mV, 20 samples at tt) | max 1.5 | 0.023 to 0.723 (signed -0.301 to +0.723) | | | |
| logic_bench (failures of 142 cases, cal_ctrl RTL around the model) | max 0 | 0 | | | |
| logic_reset (outputs unknown after reset, RTL and mapped netlist) | max 0 | 0 | | | |
| logic_slack (worst setup and hold slack of the routed block, ns) | min 0 | 0.126 (hold, fast corner) | | | |
| logic_violations (routing, antenna, DRC and electrical) | max 0 | 0 | | | |

The model rows come from the command benches sndr, fold and agreement, which simulate the blocks at the corner (integrator1 extracted, the others schematic), fit the real-number model in model/ and run it in Icarus. The sndr row takes C1a and C1b 0.5 % above and below their fitted mean and the circuit noise estimate, at one signal phase, and the bench prints the worst of 12 phases beside it. The noise terms are estimates from .noise at the ota1 gates with the loop closed and from kT/C of the extracted C1 unit, because ngspice has no periodic noise analysis. The table below gives them, in-band at -6 dBFS and referred to the input, with the other figures that the model benches print.

| Model figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| SNDR, worst of 12 signal phases (dB, phase in deg) | 75.38 (240) | 74.94 (300) | 74.74 (90) | 74.64 (210) |
| SQNR without circuit noise, phase 0 (dB) | 76.09 | 78.16 | 76.83 | 75.79 |
| SNDR with C1a and C1b matched (dB) | 76.34 | 76.56 | 76.49 | 76.76 |
| conventional second-order loop, SNDR loss at 0.5 % (dB) | 28.2 | 28.2 | 28.2 | 28.2 |
| kT/C of C1 (V^2 in band) | 1.30e-10 | 1.37e-10 | 0.89e-10 | 1.14e-10 |
| ota1 white noise (V^2 in band) | 0.60e-10 | 0.67e-10 | 0.44e-10 | 0.49e-10 |
| ota1 flicker noise (V^2 in band) | 0.47e-10 | 0.51e-10 | 0.39e-10 | 0.39e-10 |
| extracted C1 unit (pF) | 1.000 | 1.124 | 1.124 | 0.882 |
| fitted C1a/C1b difference (%) | 0.008 | 0.002 | 0.006 | 0.044 |
| ota1 loop crossing (MHz) | 79.3 | 64.1 | 62.6 | 99.6 |
| x1 and resonator output limits (V) | 1.61, 1.64 | 1.40, 1.40 | 1.49, 1.48 | 1.85, 1.89 |
| ota1 slew rate, past the feedthrough kick (V/us) | 19.9 | 14.4 | 12.7 | 25.0 |
| comparator offset and hysteresis (mV, resolved to 0.1 mV) | 0.00, 0.09 | 0.00, 0.09 | 0.00, 0.09 | -0.05, -0.01 |
| integrator and resonator fit residual (uV rms) | 9, 34 | 8, 78 | 11, 40 | 33, 71 |

The conventional loop is behavioural and the same at every corner. The model's DC swings (x1 0.389 V at tt) sit 10 to 15 % below the transistor modulator's (0.440 V), and the difference is not traced. A planted fault (C2b's bottom-plate switches on the wrong phases) takes the sndr row to -7.0 to -7.8 dB at the four corners. The model, its fits and the noise estimate are described in doc/design_notes.rst, section 4.

The calibration bench takes the input offset of each of the 20 mismatch samples from the offset bench (transistors, extracted integrator, tt), puts it into the model with the trim steps of the trim_top table below at tt, and runs the cal_ctrl RTL's search on it in Icarus. The offsets are -2.61 to +1.70 mV before trim and -0.30 to +0.72 mV after it. The search keeps the largest code whose offset stays at most zero with the half cell on, to within one count of 4096 samples (about 0.3 mV), so the residual lies within about -0.8 to +0.8 mV. doc/calibration.png plots each sample. flow/flow.sh routes cal_ctrl with the stock flow and times the routed block with its parasitics at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate. The worst setup slack is 10.01 ns (slow) and 9.97 ns (fast), set by the 10 ns bound on the release of rst_n; every other path (between flops, from bit1 and bit2, to the outputs) has more than 185 ns, read with OpenSTA on the routed block of the same run. The worst hold slack is 0.324 ns (slow) and 0.126 ns (fast). The routed block has no DRC, antenna, slew or capacitance violation. The planted logic fault (each count window closes one cycle early) fails 8 of the 142 cases of logic_bench, all of them offsets on a whole LSB, where the search then keeps one bit too many.

The trim_top bench gives the signed step of every weight through the top level's wiring with cal_short on, in LSB of its own mean. The half cell lowers the density, as the search needs.

| Step (LSB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| weight 1 | 1.062 | 1.067 | 1.073 | 1.015 |
| weight 2 | 2.019 | 2.040 | 2.034 | 1.971 |
| weight 4 | 3.992 | 4.013 | 4.014 | 3.994 |
| weight 8 | 8.014 | 8.009 | 7.995 | 8.006 |
| weight 16 | 15.913 | 15.871 | 15.885 | 16.015 |
| half cell | -0.557 | -0.550 | -0.528 | -0.585 |

The benches also print the figures below, which no row judges. The tail margin is Vds minus Vdsat of the ota1 tail at the operating point of pm_integrator, read from a bench copy of one tail unit. The decision time is taken for the modulator's decision with the smallest input, from the 50% point of the falling phase until the StrongARM outputs are half a supply apart.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ota1 tail Vds margin (V) | 0.419 | 0.377 | 0.203 | 0.540 |
| ota1 GBW (MHz) and DC gain (dB) | 86.4, 76.2 | 66.1, 72.4 | 64.5, 77.3 | 113.0, 78.4 |
| decision time after the phase edge (ns) | 1.78 | 2.54 | 2.90 | 1.30 |
| x1 and resonator output common mode (V) | 0.897, 0.901 | 0.896, 0.900 | 0.895, 0.899 | 0.901, 0.901 |
| x1 common mode in the settle bench (V) | 0.879 | 0.882 | 0.881 | 0.877 |

The density error at ff_cold comes from the zero-input segment, whose density is 0.0055 there against 0.0001 at the other corners. On the schematic it was 0.009 %FS, so the drawn integrator adds about 3 mV of offset at that corner. The 20 mismatch samples of trim_lsb_mismatch run in `make mc`, outside CI, because trim_top takes 8 to 12 minutes a run. Its last run at tt (extracted integrator, with the cells and layout of this revision) gave an LSB of 0.941 to 1.013 mV over the 20 samples and the nominal run, and a half-cell step of -0.53 to -0.63 LSB. Runs at corner crossings outside the signed-off corners, and a power-up from a supply ramp, are recorded in doc/design_notes.rst.

## 3. Drawn first integrator

The first integrator is drawn by layout/integrator1.tcl from the kit's device generators in Magic: ota1 with its input pair crossed over two rows, the sc_cmfb network, 13 bootstrapped switches, the gating logic and one array of 36 MIM units, in which C1a, C1b and Cint1 share one centroid inside a ring of dummies. The block is 569 um by 452 um. `make layout` draws it and runs Magic DRC, KLayout DRC on one thread, Netgen LVS against cells/integrator1.spice and capacitance extraction, and fails on any error. signoff/integrator1.toml holds the drawn block to zero DRC errors, an LVS match and the settling row on its extracted netlist, and its planted fault (a C1a unit strapped to the C1b track) fails LVS. doc/integrator1_layout.png shows the block.

The modulator configuration simulates the extracted netlist with the fingers of each device merged into one multiplied instance. Extraction adds 5.3 pF of wiring capacitance, 56 fF on each summing node and 195 fF on each output, against the 10 fF and 20 fF that the schematic estimated.

## 4. Bench run times

The run times below are wall times of each bench run, from the CI run of commit 1ac4e95 on a clean clone, in which the benches of all four corners run side by side on an 8-core machine. Nothing else ran beside it except, in its last ten minutes, a few short crossing benches. The whole CI run took 59 minutes (3535 s), against an aim of 30: 31 minutes for the rows, 25 minutes for the five planted faults (the resonator fault reruns the sndr bench at the four corners one after another) and 3 minutes for the layout and tests. The model benches run their block simulations on one ngspice thread each, one after another.

| Bench | Per corner |
|---|---|
| modulator (217 master cycles, trtol = 1, extracted integrator) | 20 to 21 min (tt, ss_hot, ss_cold), 25 min (ff_cold) |
| sndr (block runs, fits, 13 model runs of 65536 samples) | 4.8 to 5.1 min, 9.2 min (ff_cold) |
| fold (block runs, fits, 2 model runs) | 4.5 to 4.9 min, 8.9 min (ff_cold) |
| agreement (2 integrator runs, ota1, model) | 4.0 to 4.2 min, 11.7 min (ff_cold) |
| trim_top | 4.6 to 6.1 min |
| cmfb_recovery | 2.0 to 2.1 min, 5.0 min (ff_cold) |
| resonator | 1.2 to 1.4 min |
| settle | 0.8 to 0.9 min, 1.6 min (ff_cold) |
| offset | 0.7 min a sample |
| calibration (offset bench, then the search on the model) | 0.7 to 0.8 min a sample |
| logic_flow (stock flow to a routed block, timing at two corners) | 2.4 min, one run |
| logic_bench (142 cases, reset test on RTL and gates) | 0.8 min, one run |
| psrr | a few seconds a sample |
| startup, pm_integrator, pm_resonator | a few seconds |

## 5. Set-up and use

The project needs ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, jq, Python 3 with numpy, scipy and pytest (matplotlib for the datasheet plots), and the sign-off tool `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in signoff/pending.

- `make typ` runs the whole modulator at typical, DC inputs at zero and half scale for 100 master cycles each after 16 cycles of rst.
- `make corners` runs the same bench at every corner.
- `make layout` draws the first integrator and runs DRC, LVS and extraction on it.
- `make mc` runs the benches whose rows take mismatch samples, at tt, with the 20 samples of the trim DAC through the top level.
- `make model` runs the block simulations behind the model at one corner (CORNER, default tt) and prints the fitted parameters. Like the model benches, it needs the extracted integrator of `make layout`.
- `make sndr AMP=-6 DELTA=0.005` runs the model at AMP dBFS and 2109.375 Hz with C1a and C1b DELTA above and below their fitted mean, 65536 samples at 12 signal phases, after the same block simulations.
- `make cal` runs the start-up calibration bench: the offset of each of the 20 mismatch samples from the offset bench on transistors, then the cal_ctrl search on the model with that offset.
- `make logic` runs the self-checking bench of cal_ctrl around the model, its reset test on the RTL and on a netlist mapped to sky130_fd_sc_hd, and flow/flow.sh, which routes cal_ctrl with the stock flow and times it at the slow and fast corners with a 5 % derate.
- `make datasheet` writes the plots and the results table of doc/datasheet.rst from the last `make signoff`.
- `make crossings` runs each block's shortest bench at five crossings of process, supply, temperature and passives outside the signed-off corners, and writes its table into doc/design_notes.rst. It fails while any figure misses.
- `make powerup` runs the whole modulator at ss_cold from a supply ramp, with rst driven as the calibration logic will drive it.
- `make check` runs the tests, `make layout` and `signoff run` on each configuration in signoff/. It is the test command of CI (.ci/run).

becnotch datasheet
==================

1. Design
---------

becnotch is a fully differential, double-sampled switched-capacitor sigma-delta modulator for the bridge-sensor channel of a SKY130 sensor chip. Both phases of a 2.56 MHz master clock sample, so the rate is 5.12 MS/s and the oversampling ratio in the 20 kHz band is 128. The loop is a delaying integrator, a double-sampled resonator z^-1/(1-z^-2) and a 1-bit comparator. The resonator is one OTA with two feedback capacitors that alternate phase by phase, and it places an NTF zero at half the sampling rate, where it shapes away the quantisation noise that C1a/C1b mismatch folds into the band. The first-integrator output is fed forward into the resonator by capacitor ratio, so the comparator sees the loop sum on one input.

The noise transfer function has an out-of-band gain of 1.5.

.. code-block:: text

   NTF(z) = (z - 1)^2 (z + 1) / (z^3 - 0.4674 z^2 - 0.6535 z + 0.4674)

At power-up the calibration logic cal_ctrl shorts the inputs and runs a five-step binary search on a 5-bit current-steering trim DAC into the first summing nodes. Its LSB is about 1 mV at the input and is set by a capacitor ratio.

2. Block diagram
----------------

.. code-block:: text

   inp/inn -> integrator1 (ota1, C1a/C1b, Cint1) -x1-> resonator (ota2, C2, CRa/CRb, CwA/CwB) -> comparator -> bit1, bit2
                   ^        ^                                                                                |
                   |        +-- trim_dac (trim[4:0], trim_half)                                              |
                   +----------- DAC reference switches <- phases (early, delayed, latch, DAC gating) <-------+
   bias: beta multiplier, OTA bias, vcm_sum 0.15 V       cal_ctrl: rst, cal_short, trim_half, trim[4:0] from bit1, bit2

The blocks are listed below. The analog blocks run from vdda and the switch drivers and logic from vddd.

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Function
   * - bias
     - beta multiplier with start-up, OTA bias voltages, vcm_sum
   * - ota1, ota2
     - PMOS-input folded-cascode OTAs, each with a switched-capacitor CMFB (sc_cmfb)
   * - integrator1
     - first integrator, C1a/C1b of 1 pF, Cint1 of 3 pF, DAC and cal-short switches (drawn)
   * - resonator
     - double-sampled resonator, c2 = 0.52, feed-forward w = 0.80
   * - comparator
     - preamplifier, StrongARM latch, SR latch and the bit1 and bit2 holding latches
   * - trim_dac
     - 5-bit current-steering trim DAC with a half-LSB rounding cell, reference from a switched capacitor
   * - phases
     - early and delayed phases, latch clock, DAC gating
   * - cal_ctrl
     - start-up search and overload reset, SystemVerilog on sky130_fd_sc_hd

3. Ports
--------

The modulator has the ports below.

.. list-table:: Modulator ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - analog, 1.62 to 1.98 V
   * - vddd, vssd
     - supply
     - switch drivers and logic, same range
   * - inp, inn
     - in
     - differential input, common mode 0.9 V, 0 dBFS = 0.6 V peak differential
   * - vrefp, vrefn
     - in
     - 1.2 V and 0.6 V
   * - phi1, phi2
     - in
     - non-overlapping phases, 2.56 MHz
   * - rst
     - in
     - clears both loop states while high
   * - cal_short
     - in
     - shorts the input capacitors to the reference midpoint
   * - trim_half
     - in
     - half-LSB rounding cell, lowers the bit density by half an LSB
   * - trim4 to trim0
     - in
     - trim code, offset binary, 16 = no trim current, a higher code raises the bit density
   * - bit1, bit2
     - out
     - decisions at the ends of phi1 and phi2, each held for one master cycle

The bit density is the fraction of ones in bit1 and bit2 together, and a positive differential input raises it. cal_ctrl has the ports below.

.. list-table:: cal_ctrl ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - master clock, rising with phi1
   * - rst_n
     - in
     - asynchronous reset, released through two flops
   * - bit1, bit2
     - in
     - decisions of the modulator
   * - trim[4:0], trim_half, cal_short, rst
     - out
     - to the modulator
   * - done
     - out
     - calibration finished, code held

4. Timing
---------

A phase is high for 189.3 ns of each 195.3 ns half cycle, with a 6 ns gap. The events of one phase are given below, with the budget at ss_cold.

.. list-table:: Events within a phase
   :header-rows: 1

   * - Event
     - Time from phase start
   * - DAC reference switch closes, gated by the held decision
     - 3 ns
   * - first-integrator output within 0.2 %
     - 170 ns
   * - top-plate switches open (early phase)
     - 188 ns
   * - bottom-plate switches open
     - 189.3 ns
   * - comparator decides, SR latch holds
     - 189.3 ns + 4 ns
   * - bit1 or bit2 holding latch updates, held one master cycle
     - 189.3 ns + 5 ns

bit1 changes just after the falling edge of clk and bit2 just after the rising edge. cal_ctrl takes bit1 on the rising edge and bit2 on the falling edge, each in the middle of its held life, and flow/cal_ctrl.sdc gives both their input delays.

The start-up sequence of cal_ctrl counts master cycles from the release of rst_n. rst stays low while rst_n is low.

.. list-table:: Calibration sequence
   :header-rows: 1

   * - Master cycle
     - Action
   * - 0 to 2
     - rst_n release passes the two synchronising flops; cal_short and trim_half are high, trim is 16
   * - 1 to 224 after release
     - rst high, which clears both loop states while the bias and both CMFBs settle
   * - 256
     - first count window, trim4 set
   * - 5 windows of 2049 cycles
     - each trial sets one bit from the MSB down, skips one cycle, counts the ones of bit1 and bit2 over 2048 cycles (4096 samples), and keeps the bit when the count is at most 2048
   * - after the fifth window (about 4.1 ms)
     - code held, trim_half and cal_short low, done high
   * - after done
     - 32 equal decisions in a row raise rst for 16 master cycles (overload)

Because a higher code raises the density and the half cell lowers it during the trials, the search finds the largest code whose offset stays at most half an LSB above zero. It rounds, and the residual lies within half an LSB plus about 0.3 mV of count resolution.

5. Performance
--------------

The table below gives each row of the specification and of the project with its figure at every corner, where it is worst, and whether it comes from the model, the schematic or the extracted layout. It is written by doc/datasheet_table.py from the values of the sign-off run named in section 7. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, high resistors and capacitors), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low). Mismatch rows run at tt over their fixed-seed samples. A row without a figure, or with a figure past its limit, is listed in signoff/pending.

.. results table start

.. list-table:: Rows of the specification and of the project
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Worst (where)
     - From
   * - function_tt
     - max 5 %FS
     - 0.01405
     -
     -
     -
     - 0.01405 (tt)
     - transistors, first integrator extracted
   * - function
     - max 5 %FS
     - 0.01405
     - 0.02205
     - 0.02852
     - 0.009869
     - 0.02852 (ss_cold)
     - transistors, first integrator extracted
   * - supply_current
     - max 1200 uA
     - 646.1
     -
     -
     -
     - 646.1 (tt)
     - transistors, first integrator extracted
   * - startup
     - max 20 us
     - 8.763
     - 9.35
     - 9.225
     - 8.328
     - 9.35 (ss_hot)
     - schematic
   * - phase_margin_integrator
     - min 55 deg
     - 84.77
     - 88.14
     - 82.16
     - 80.51
     - 80.51 (ff_cold)
     - extracted
   * - phase_margin_resonator
     - min 55 deg
     - 78.25
     - 79.55
     - 77.47
     - 76.1
     - 76.1 (ff_cold)
     - schematic
   * - settling
     - max 0.2 %
     - 0.1335
     - 0.1502
     - 0.1305
     - 0.133
     - 0.1502 (ss_hot)
     - extracted
   * - supply_rejection
     - min 50 dB
     - 59.68 to 63.82 (30 samples)
     -
     -
     -
     - 59.68 (tt sample 1)
     - extracted
   * - supply_rejection_stretch (stretch)
     - min 60 dB
     - 59.68 to 63.82 (30 samples)
     -
     -
     -
     - 59.68 (tt sample 1)
     - extracted
   * - sndr
     - min 74 dB
     - 74.58
     - 74.4
     - 75.06
     - 74.5
     - 74.4 (ss_hot)
     - model (fitted at the corner, first integrator extracted)
   * - sndr_stretch (stretch)
     - min 80 dB
     - 74.58
     - 74.4
     - 75.06
     - 74.5
     - 74.4 (ss_hot)
     - model (fitted at the corner, first integrator extracted)
   * - mismatch_folding
     - max 3 dB
     - 1.208
     - 1.88
     - 0.9444
     - -0.1363
     - 1.88 (ss_hot)
     - model (fitted at the corner, first integrator extracted)
   * - offset_after_calibration
     - max 1.5 mV
     - 0.02271 to 0.902 (20 samples)
     -
     -
     -
     - 0.902 (tt sample 20)
     - model and cal_ctrl, offsets from transistors (extracted)
   * - model_agreement
     - max 3 %FS
     - 0.2132
     - 0.2239
     - 0.121
     - 0.14
     - 0.2239 (ss_hot)
     - model against extracted
   * - logic_bench
     - max 0 count
     - 0
     -
     -
     -
     - 0 (one run)
     - RTL and model in Icarus
   * - logic_reset
     - max 0 count
     - 0
     -
     -
     -
     - 0 (one run)
     - RTL and mapped netlist in Icarus
   * - logic_slack
     - min 0 ns
     - 0.1256
     -
     -
     -
     - 0.1256 (one run)
     - routed layout, OpenSTA
   * - logic_violations
     - max 0 count
     - 0
     -
     -
     -
     - 0 (one run)
     - routed layout
   * - swing_x1
     - max 0.6 V
     - 0.3983
     - 0.3656
     - 0.383
     - 0.411
     - 0.411 (ff_cold)
     - transistors, first integrator extracted
   * - swing_resonator
     - max 0.7 V
     - 0.4045
     - 0.4358
     - 0.4822
     - 0.3248
     - 0.4822 (ss_cold)
     - transistors, first integrator extracted
   * - decision_errors
     - max 0 count
     - 0
     - 0
     - 0
     - 0
     - 0 (tt)
     - transistors, first integrator extracted
   * - cmfb_recovery
     - max 50 mV
     - 17.28
     - 13.61
     - 18.64
     - 20.92
     - 20.92 (ff_cold)
     - transistors, first integrator extracted
   * - resonator_w
     - min 0.776, max 0.824 ratio
     - 0.7997
     - 0.8004
     - 0.8003
     - 0.799
     - 0.799 (ff_cold)
     - schematic
   * - resonator_w_large
     - min 0.776, max 0.824 ratio
     - 0.7997
     - 0.8003
     - 0.8005
     - 0.799
     - 0.799 (ff_cold)
     - schematic
   * - resonator_c2
     - min 0.504, max 0.536 ratio
     - 0.5183
     - 0.5204
     - 0.5206
     - 0.5155
     - 0.5155 (ff_cold)
     - schematic
   * - resonator_c2_large
     - min 0.504, max 0.536 ratio
     - 0.5183
     - 0.5198
     - 0.5207
     - 0.5156
     - 0.5156 (ff_cold)
     - schematic
   * - resonator_c2_a
     - min 0.504, max 0.536 ratio
     - 0.5191
     - 0.5216
     - 0.5209
     - 0.5166
     - 0.5166 (ff_cold)
     - schematic, fitted for the model
   * - resonator_c2_b
     - min 0.504, max 0.536 ratio
     - 0.5191
     - 0.5211
     - 0.5208
     - 0.5165
     - 0.5165 (ff_cold)
     - schematic, fitted for the model
   * - resonator_w_a
     - min 0.776, max 0.824 ratio
     - 0.7998
     - 0.8002
     - 0.8007
     - 0.799
     - 0.799 (ff_cold)
     - schematic, fitted for the model
   * - resonator_w_b
     - min 0.776, max 0.824 ratio
     - 0.7998
     - 0.8003
     - 0.8006
     - 0.7991
     - 0.7991 (ff_cold)
     - schematic, fitted for the model
   * - trim_sign
     - min 0.5 sign
     - 1
     -
     -
     -
     - 1 (tt)
     - transistors, first integrator extracted
   * - trim_lsb
     - min 0.8, max 1.3 mV
     - 0.9748
     - 0.9897
     - 0.9814
     - 0.9582
     - 0.9582 (ff_cold)
     - transistors, first integrator extracted
   * - offset_before_trim
     - max 12 mV
     - 0.02271 to 2.614 (20 samples)
     -
     -
     -
     - 2.614 (tt sample 19)
     - extracted
   * - offset_systematic
     - max 4 mV
     - 0.131
     - 0.167
     - 0.161
     - 0.1224
     - 0.167 (ss_hot)
     - extracted
   * - loop_agreement
     - max 10 %
     - 8.181
     - 1.667
     - 2.723
     - 8.757
     - 8.757 (ff_cold)
     - model against transistors, first integrator extracted
   * - model_swing_x1
     - max 0.6 V
     - 0.3998
     - 0.2889
     - 0.2963
     - 0.2976
     - 0.3998 (tt)
     - model (fitted at the corner, first integrator extracted)
   * - model_swing_resonator
     - max 0.7 V
     - 0.3733
     - 0.3329
     - 0.3262
     - 0.3239
     - 0.3733 (tt)
     - model (fitted at the corner, first integrator extracted)

.. results table end

The SNDR budget below is printed by the modulator bench of the same run, in-band at -6 dBFS and referred to the input (V^2). The quantisation term is that of signal phase 0 without circuit noise, and the SNDR row judges the worst of 12 signal phases, each with its own noise record, so the budget's SNDR lies above the row's figure.

.. list-table:: SNDR budget of the model
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - quantisation with 0.5 % mismatch, phase 0
     - 11.38e-10
     - 10.56e-10
     - 12.31e-10
     - 9.19e-10
   * - kT/C of C1
     - 1.30e-10
     - 1.37e-10
     - 0.89e-10
     - 1.14e-10
   * - ota1, white and flicker
     - 1.06e-10
     - 1.17e-10
     - 0.82e-10
     - 0.87e-10
   * - trim DAC at code 16
     - 0.26e-10
     - 0.26e-10
     - 0.27e-10
     - 0.28e-10
   * - bias and references
     - 0.011e-10
     - 0.009e-10
     - 0.010e-10
     - 0.012e-10
   * - resonator and comparator, through the loop
     - 0.0005e-10
     - 0.0007e-10
     - 0.0004e-10
     - 0.0004e-10
   * - first-integrator distortion
     - 0.16e-10
     - 0.07e-10
     - 0.11e-10
     - 0.57e-10
   * - total
     - 14.18e-10
     - 13.44e-10
     - 14.41e-10
     - 12.07e-10
   * - SNDR of the total (dB)
     - 75.04
     - 75.27
     - 74.97
     - 75.73
   * - SNDR, mean and worst of 12 signal phases (dB)
     - 75.36, 74.58
     - 75.33, 74.40
     - 75.65, 75.06
     - 75.76, 74.50

6. Plots
--------

The plots are written by doc/plots.py from the run folders of the same sign-off run.

.. figure:: sndr_spectrum.png

   Output spectrum of the model at -6 dBFS and 2109.375 Hz at the corner and signal phase of lowest SNDR, with C1a and C1b 0.5 % apart and the circuit noise estimate.

.. figure:: settling.png

   First-integrator output of the extracted integrator1 in the measured phase of the settle bench, a full-scale step, at every corner. The dashed line is the 170 ns point.

.. figure:: loop_gain.png

   Integrating-phase loop gain of ota1 (extracted) and ota2 (schematic) at tt, from the phase-margin benches. The step in ota2's curve below 100 Hz comes from the bench's 100 Gohm resistors that set the summing-node bias, not from the OTA.

.. figure:: calibration.png

   Offset of each mismatch sample before trim (transistors, extracted integrator) and after the cal_ctrl search on the model.

.. figure:: integrator1_layout.png

   The drawn first integrator, 569 um by 452 um.

7. Verification
---------------

Every figure of section 5 comes from one run of `signoff run signoff/becnotch.toml` in CI on a clean clone, named in section 7.1. The first integrator is simulated from its extracted netlist, every other analog block from schematic. The model figures come from the modulator command bench, which runs the modulator deck on transistors, simulates the blocks at the same corner, fits the model's parameters and runs the model in Icarus. Circuit noise enters the model as estimates from .noise of each block and from kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. The logic figures come from Icarus and from the stock OpenROAD flow run by flow/flow.sh.

7.1 Run
~~~~~~~

The figures of section 5 and the plots of section 6 come from `signoff run signoff/becnotch.toml` of commit d983b09 on an 8-core machine, on the first integrator drawn by `make layout`, whose sources have not changed since b3843c9. The rows whose benches did not change since the CI run of commit b3843c9 (a clean clone with an empty HOME) give its figures to the last digit. integrator1 was not rerun with them, and nothing that its configuration reads has changed since that CI run, whose verdict is given for it. The verdicts are given below.

.. list-table:: Verdicts of the sign-off run
   :header-rows: 1

   * - Configuration
     - Item
     - Verdict
   * - becnotch
     - lock (limits equal to the locked copy)
     - pass
   * - becnotch
     - spec (35 rows at their corners and samples)
     - pass, 35 of 35, 1456 s
   * - becnotch
     - faults (startup_pulldown_open, feedforward_uncrossed, trim_outputs_swapped, c2b_phases_swapped, count_window_short)
     - pass, 5 of 5 caught, 467 s
   * - becnotch
     - whole configuration
     - SIGNOFF PASS
   * - integrator1
     - DRC, LVS, extraction, settling on the extracted netlist, the layout fault c1a_top_plate_on_c1b
     - SIGNOFF PASS (CI run of b3843c9)

flow/flow.sh in the same run gave the timing below for the routed cal_ctrl, with parasitics from the flow's extraction and a 5 % derate. The setup figure is set by the 10 ns bound on the release of rst_n, and every other path has more than 185 ns of setup slack.

.. list-table:: Timing of the routed calibration logic
   :header-rows: 1

   * - Corner
     - Worst setup slack (ns)
     - Worst hold slack (ns)
   * - slow (ss, 100 C, 1.60 V)
     - 10.008
     - 0.324
   * - fast (ff, -40 C, 1.95 V)
     - 9.968
     - 0.126

7.2 Open items
~~~~~~~~~~~~~~

One item stays listed in signoff/pending. Outside the signed-off corners, at 1.62 V with low resistors and capacitors, the settling error of the extracted first integrator is 0.353 % at ss and 85 C and 0.304 % at ff and 85 C (limit 0.2 %), and the supply rejection without mismatch is 49.7, 43 and 48 dB at three such crossings (limit 50 dB). Three attempts on the bias and the OTAs are recorded in the design notes (section 3), and none meets every crossing. On the extracted integrator the best figures are 0.220 % and 0.172 % of settling error and 50.1, 46.0 and 55.6 dB of supply rejection, each from one of the attempts. Wider current-source units in both OTAs bring the settling error on the schematic to 0.139 % and 0.096 %, but they need ota1 drawn anew, and the layout's coupling would still add about 0.1 %. The crossings are not signed-off corners, and no row of the specification is judged there.

The two stretch rows are missed and printed only. sndr_stretch (80 dB) has 74.4 to 75.1 dB on the model at the worst signal phase, and supply_rejection_stretch (60 dB) has 59.7 dB in the worst of its 30 samples.

Three runs stay outside CI, and their last runs are recorded in the design notes: the 20 mismatch samples of the trim DAC through the top level (`make mc`, 0.941 to 1.013 mV per LSB at tt), the crossings (`make crossings`) and the power-up from a supply ramp (`make powerup`). The crossings and the trim DAC samples ran on the drawn first integrator, with the analog cells and layout of this revision, before KLU was set in the transient decks and before the modulator deck started its trim reference settled. The power-up ran on the schematic of an earlier revision. The tgate and trim_dac block benches have no row, so CI does not run them.

Some points are known and not mended. The comparator's offset and hysteresis enter the model resolved to 0.1 mV. The sndr row is met at its worst signal phase with 0.40 dB of margin at ss_hot, with every term of the noise budget and the first integrator's distortion in the model. A re-tuned P(z) gained too little to be taken (design notes, 2.7). The resonator's distortion is not modelled, because its fit residual lies below its own noise. The sign-off of d983b09 took 164 bench-minutes on becnotch at four corners, faults included, against a budget of 130, and the last clean-clone CI (b3843c9) 38.5 minutes of wall time, against an aim of 30.

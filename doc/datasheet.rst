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
     - 0.5426
     -
     -
     -
     - 0.5426 (tt)
     - transistors, first integrator extracted
   * - function
     - max 5 %FS
     - 0.5426
     - 0.5337
     - 0.0281
     - 0.5463
     - 0.5463 (ff_cold)
     - transistors, first integrator extracted
   * - supply_current
     - max 1200 uA
     - 652.4
     -
     -
     -
     - 652.4 (tt)
     - transistors, first integrator extracted
   * - startup
     - max 20 us
     - 8.001
     - 8.149
     - 8.462
     - 8.036
     - 8.462 (ss_cold)
     - schematic
   * - phase_margin_integrator
     - min 55 deg
     - 76.41
     - 76.96
     - 67.2
     - 69.9
     - 67.2 (ss_cold)
     - extracted
   * - phase_margin_resonator
     - min 55 deg
     - 68.09
     - 70.4
     - 65.3
     - 64.03
     - 64.03 (ff_cold)
     - schematic
   * - settling
     - max 0.2 %
     - 0.1035
     - 0.1106
     - 0.1481
     - 0.09872
     - 0.1481 (ss_cold)
     - extracted
   * - supply_rejection
     - min 50 dB
     - 82.24 to 91.26 (30 samples)
     -
     -
     -
     - 82.24 (tt sample 16)
     - extracted
   * - supply_rejection_stretch (stretch)
     - min 60 dB
     - 82.24 to 91.26 (30 samples)
     -
     -
     -
     - 82.24 (tt sample 16)
     - extracted
   * - sndr
     - min 74 dB
     - 74.44
     - 74.11
     - 75.02
     - 75.09
     - 74.11 (ss_hot)
     - model (fitted at the corner, first integrator extracted)
   * - sndr_stretch (stretch)
     - min 80 dB
     - 74.44
     - 74.11
     - 75.02
     - 75.09
     - 74.11 (ss_hot)
     - model (fitted at the corner, first integrator extracted)
   * - mismatch_folding
     - max 3 dB
     - -0.3605
     - 2.832
     - 1.47
     - 0.08479
     - 2.832 (ss_hot)
     - model (fitted at the corner, first integrator extracted)
   * - offset_after_calibration
     - max 1.5 mV
     - 0.01668 to 0.7369 (20 samples)
     -
     -
     -
     - 0.7369 (tt sample 14)
     - model and cal_ctrl, offsets from transistors (extracted)
   * - model_agreement
     - max 3 %FS
     - 0.283
     - 0.2328
     - 0.2179
     - 0.3587
     - 0.3587 (ff_cold)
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
     - 0.3933
     - 0.3825
     - 0.4185
     - 0.3964
     - 0.4185 (ss_cold)
     - transistors, first integrator extracted
   * - swing_resonator
     - max 0.7 V
     - 0.3288
     - 0.351
     - 0.4439
     - 0.351
     - 0.4439 (ss_cold)
     - transistors, first integrator extracted
   * - decision_errors
     - max 0 count
     - 0
     - 0
     - 0
     - 0
     - 0 (tt)
     - transistors, first integrator extracted
   * - ota1_headroom
     - min 0.05 V
     - 0.1102
     - 0.07103
     - 0.09703
     - 0.1077
     - 0.07103 (ss_hot)
     - transistors, first integrator extracted
   * - supply_rejection_nominal
     - min 50 dB
     - 86.2
     - 83.07
     - 83.36
     - 85.97
     - 83.07 (ss_hot)
     - transistors, first integrator extracted
   * - supply_rejection_cm
     - min 40 dB
     - 50.6
     - 48.63
     - 44.92
     - 53.21
     - 44.92 (ss_cold)
     - transistors, first integrator extracted
   * - cmfb_recovery
     - max 50 mV
     - 11.75
     - 11.86
     - 22.24
     - 13.25
     - 22.24 (ss_cold)
     - transistors, first integrator extracted
   * - resonator_w
     - min 0.776, max 0.824 ratio
     - 0.7998
     - 0.8006
     - 0.7991
     - 0.7991
     - 0.7991 (ff_cold)
     - schematic
   * - resonator_w_large
     - min 0.776, max 0.824 ratio
     - 0.7998
     - 0.8006
     - 0.8005
     - 0.7991
     - 0.7991 (ff_cold)
     - schematic
   * - resonator_c2
     - min 0.504, max 0.536 ratio
     - 0.5184
     - 0.5206
     - 0.5198
     - 0.515
     - 0.515 (ff_cold)
     - schematic
   * - resonator_c2_large
     - min 0.504, max 0.536 ratio
     - 0.5183
     - 0.5206
     - 0.5208
     - 0.515
     - 0.515 (ff_cold)
     - schematic
   * - resonator_c2_a
     - min 0.504, max 0.536 ratio
     - 0.5193
     - 0.5215
     - 0.5208
     - 0.5163
     - 0.5163 (ff_cold)
     - schematic, fitted for the model
   * - resonator_c2_b
     - min 0.504, max 0.536 ratio
     - 0.5192
     - 0.5212
     - 0.5198
     - 0.5165
     - 0.5165 (ff_cold)
     - schematic, fitted for the model
   * - resonator_w_a
     - min 0.776, max 0.824 ratio
     - 0.7999
     - 0.8007
     - 0.7998
     - 0.799
     - 0.799 (ff_cold)
     - schematic, fitted for the model
   * - resonator_w_b
     - min 0.776, max 0.824 ratio
     - 0.7998
     - 0.8005
     - 0.8001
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
     - 0.973
     - 0.9882
     - 0.9783
     - 0.96
     - 0.96 (ff_cold)
     - transistors, first integrator extracted
   * - offset_before_trim
     - max 12 mV
     - 0.05172 to 3.189 (20 samples)
     -
     -
     -
     - 3.189 (tt sample 19)
     - extracted
   * - offset_systematic
     - max 4 mV
     - 0.1259
     - 0.1609
     - 0.1358
     - 0.1615
     - 0.1615 (ff_cold)
     - extracted
   * - loop_agreement
     - max 10 %
     - 5.029
     - 10.55
     - 4.666
     - 4.94
     - 10.55 (ss_hot)
     - model against transistors, first integrator extracted
   * - model_swing_x1
     - max 0.6 V
     - 0.2888
     - 0.2888
     - 0.2977
     - 0.2958
     - 0.2977 (ss_cold)
     - model (fitted at the corner, first integrator extracted)
   * - model_swing_resonator
     - max 0.7 V
     - 0.3273
     - 0.3158
     - 0.3227
     - 0.3226
     - 0.3273 (tt)
     - model (fitted at the corner, first integrator extracted)

.. results table end

The SNDR budget below is printed by the modulator bench of the same run, in-band at -6 dBFS and referred to the input (V^2). The quantisation term is that of signal phase 0 without circuit noise, and the SNDR row judges the worst of 12 signal phases, each with its own noise record, so the budget's SNDR and the row's figure differ by the spread between phases. The distortion terms at ss_cold and ff_cold come with fit residuals of 58 and 31 uV rms, against 6 and 7 uV at ss_hot and tt, and may hold some settling error that the fit takes as distortion.

.. list-table:: SNDR budget of the model
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - quantisation with 0.5 % mismatch, phase 0
     - 8.82e-10
     - 11.90e-10
     - 10.90e-10
     - 10.72e-10
   * - kT/C of C1
     - 1.30e-10
     - 1.37e-10
     - 0.89e-10
     - 1.14e-10
   * - ota1, white and flicker
     - 0.93e-10
     - 1.08e-10
     - 0.74e-10
     - 0.74e-10
   * - trim DAC at code 16
     - 0.26e-10
     - 0.26e-10
     - 0.27e-10
     - 0.28e-10
   * - bias and references
     - 0.006e-10
     - 0.005e-10
     - 0.005e-10
     - 0.007e-10
   * - resonator and comparator, through the loop
     - 0.0005e-10
     - 0.0007e-10
     - 0.0004e-10
     - 0.0004e-10
   * - first-integrator distortion
     - 0.75e-10
     - 0.54e-10
     - 3.57e-10
     - 3.06e-10
   * - total
     - 12.07e-10
     - 15.16e-10
     - 16.37e-10
     - 15.95e-10
   * - SNDR of the total (dB)
     - 75.74
     - 74.74
     - 74.41
     - 74.53
   * - SNDR, mean and worst of 12 signal phases (dB)
     - 75.51, 74.44
     - 75.60, 74.11
     - 75.76, 75.02
     - 75.74, 75.09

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

   The drawn first integrator, 570 um by 501 um.

7. Verification
---------------

Every figure of section 5 comes from one run of `signoff run signoff/becnotch.toml` in CI on a clean clone, named in section 7.1. The first integrator is simulated from its extracted netlist, every other analog block from schematic. The model figures come from the modulator command bench, which runs the modulator deck on transistors, simulates the blocks at the same corner, fits the model's parameters and runs the model in Icarus. Circuit noise enters the model as estimates from .noise of each block and from kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. The logic figures come from Icarus and from the stock OpenROAD flow run by flow/flow.sh.

7.1 Run
~~~~~~~

The figures of section 5 and the plots of section 6 come from `signoff run signoff/becnotch.toml` of commit e0259ef on an 8-core machine, on the first integrator drawn by `make layout` of the same commit. The run printed SIGNOFF FAIL for one row, loop_agreement at ss_hot (10.55 % against 10 %), which signoff/pending lists since, so the configuration's verdict with that list is SIGNOFF OPEN. The clean-clone CI run of 8f61387 gave the same figures, SIGNOFF OPEN for becnotch and SIGNOFF PASS for integrator1. The verdicts are given below.

.. list-table:: Verdicts of the sign-off run
   :header-rows: 1

   * - Configuration
     - Item
     - Verdict
   * - becnotch
     - lock (limits equal to the locked copy)
     - pass
   * - becnotch
     - spec (38 rows at their corners and samples)
     - 37 of 38, 2186 s; loop_agreement missed at ss_hot and listed in signoff/pending
   * - becnotch
     - faults (startup_pulldown_open, feedforward_uncrossed, trim_outputs_swapped, c2b_phases_swapped, count_window_short)
     - pass, 5 of 5 caught, 653 s
   * - becnotch
     - whole configuration
     - SIGNOFF FAIL as run, SIGNOFF OPEN with loop_agreement listed in signoff/pending
   * - integrator1
     - DRC, LVS, extraction, settling on the extracted netlist, the layout fault c1a_top_plate_on_c1b
     - SIGNOFF PASS (clean-clone CI run of 8f61387)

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

In the run named above loop_agreement missed its 10 % at ss_hot with 10.55 %, from the rms of the resonator output in the half-scale segment (transistors 0.152 V, model 0.136 V). There both loops settle into patterns of density 0.5000 whose phase against the two accumulators depends on history, and the model alone spans 0.128 to 0.153 V with the input step moved by -4 to +4 phases (design notes, 1.21). The row now takes the rms about each segment's mean, which reads 1.57, 5.15, 3.43 and 1.79 % at tt, ss_hot, ss_cold and ff_cold in the modulator bench runs of the following revision, with every other figure unchanged. One item stays listed in signoff/pending. Outside the signed-off corners, at ss, -40 C and 1.62 V with low resistors and capacitors, the output common mode of the first integrator rejects the supply by 39.0 dB against the supply_rejection_cm row's 40 dB, and clocked runs of the schematic give 35.0 to 38.7 dB at the three low-passive crossings, 3 to 8 dB below the psrr bench. Settling (0.165 % at most, extracted) and the differential supply rejection (73.3 dB at least) are met at every crossing (design notes, section 3).

sndr_stretch (80 dB) is missed and printed only, with 74.1 to 75.1 dB on the model at the worst signal phase. Its analysis and three attempts on the model are in the design notes (section 3.5). The best, a 3-level quantiser with ota1's flicker chopped, reaches 80.0 to 80.2 dB in the mean of 12 phases and 79.5 to 79.7 dB at the worst. supply_rejection_stretch (60 dB) is met, with 82.2 dB in the worst of its 30 samples.

Four runs stay outside CI, and their last runs are recorded in the design notes: the 20 mismatch samples of the trim DAC through the top level (`make mc`, 0.941 to 1.013 mV per LSB at tt, on an earlier revision of the cells), the crossings (`make crossings`, on the schematic and on the extracted integrator of this revision), the stretch study (`make stretch`, on the fits of the run above) and the power-up from a supply ramp (`make powerup`, on the schematic of an earlier revision). The tgate and trim_dac block benches have no row, so CI does not run them.

Some points are known and not mended. The comparator's offset and hysteresis enter the model resolved to 0.1 mV. The sndr row is met at its worst signal phase with 0.11 dB of margin at ss_hot, where the mean of the 12 phases is 75.60 dB, with every term of the noise budget and the first integrator's distortion in the model. mismatch_folding reads 2.83 dB at ss_hot against its 3 dB, from one noise record. The function row reads 0.54 %FS at three corners, one decision in one segment of 90 master cycles. A re-tuned P(z) gained too little to be taken (design notes, 2.7). The resonator's distortion is not modelled, because its fit residual lies below its own noise. The clean-clone CI run of 8f61387 took 267 bench-minutes against a budget of 130, and 48 minutes of wall time on 8 cores. Its transient decks run about 1.5 times longer than before the OTAs and the bias were resized, for a cause not traced yet.

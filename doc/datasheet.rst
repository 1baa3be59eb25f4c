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

.. results table end

6. Plots
--------

The plots are written by doc/plots.py from the run folders of the same sign-off run.

.. figure:: sndr_spectrum.png

   Output spectrum of the model at -6 dBFS and 2109.375 Hz at the corner of lowest SNDR, with C1a and C1b 0.5 % apart and the circuit noise estimate.

.. figure:: settling.png

   First-integrator output of the extracted integrator1 in the measured phase of the settle bench, a full-scale step, at every corner. The dashed line is the 170 ns point.

.. figure:: loop_gain.png

   Integrating-phase loop gain of ota1 (extracted) and ota2 (schematic) at tt, from the phase-margin benches.

.. figure:: calibration.png

   Offset of each mismatch sample before trim (transistors, extracted integrator) and after the cal_ctrl search on the model.

.. figure:: integrator1_layout.png

   The drawn first integrator, 569 um by 452 um.

7. Verification
---------------

Every figure of section 5 comes from one run of `signoff run signoff/becnotch.toml` in CI on a clean clone, named in section 7.1. The first integrator is simulated from its extracted netlist, every other analog block from schematic. The model figures come from command benches that simulate the blocks at the same corner, fit the model's parameters and run the model in Icarus. Circuit noise enters the model as an estimate from .noise and kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. The logic figures come from Icarus and from the stock OpenROAD flow run by flow/flow.sh.

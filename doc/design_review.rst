Design review
=============

1. Findings
-----------

The plan was reviewed before circuit design. The table below lists each finding with its failing case, its severity, the fix taken into the plan and the bench, row or test that covers it. Pending means that the part which covers the finding is not built yet.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - O1
     - Two-pair preamplifier saturates at 0.1 V while x1 and the resonator output swing 0.4 V
     - high
     - Feed-forward summed by CwA/CwB inside the resonator, one input pair in the comparator
     - cells/resonator.spice; modulator bench prints x1 and resonator peaks; sndr row pending (model)
   * - O2
     - A stuck accumulator or compressed comparator still gives 0% density error at DC
     - high
     - Modulator bench prints peak and rms of x1 and the resonator output
     - Goals against the model pending (model); phase-swap fault pending
   * - O3
     - Input pair tail keeps 0.15 V at ss_cold with vcm_sum at 0.30 V
     - medium
     - vcm_sum is 0.15 V, n-well tied to the pair source
     - pm_integrator prints tail_vds_margin_v (0.157 V at ss_cold)
   * - O4
     - .ac benches have no DC operating point
     - medium
     - 100 Gohm DC loops outside the cells, output common mode checked within 50 mV
     - pm_integrator, pm_resonator print vout_cm and stop on cm_error; psrr pending
   * - O5
     - CI time of mismatch samples and the modulator transient
     - medium
     - Samples at tt only, modulator under 6 minutes per corner
     - .ci/run prints the wall time
   * - S1
     - Plain transmission gate is off at 0.9 V at ss_cold
     - high
     - Bootstrapped tgate on every node above 0.6 V
     - tgate bench prints ron_max_ohm; settle pending
   * - L1
     - Trim LSB follows a beta-multiplier current and collapses at ss_cold
     - medium
     - Trim reference current from the references through a switched capacitor
     - trim_dac bench prints the LSB in mV
   * - L2
     - Search truncates instead of rounding
     - medium
     - Half-LSB cell on during the search
     - trim_dac has the half cell; logic bench pending (cal_ctrl)
   * - L3
     - Calibration starts before the analog has settled
     - medium
     - 256-cycle wait after reset
     - pending (cal_ctrl)
   * - L4
     - bit1 and bit2 are valid together only in a narrow window
     - low to medium
     - Two holding latches keep each bit for a full master cycle
     - cells/comparator.spice; decision time in the modulator bench pending; logic_slack pending
   * - B1
     - 10 MHz OTA at 55 degrees misses 0.2% in 170 ns
     - high
     - ota1 GBW at least 16 MHz at ss_hot, 65 to 70 degrees, 70 dB gain
     - pm_integrator prints gbw_mhz and dc_gain_db; settle pending
   * - B2
     - Calibration residual misses 1.5 mV
     - high
     - Rounding cell and switched-capacitor trim reference
     - offset_after_calibration pending (model)
   * - B3
     - SNDR margin about 1 dB at the worst signal phase
     - medium
     - ota1 sinks of 157 um^2 with gm_n/gm_p of 0.31, PMOS pair of 50 um^2, unused trim current dumped
     - sndr row pending (model)
   * - B4
     - CI time of the modulator transient
     - medium
     - As O5
     - .ci/run prints the wall time

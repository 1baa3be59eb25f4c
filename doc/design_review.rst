Design review
=============

1. Findings
-----------

The plan was reviewed before circuit design, and again after the first circuit was assembled and after the plan was revised. Findings O1 to B4 come from the first review, R1 to R7 from the review of the first circuit, V1 to V4 from the review of the revised plan, the next three rows from a second reading of the plan, and M1 to M4 from the work on corners, mismatch and the drawn first integrator. The rows from S1 on come from the review of the signed-off modulator, whose switch finding S1 and layout findings L1 to L5 are named apart from the S1 and L1 to L4 of the first review. W1 to W6 come from the review of the whole-range revision and T1 to T4 from the review of the three-level plan. The table below lists each finding with its failing case, its severity, the fix taken into the plan and the bench, row or test that covers it. Pending means that the part which covers the finding is not built yet.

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
     - cells/resonator.spice; modulator bench prints x1 and resonator peaks; sndr row on the model, whose resonator coefficients are fitted from the transistor resonator at each corner
   * - O2
     - A stuck accumulator or compressed comparator still gives 0% density error at DC
     - high
     - Modulator bench prints peak and rms of x1 and the resonator output
     - Rows model_swing_x1 and model_swing_resonator hold the model's DC swings to the bounds of the transistor swing rows at every corner; planted fault c2b_phases_swapped (C2b bottom-plate switches on the wrong phases) fails the sndr row
   * - O3
     - Input pair tail keeps 0.15 V at ss_cold with vcm_sum at 0.30 V
     - medium
     - vcm_sum is 0.15 V, n-well tied to the pair source
     - pm_integrator and psrr print tail_vds_margin_v from a bench copy of one tail unit at the tail's gate and drain voltages, settle prints ota1_tail_vsd_min_v over the step and sum_min_v at every corner. The modulator bench no longer prints the tail figures, because the extracted netlist renames the inner nets of the integrator inside the top level
   * - O4
     - .ac benches have no DC operating point
     - medium
     - 100 Gohm DC loops outside the cells, output common mode checked within 50 mV
     - pm_integrator, pm_resonator and psrr print vout_cm and judge nothing when it is more than 50 mV off
   * - O5
     - CI time of mismatch samples and the modulator transient
     - medium
     - Samples at tt only, modulator under 6 minutes per corner
     - .ci/run prints the wall time of every bench run and of the whole run; the README records the bench times
   * - S1
     - Plain transmission gate is off at 0.9 V at ss_cold
     - high
     - Bootstrapped tgate on every node above 0.6 V
     - tgate bench prints ron_max_ohm; settling row at every corner
   * - L1
     - Trim LSB follows a beta-multiplier current and collapses at ss_cold
     - medium
     - Trim reference current from the references through a switched capacitor
     - trim_dac bench prints the LSB in mV
   * - L2
     - Search truncates instead of rounding
     - medium
     - Half-LSB cell on during the search
     - trim_dac has the half cell; logic_bench sweeps the offset of the model over the whole trim range in quarter-LSB steps of both signs
   * - L3
     - Calibration starts before the analog has settled
     - medium
     - 256-cycle wait after reset
     - cal_ctrl starts its first window at cycle 256; the calibration bench starts the model from rail states held for 20 us, and a logic_bench case releases rst_n while the states are held at the rails
   * - L4
     - bit1 and bit2 are valid together only in a narrow window
     - low to medium
     - Two holding latches keep each bit for a full master cycle
     - cells/comparator.spice; the modulator bench prints decision_ns and decision_after_phase_ns at every corner; cal_ctrl takes bit1 on the rising and bit2 on the falling edge of clk, and flow/cal_ctrl.sdc gives both their input delays for logic_slack
   * - B1
     - 10 MHz OTA at 55 degrees misses 0.2% in 170 ns
     - high
     - ota1 GBW at least 16 MHz at ss_hot, 65 to 70 degrees, 70 dB gain
     - pm_integrator prints gbw_mhz and dc_gain_db; settling row at every corner
   * - B2
     - Calibration residual misses 1.5 mV
     - high
     - Rounding cell and switched-capacitor trim reference
     - offset_after_calibration over the 20 offsets of the transistor mismatch run, searched by cal_ctrl on the model with the measured trim steps
   * - B3
     - SNDR margin about 1 dB at the worst signal phase
     - medium
     - ota1 sinks of 157 um^2 with gm_n/gm_p of 0.31, PMOS pair of 50 um^2, unused trim current dumped
     - sndr row on the model at every corner, with the worst of 12 signal phases printed
   * - B4
     - CI time of the modulator transient
     - medium
     - As O5
     - .ci/run prints the wall time of every bench run and of the whole run; the README records the bench times
   * - R1
     - Feed-forward capacitors tied straight from x1p to sumn give -w, and the loop sits in a rail-to-rail limit cycle while the density still reads 2.2 %
     - high
     - CwA and CwB cross-coupled (x1n onto the sumn side)
     - resonator_w and resonator_c2 rows on the resonator bench, with the planted fault feedforward_uncrossed; swing_x1 and swing_resonator rows on the modulator bench
   * - R2
     - Bootstrapped switches in the CMFB pump charge off the cmfb node, and the output common mode stays at 1.55 V after 8 us
     - high
     - Plain transmission gates on every CMFB switch; a bootstrapped switch follows a driven node only
     - cmfb_recovery row, outputs started at either rail
   * - R3
     - The DC operating point leaves the loop states anywhere, and a third-order single-bit loop need not recover
     - high
     - rst port shorts the outputs and the summing nodes of both OTAs
     - modulator bench starts with 16 cycles of rst; cal_ctrl drives rst, checked by logic_bench
   * - R4
     - The 200-cycle modulator bench took about 35 minutes at tt
     - high
     - Plain CMFB switches, a 10 ns step cap, only the figures' nodes saved, a 30-minute time-out
     - modulator bench CPU time in the README
   * - R5
     - The settling error was taken against the output 18 ns later in the same phase, so a short step passed
     - high
     - Error against the ideal 0.400 V step and against a phase held 2 us, the larger judged, common mode checked
     - settling row
   * - R6
     - The half-LSB cell raised the density, so the search ended up to 1.5 LSB low
     - medium
     - Half cell steers into outn; a higher code raises the density, trim_half lowers it
     - trim_dac and trim_top benches print the signed step of every weight and the half cell; logic_bench sweeps the offset over the trim range
   * - R7
     - At the default trtol the StrongARM took the wrong branch for inputs up to 0.19 V in a quarter of the decisions
     - high
     - trtol = 1 in the modulator bench, and estimated wire loads on the comparator's regenerating nodes
     - decision_errors row at every corner
   * - V1
     - A 2 um plain TG between the two C2 plates at 0.9 V leaves 25 to 75 % of the charge at ss_cold
     - high
     - Each C2 bottom plate dumps to vcm through its own switch bootstrapped from vcm, a driven node, which also sets the summing-node common mode
     - resonator_c2 and resonator_c2_large rows at every corner
   * - V2
     - A 16-cycle reset released during the supply ramp ends before the bias has started
     - high
     - cal_ctrl holds rst from the first master cycle to cycle 224 and starts counting at cycle 256
     - `make powerup`, the whole modulator at ss_cold on a 10 us ramp with rst driven as cal_ctrl will drive it, meets every swing, function and decision limit after release (design notes, section 2.5); logic_bench checks the rst sequence of cal_ctrl
   * - V3
     - The settle and agreement benches start from the rail operating point
     - medium
     - Both benches run 16 cycles of rst first; the model starts from the transistor x1 at release
     - settling row; model_agreement row, which starts the model from the transistor x1 two phases after release, past the kick of the reset switches (design notes, 1.13)
   * - V4
     - Nothing raises rst after a long overload, and the loop stays stuck unless the OTAs clip
     - medium
     - cal_ctrl raises rst for 16 cycles after 32 equal decisions; the model holds the fitted OTA output limits
     - The model holds x1 and resonator output limits fitted from overload records at each corner; logic_bench drives 1.5 times full scale for 200 samples, checks that rst rises and that the loop converts again, and that a -2 dBFS sine never raises rst
   * - Trim DAC on transistors
     - A reversed or dead trim DAC meets every row, because no bench runs the transistor DAC into the first summing nodes with the cal short on
     - high
     - A bench of the top level's trim wiring with cal_short on, printing the sign and the signed step of each weight at every corner and mismatch sample
     - trim_top bench through becnotch.spice with cal_short on: trim_sign row at tt with the planted fault trim_outputs_swapped, trim_lsb row at every corner, trim_lsb_mismatch over 20 samples in `make mc`
   * - SNDR noise
     - The model is silent in transient, so the SNDR row can pass with excess circuit noise, and a single signal phase hides up to 1 dB
     - high
     - White, flicker and kT/C terms from .noise injected into the model as estimates, worst of 12 signal phases reported
     - sndr bench: ota1 white and flicker noise from .noise at the gates with the loop closed, kT/C of the extracted C1 unit, injected as a seeded sequence; worst of 12 signal phases printed
   * - Half-cell sign
     - A half cell built as one more weight below the LSB truncates the search instead of rounding
     - medium
     - Signs fixed: a higher code raises the density, trim_half lowers it, in trim_dac, cal_ctrl and the model alike
     - As R6
   * - M1
     - The m copies of a device share one mismatch draw, so the 48-unit ota1 tail mismatched as one unit and one psrr sample had its output common mode 55.5 mV low
     - medium
     - mult equal to m on every multiplied device, which scales the draw to the total gate area
     - supply_rejection row over 30 samples, which judges every sample only within 50 mV of the common-mode target
   * - M2
     - A loop-gain bench whose two copies share the references reads a false pole and 35 degrees of margin
     - medium
     - Each copy of pm_integrator has its own reference resistors and bias
     - phase_margin_integrator row at every corner
   * - M3
     - The gn trunk of the drawn ota1 beside vdda gave 53 dB of supply rejection without mismatch
     - high
     - Trunks ordered inp, vssa, inn, vbn, vdda
     - supply_rejection row on the extracted integrator
   * - M4
     - Low resistors and capacitors at 1.62 V raise the bias current 1.6 times and take the ota1 loads out of saturation, so settling and supply rejection miss at two and three crossings outside the signed-off corners
     - medium
     - Current-source units of both OTAs and the bias three times wider, cascode gates re-centred, the beta-multiplier core widened; settling and differential supply rejection now met at every crossing (design notes, 3.2)
     - `make crossings` on the schematic and on the extracted integrator; ota1_headroom row; the common-mode rejection at the low-passive crossings (39.0 dB on the psrr bench, 35.0 to 38.7 dB in clocked runs, against 40) is listed in signoff/pending
   * - S1 (signed-off)
     - The sndr row read one signal phase, 0.64 dB above its limit at the worst phase, and the model left out the trim DAC, bias, reference and distortion terms of the noise budget
     - high
     - The row judges the worst of 12 signal phases, each with its own noise record. The trim DAC, bias, reference, ota2 and comparator terms come from .noise of their own blocks, and distortion terms fitted on the extracted integrator enter its equation
     - sndr row on modulator.sndr_db, with sndr_phase0_db, sndr_mean_db, each noise term, the distortion and the quantisation term printed beside it
   * - S2 (signed-off)
     - The model's closed loop was never compared with the transistors', and the printed swings differ by 10 to 30 %
     - high
     - The modulator bench holds the transistor deck and the model in one run, so that the sampled states can be compared
     - model_agreement drives the model integrator with the transistor loop's own input and decisions; the loop_agreement row bounds the sampled rms of x1 and the resonator output of the model's closed loop against the transistors' at every corner
   * - S3 (signed-off)
     - The common-mode supply rejection is 19.5 dB, so the differential figure rests on symmetry and mismatch, and only tt is held
     - high
     - The beta-multiplier core left saturation and followed the supply, 50 fF refresh caps could not carry vbn's ripple to cmfb, and the frozen bench left the refresh out; the core is wider, the refresh caps 300 fF, and the bench puts the refresh in as its average conductance (design notes, 3.3)
     - supply_rejection_nominal and supply_rejection_cm rows at every corner on the extracted integrator
   * - S4 (signed-off)
     - The resonator's wire loads are the first estimates, 10 and 20 fF against 89 and 195 fF extracted on the integrator
     - medium
     - Pending: loads scaled from the redrawn integrator's extraction, with the comparator input
     - Pending: pm_resonator, resonator rows and modulator rerun on them
   * - S5 (signed-off)
     - The function row resolves one decision in a 90-cycle window (6.7 mV at the input), and the README read half of one as 3 mV of offset
     - low
     - The README says what the row resolves; the offset bench runs without mismatch at every corner
     - offset_systematic row on the calibration bench at every corner
   * - S6 (signed-off)
     - ss and ff at 85 C and 1.62 V with low passives miss settling and supply rejection
     - high
     - As M4; ota1 keeps 50 mV of margin over 0.6 to 1.7 times the bias current at every corner and crossing. Pending: the fifth locked corner after the redraw
     - ota1_headroom row; `make crossings`; crossings_low_passives in signoff/pending for the common-mode misses at the low-passive crossings
   * - L1 (signed-off)
     - layout/integrator1.tcl is a general row placer and channel router of 534 lines
     - medium
     - Pending: a short script that reads like the floorplan
     - Pending: integrator1 redrawn
   * - L2 (signed-off)
     - The block is 256,740 um2, six times a compact floorplan, with 89 fF on each summing node and 195 fF on each output
     - medium
     - Pending: ota1 against the array, switches beside their plates, short straps
     - Pending: area and net capacitances printed by `make layout`
   * - L3 (signed-off)
     - The p and n halves differ by 28 and 56 % on the C1 top plates, and the outputs' makeup differs
     - high
     - Pending: mirror symmetry, each pair of nets within 5 %
     - Pending: p/n capacitances printed by `make layout`
   * - L4 (signed-off)
     - The array centres C1a against C1b only, and C1p and C1n sit 110 um apart
     - medium
     - Pending: a 2-D common centroid for each half, one dummy ring
     - Pending: integrator1 redrawn
   * - L5 (signed-off)
     - A single MIM unit extracts 43.9 fF between its own plates beside the kit's device, 4.4 % on every capacitor
     - medium
     - Pending: find the double count in the extraction setup or show it is real
     - Pending: extraction of a single unit
   * - C1 (signed-off)
     - The spec benches took 279 bench-minutes and the faults 63 more, which a two-core machine cannot finish within CI's 120 minutes
     - high
     - One modulator command bench a corner runs the transistor deck, the block runs and the model; KLU on the transient decks; the offsets run once, in the calibration bench; the resonator fault is aimed at the resonator fit
     - .ci/run prints each bench's wall time and the bench-minute total, faults included; the README records them
   * - P1 (signed-off)
     - The plan's 77.7 dB at 0.5 % mismatch is the best phase (mean 76.5 dB), and 80 dB lies beyond any NTF of this form
     - for the plan
     - Every term measured. A re-tuned P(z) (c2/w 0.68 on the bound of 1.5) gained 0.16 dB in the mean at the worst corner with every term in, below the 0.3 dB that would pay, and was not taken (design notes, 2.7). ota1's flicker halved by longer sinks and a larger pair. The stretch row's analysis and three attempts on the model (re-tuned P(z), quieter ota1 with its flicker chopped, 3-level quantiser) are recorded; the best, 3 levels with the flicker chopped, reaches 80.0 to 80.2 dB in the mean and 79.5 to 79.7 dB at the worst phase (design notes, 3.5)
     - sndr row at the worst phase; sndr_stretch printed; `make stretch`
   * - W1
     - The worst of 12 signal phases is 74.11 dB at ss_hot against 74 dB, and a one-bit loop of this NTF with 0.5 % C1a/C1b mismatch reads 74.96 dB at its worst phase at ideal parameters
     - high
     - Pending: a three-level quantiser, two comparators at +-58 mV and a middle DAC level, with a one-bit mode for the calibration search
     - Pending: sndr row in three-level mode, the one-bit mode's figure printed beside it
   * - W2
     - A middle DAC level away from the midpoint of the other two by 3e-4 of a full step costs 1.5 dB, and by 1e-3 costs 8 dB
     - high
     - Pending: both reference-side plates tied to the reference midpoint on the delayed phase through a bootstrapped switch
     - Pending: project row middle_level_error at every corner and over the mismatch samples
   * - W3
     - loop_agreement compared the rms of the resonator output with its mean in it, and that mean follows the loop's history at a DC input (10.55 % at ss_hot)
     - medium
     - The row judges the rms of each state about its segment's mean; both means and the model's own span of the mean over input steps moved by -4 to +4 phases are printed
     - loop_agreement; tests/test_modelbench.py
   * - W4
     - Both resonator accumulators fit a hold of 1.0005 to 1.0011, which puts the fitted pole at fs/2 outside the unit circle, and the integrator's pole fits 1.00024 at ss_cold
     - medium
     - Pending: the charge path behind the resonator's terms found by a block run, and a settling-residue term in the integrator fit
     - Pending
   * - W5
     - 130 bench-minutes is out of reach with the modulator deck at trtol = 1, and a fifth corner does not fit in 200
     - for the plan
     - The budget is 200 bench-minutes at four corners; the low-passive crossings stay a recorded make target and ota1_headroom holds the bias spread at every corner
     - .ci/run prints the bench-minute total
   * - W6
     - The README's bench-time section quotes a loaded run
     - low
     - Pending: the clean figures of the next full CI run
     - README, section 4
   * - T1
     - A threshold of 0.15 of the reference converted without kr gives 90 mV at the comparator, where the loop loses about 5 dB
     - high
     - Pending: taps at 0.9 V +- 29 mV (Vth 58 mV), rows holding 45 to 75 mV
     - Pending: threshold_hi and threshold_lo
   * - T2
     - cal_ctrl's counter of equal bits would reset a working three-level loop, whose bit stays low for 1401 decisions at zero input
     - high
     - Pending: cal_ctrl takes low1 and low2 and counts runs of equal nonzero levels in three-level mode
     - Pending: logic_bench cases in three-level mode
   * - T3
     - The middle level's error was defined as absolute charge, which an input offset moves at every level alike
     - medium
     - Pending: the error against the midpoint of the other two levels, from a deck of its own
     - Pending: middle_level_error
   * - T4
     - The three-level additions would take CI from 199 to 215 to 250 bench-minutes
     - medium
     - Pending: the middle-level samples in one short deck, the one-bit transistor run a make target
     - Pending: the bench-minute total of .ci/run

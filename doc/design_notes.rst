Design notes
============

1. Failures met while building
------------------------------

Each failure below was met in simulation of the schematic at tt unless stated otherwise. Runs named "modulator" are the 217-cycle modulator bench (1 cycle idle, 16 cycles of rst, 100 cycles at zero input, 100 at half scale).

1.1 CMFB drained by bootstrapped switches
   The switched-capacitor CMFB of ota1 settled the output common mode at
   1.10 V instead of 0.90 V with a bootstrapped switch on every CMFB
   position, and from a start at the rail it still sat at 1.55 V after 8 us.
   A bootstrapped switch takes the charge for its gate from the terminal that
   it follows, about 10 fC each time it closes (estimated). The cmfb node and
   the refresh-capacitor plates have no DC path, so that charge added up
   cycle after cycle. Fix: every CMFB switch is a plain transmission gate of
   2 um, and a bootstrapped switch is used only where it follows a driven
   node. The cmfb_recovery bench starts each OTA at either rail.

1.2 CMFB refresh pulled the bias node
   With vcm_bias tied to the beta-multiplier core, the CMFB refresh charge
   pulled vbn from 0.953 V to 0.83 V. Fix: vbn comes from its own 10 uA
   diode with a 1.8 pF decoupling capacitor.

1.3 Whole modulator started with both OTA outputs at the rail
   In the first transient of the whole modulator both OTA outputs sat near
   vdda and no decision toggled. The cause was 1.1 together with the DC
   operating point, which leaves the integrator states anywhere (x1 at 0.07 V
   on both sides, the resonator output at 1.8 V). Fix: plain CMFB switches,
   and the rst input, which shorts the outputs and the summing nodes of both
   OTAs for 16 master cycles before the loop runs.

1.4 Feed-forward capacitors with the wrong sign
   CwA and CwB took x1p straight onto the sumn side. Through the C2 path the
   resonator output rises with x1, because the dump inverts the sample once,
   but a capacitor from x1p to sumn lowers outp. The accumulator gained
   -w (x1[n] - x1[n-2]), and the loop sat in a rail-to-rail limit cycle of
   about 23 master cycles (x1 at 1.65 V peak differential) while the density
   error still read 2.2 %. Fix: Cw cross-coupled (x1n onto the sumn side).
   The swing_x1 and swing_resonator rows bound the loop states, so a loop
   judged only by its mean can no longer pass.

1.5 Resonator summing node without a common mode
   With the feed-forward sign repaired, the resonator summing nodes sat at
   -0.17 V in the phases and dipped to -0.31 V in the gaps, drifting towards
   -0.27 V over 80 us (modulator, tt). The C2 dump shorted the two bottom
   plates to each other only, so the common-mode charge of C2 floated and
   nothing in the resonator set the summing-node common mode. At that level
   the off summing-node NMOS switches see up to 0.3 V of gate drive. The dump
   switch was also bootstrapped from one of the plates that it joined, and at
   every turn-off it pulled that floating plate down (the C2 top plate went to
   -0.60 V at ss_cold), which gave each accumulator a drift of 0.6 to 0.9 mV a
   cycle at zero input (resonator bench). Tying the shorted plates to vcm
   through one more switch fixed the common mode but kept the kick, and each
   dump then pulled vcm 20 mV low (cmfb_recovery, tt). Fix: the dump takes
   each bottom plate to vcm through its own switch, bootstrapped from vcm.
   The summing nodes then follow vcm_sum, and c2 is unchanged because the
   differential charge still flows between the two plates, now through vcm.

1.6 Wrong comparator decisions in simulation
   At ngspice's default trtol of 7 the StrongARM took the wrong branch in 20
   of 68 decisions of a 20 us run at tt, for comparator inputs up to 0.16 V,
   and the loop swings grew. trtol = 3 left none wrong at tt, ss_hot and
   ff_cold, but at ss_cold 24 of 398 decisions followed the previous one for
   rising inputs of 2.7 to 26 mV. trtol = 1 left none wrong there. The
   comparator also had no wire loads on its regenerating nodes, which the
   schematic must carry. Fix: estimated wire loads in the comparator (3 fF
   on o1 and o2, 2 fF on the StrongARM's inner nodes, 5 fF on the
   preamplifier outputs), the modulator bench at trtol = 1, and a count of
   every decision whose sign differs from an input of more than 2 mV
   (decision_errors row). At ff_cold trtol = 1 needs fewer iterations than
   trtol = 3 (71 000 against 81 000 for 10 us), because the larger steps
   converge more slowly.

1.7 Decision reached the DAC gating before the reference switches opened
   The comparator clock started when the early phases fell, so q changed 0.31
   to 0.39 ns after the early phase and up to 0.59 ns before the gated DAC
   phases (d1p, d1n, d2p, d2n) fell. The integrating capacitor's top plate was
   already open, so no charge reached the summing node, but its bottom plate
   was driven towards the other reference for that time. Fix: the comparator
   clock starts when the delayed phases fall, as in the timing budget.

1.8 Modulator transient too slow
   As first landed, 16 us of the whole modulator took 7 minutes at tt. About
   56 bootstrapped switches of 10 devices each dominated the device count, 32
   of them in the two CMFB networks, and the 1 ns step cap forced about 190
   steps through the quiet part of every phase. Fix: plain CMFB switches (256
   devices fewer), a 10 ns step cap with the steps still clustered at the
   phase edges by the sources' breakpoints, and only the nodes that the
   figures use saved. At trtol = 1 (see 1.6) the bench still takes 14.7 to
   15.9 minutes at tt, ss_hot and ss_cold and 20.2 minutes at ff_cold in CI,
   where the four corners run side by side with the other benches on an
   8-core machine, against an aim of 12 minutes. Its time-out is 40 minutes. The time goes into the phase edges, where about
   250 time points of five to nine iterations each fall in every half cycle.

1.9 Output common mode spread by multiplied devices
   Over the 30 mismatch samples of the psrr bench at tt the ota1 output common
   mode spanned 0.844 to 0.947 V (sigma 29 mV), and one sample lay 55.5 mV
   low, outside the 50 mV window in which the bench judges supply rejection.
   The spread followed the ratio of the ota1 tail current to the bias branch
   that sets vbn (10.7 to 12.9 against 12), which the switched-capacitor CMFB
   must absorb in the gate voltage of the sinks. The kit draws one mismatch
   per instance, scaled by 1/sqrt(l w mult), and m copies share that draw, so
   the 48-unit tail mismatched as much as a single 4 um by 1 um device. Fix:
   mult equal to m on every multiplied device of bias, ota1, ota2 and
   trim_dac, so that each draw is scaled to the total gate area, as it is for
   units drawn apart. The output common mode then spans 0.876 to 0.927 V
   (sigma 13.9 mV) and every sample is judged (psrr bench at tt, 30 samples,
   schematic).

1.10 False pole in the loop-gain bench
   When pm_integrator was moved onto the whole first integrator, frozen in
   phase 1, its phase margin fell from 79 to 35 degrees at tt, with 7 degrees
   of extra lag already at 1 MHz. The voltage-injection and current-injection
   copies shared the 50 ohm references and vcm_sum, so the current of one
   copy's C1b moved the other copy's summing node, and the combined loop gain
   showed a pole near 7 MHz that the circuit does not have. Fix: each copy has
   its own reference resistors and bias. The margin is then 86.5 degrees at
   tt, with the crossover at 86 MHz, higher than with the bare OTA because the
   C1b switch resistance lifts the feedback factor at high frequency.

1.11 Supply coupling into one input of the drawn OTA
   The first extraction of the drawn integrator gave 53.4 dB of supply
   rejection at tt without mismatch, where the schematic gives none to
   measure. The gn trunk of ota1 ran beside its vdda trunk, with 6.28 fF of
   coupling against 0.36 fF on gp, and 6 fF of difference on a 3 pF
   integrator is 2 mV/V at the output. Fix: the ota1 trunks are ordered inp,
   vssa, inn, vbn, vdda, so that each input has a quiet neighbour and vdda
   is one trunk further away. The coupling is then 1.94 fF on gn and 0.36 fF
   on gp, and the psrr bench gives 62.0 dB at tt and 59.4 to 64.0 dB over its
   30 mismatch samples (extracted). Putting the outputs beside the inputs
   instead added 4.6 fF across Cint1 and doubled the settling error.

1.12 Extracted modulator too slow
   The whole modulator on the extracted first integrator had not finished at
   tt after 35 minutes on an otherwise idle core, against 15 minutes on the
   schematic. Magic extracts every finger of a device as its own MOSFET, 371
   in all, where the schematic has one instance with m. Fix: `make layout`
   merges the fingers that share all four nets into one instance with m and
   mult equal to the finger count (python/becnotch/netlist.py), and the
   modulator configuration simulates that netlist. Over the first 4 us at tt
   it takes 50 s of CPU against 80 s unmerged and 46 s on the schematic.
   Dropping the coupling capacitors under 0.5 fF saved nothing more.

1.13 Reset release kicks the first integrator
   The first fit of the model's integrator to the extracted integrator1 at tt
   left 137 uV rms of residual, 1.5 mV of it in the first phase after reset.
   The reset switches open in the 6 ns gap before phase 0 and kick x1 by
   about 1.5 mV, and with a loop time constant of about 2 ns x1 is still
   moving when phase 0 begins, so no value at release can be read. Fix: the
   integrator fit starts from x1 after phase 0 (9 uV rms residual), and the
   agreement bench starts the model from the transistor x1 after phase 1.

1.14 Soft output limit of ota1 at the slow corners
   The sndr bench stopped at ss_hot and ss_cold because the overload record of
   the integrator fit showed no plateau. Driven with full scale against the
   DAC, outp reaches vdda (1.62 V) two phases in, while outn keeps falling
   under the common-mode loop, so the differential output creeps from 1.375
   to 1.43 V over the last four phases at ss_hot. The fit took the plateau as
   the samples within 2 % of the peak and found two. Fix: the plateau is taken
   within 5 % of the peak (1.40 V at ss_hot, 1.49 V at ss_cold, 1.61 V at
   tt). The model clips x1 there, which only matters in overload.

1.15 Noise analysis after an ac sweep did not converge
   In the ota1 block run of the model, .noise after .ac stopped with "too
   many iterations without convergence" in its operating point, while the same
   deck gave a clean .op. Fix: the noise analysis runs first.

1.16 Reset released at the edge of the falling-edge flop
   cal_ctrl takes bit2 in a flop on the falling edge of clk. In the first
   version rst_n cleared every flop directly, and the logic bench released it
   at the falling edge, where that flop would leave reset on its own clock
   edge. An asynchronous rst_n can only be bounded in delay in the SDC, so no
   timing check covered that release. Fix: rst_n still clears every
   flop at once, but its release passes two flops on the rising edge, so
   every flop leaves reset half a cycle or more from its edge. rst and the
   search start two master cycles later.

1.17 Synthesis period lost in the stock flow
   The stock flow copies the text after -period in the SDC into its
   synthesis script, and there it was the Tcl variable $period, which the
   shell turned into an empty string, so abc mapped without a period.
   Fix: flow/config.mk gives ABC_CLOCK_PERIOD_IN_PS.

1.18 ota1 slew rate read from the feedthrough kick
   The model first took ota1's slew rate as the steepest slope of x1 over
   1 ns in the overload record, 129 V/us at tt. The settle bench's waveform
   shows why that is wrong: at each step x1 first kicks 0.15 to 0.19 V the
   other way through the summing-node capacitance, and only then slews, at
   19.9 V/us at tt, 12.7 V/us at ss_cold and 25.0 V/us at ff_cold by the fit
   below (sndr bench runs before the CI run). Fix: the slew rate is the mean
   slope between 30 % and 70 % of the first 0.4 V overload step. The model's
   settling in a phase is complete either way, so no SNDR figure moved.

1.19 Sign-off too long for a two-core machine
   The signed-off CI took 279 bench-minutes of spec runs and 63 of faults.
   The model benches each ran their own block simulations (sndr, fold and
   agreement at every corner, the agreement bench with two integrator runs
   of its own), the offset of every mismatch sample was simulated twice (the
   offset and calibration benches), and the resonator fault reran the sndr
   bench at every corner. Fix: one modulator command bench a corner runs the
   transistor deck, the block runs and the model; the calibration bench
   prints the offset before and after trim from one run a sample; the
   resonator fault is aimed at the fit of each accumulator in its own
   command bench of about two minutes; KLU on every transient deck. The
   deck itself holds about 70 of the remaining bench-minutes, because
   trtol = 1 (1.6) nearly doubles its time: on 8 us of the deck at tt,
   trtol = 7 took 61 s against 103 s, and a train of forced breakpoints
   after each latch edge at trtol = 7 took as long as trtol = 1.

1.20 Model integrator drifting from the closed loop
   Driven by the transistor loop's own input and decisions, the model's
   integrator drifted from the transistor x1 by up to 3.4 % of full scale
   over a DC segment (1.97 % rms at tt), against 0.13 % for a sine in the
   former agreement bench. The integrator block run had no trim DAC, whose
   residual current at code 16 is an input offset of -0.12 to -0.17 mV
   (calibration bench without mismatch), and in the modulator deck the trim
   reference was still settling from its operating point through the
   zero-input segment. An offset of 0.13 mV moves x1 by 0.04 mV a phase,
   which open loop adds up to 9 mV over 200 phases. Fix: the integrator
   block run holds the trim DAC at code 16, wired as in the top level, and
   both it and the modulator deck start the trim reference settled, as the
   offset and trim_top benches do. The agreement is then 0.05 to 0.20 % at
   the four corners. The settling reference had also moved the transistor
   loop itself: with it settled, the continuous x1 peak at tt falls from
   0.440 to 0.398 V and the zero-input density error at ff_cold from 0.546
   to 0.010 %FS.

1.21 Closed-loop swings of the model and the transistors apart
   The modulator bench printed the transistor loop's continuous peaks (x1
   0.398 V, resonator output 0.404 to 0.482 V) beside the model's DC peaks
   (0.300 V and 0.29 to 0.34 V), and nothing bounded the one against the
   other. The continuous peaks hold the top-plate switch kicks (1.18) and
   ota2's open-loop gap at each phase edge, which the next stage never
   takes, while the model gives one value a phase. Fix: the bench samples
   x1 at the end of each phase and the resonator output at the latch edge,
   runs the model's closed loop from reset on the transistor loop's own
   sampled input, and prints peak and rms of both over each DC segment.
   The project row loop_agreement takes the larger relative rms difference
   of the two states over the two segments. What remains is not a block
   error. One step of the fitted resonator from the transistor's own states
   misses the next transistor sample by 0.13 to 2.1 mV rms, against 130 to
   138 mV rms of the output, and the rms of x1 agrees within 0.02 % at zero input. At
   half scale both loops settle into patterns of density 0.5000 whose
   phase against the two accumulators depends on the history, and the DC
   level of the resonator output, which its poles at +-1 hold freely,
   follows it. With its input step moved by -4 to +4 phases, the model's
   half-scale rms of the resonator output spans 0.128 to 0.153 V and its DC
   level 0.049 to 0.095 V over the four corners, and the transistors'
   (0.136 to 0.151 V) lie inside or at the edge of that span at each
   corner. A comparator offset of +-50 uV leaves the model's figure
   unchanged. These are scratch runs of the model on the block fits and
   transistor records of the sign-off run named in the README.

2. Points looked at without a failure
-------------------------------------

2.1 Feed-forward switches on the early phase
   CwA and CwB connect x1 on the early phase while CRa and CRb connect on the
   delayed one, so for about 1 ns a step of x1 reaches the summing node of
   ota2 with no feedback capacitor. The summing node is isolated for that
   time and keeps its charge, which reaches the accumulator once CR
   connects. The resonator bench gives w = 0.7997 and c2 = 0.5183 at tt and
   0.8005 and 0.5206 at ss_cold for both step sizes, so the order was kept.

2.2 Plain vrefp switch of the trim reference
   The vrefp switch of the trim charge pump is a plain transmission gate,
   which the switch rule of the plan forbids at ss_cold. The trim_dac bench
   still gives a reference current of 188 nA and an LSB of 1.032 mV against
   the C1 of that corner, so the pump charges fully and the switch was kept.

2.3 Half-LSB cell
   The half cell is two unit PMOS in series and gives 0.55 to 0.57 of a unit
   in the trim_dac bench and 0.53 to 0.59 of the mean LSB through the top
   level (trim_top, CI run, every corner), instead of 0.5. The search then
   rounds at up to 0.59 LSB, 0.6 mV at the input, which leaves margin to the
   1.5 mV offset row. It was kept.

2.4 Reference midpoint under the resonator dump
   The four dump switches of the resonator are bootstrapped from vcm and take
   their gate charge from it. vcm, a 23 kohm divider with 1.8 pF, settles
   11 mV low at tt (cmfb_recovery). Both CMFBs take it as their target, so
   the output common modes follow it and the loop is unaffected.

2.5 Power-up from a supply ramp
   The powerup bench runs the whole modulator at ss_cold from a 10 us ramp of
   vdda and vddd that starts at 0 V. The references and the input common mode
   rise in proportion to the supply, rst_n is released at 5 us, and rst is
   driven as cal_ctrl will drive it, high from the next master cycle (5.08 us)
   to the end of cycle 224 (92.58 us). Sixty master cycles at zero input and
   forty at half scale follow. The start-up pulls vbp to ground from 4.5 us
   (vdda at 0.73 V), and the core conducts from 7 us, once vdda passes about
   1.15 V. The sink bias vbn is within 5 % of its final 0.893 V at 8.6 us, and
   vbp follows vdda at a Vsg of 1.245 V from the end of the ramp. Around the
   end of the ramp both OTA outputs are still high (common modes up to 1.22 V
   at x1 and 1.12 V at the resonator), and the charge that the CMFB refresh
   and the resonator dump return to vcm from plates near those levels pulls
   vcm up to 0.995 V. vcm is within 10 mV of its final 0.895 V at 11.7 us, and
   both output common modes are within 10 mV of theirs (0.896 V and 0.897 V)
   at 13.3 us and 13.7 us, about 79 us before rst falls. While rst is high the
   comparator keeps deciding and the DAC keeps charging ota1, so x1 still
   moves by up to 80 mV inside a phase and ends each phase within 40 mV of
   zero. The comparator input stays within 10 mV. The figures after rst falls
   are given below (run powerup at ss_cold, schematic, 23 minutes), beside
   those of the modulator bench at ss_cold from the sign-off run.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Limit
        - powerup, ss_cold
        - modulator, ss_cold
      * - swing_x1 (peak differential x1, V)
        - max 0.6
        - 0.405
        - 0.397
      * - swing_resonator (peak differential output, V)
        - max 0.7
        - 0.540
        - 0.534
      * - density error (%FS)
        - max 5
        - 1.63
        - 0.028
      * - decision errors (count)
        - max 0
        - 0
        - 0
      * - x1 and resonator output common mode (V)
        -
        - 0.895, 0.898
        - 0.895, 0.898
      * - analog supply current after release (uA)
        -
        - 403
        - 404

   The density error comes from the half-scale window, which holds only 30
   master cycles (60 decisions, so one decision is 3.3 %FS of it). The
   densities are -0.0002 at zero input and 0.516 at half scale. One comparator
   input lay within 2 mV of zero at its latch edge.

2.6 Drawn first integrator
   The extracted first integrator settles as fast as the schematic (the
   held-phase error is 0.005 %), but its step falls about 0.06 % short of
   the ideal, because coupling capacitance of the long buses adds to Cint1
   and to the summing nodes. Spacing and a vssa shield track between the two
   halves of each wiring channel took the settling error from 0.365 % to
   0.133 % at tt. Its output common mode sits 20 mV lower in the settle bench
   (0.877 to 0.882 V against 0.900 V on the schematic). Removing the
   couplings of the CMFB nets in a copy of the netlist recovered about half
   of the shift, and the rest was not traced. In the whole modulator the x1
   common mode is 0.895 to 0.901 V. At ff_cold the zero-input density of the
   modulator is 0.0055 against 0.0001 at the other corners, about 3 mV of
   offset that the schematic does not show, and it was not traced either.
   The trim range covers it.

2.7 Re-tuned P(z)
   A 1-bit loop sees only the sign of the resonator output, so it depends
   on c2/w alone, and the out-of-band gain of P(z) is read in the plan's
   convention (the NTF of the architecture, c1 = 2/3). On that convention
   the plan's c2 = 0.52, w = 0.80 (c2/w = 0.65) lies on the bound of 1.5,
   and the bound ends near c2/w = 0.69. Along it the behavioural loop
   (python/becnotch/loop.py, 48 signal phases, 0.5 % mismatch) gains up to
   0.5 dB of quantisation noise, at c2/w = 0.68 to 0.685. The candidate
   c2 = 0.503, w = 0.740 (out-of-band gain 1.4997) was sized into the
   resonator (Cw 19.09 um and C2 15.71 um squares, the first integrator's
   loads in its benches alike) and run with `signoff sim` and scratch runs of
   the modulator command bench's parts, then set back. resonator and
   resonator_fit gave c2 0.502 to 0.505
   and w 0.740 to 0.741 at tt and ss_cold, pm_resonator 77.5 to 78.3 deg,
   and the modulator deck at all four corners made no wrong decision and a
   loop_agreement of 0.3 to 10.0 %. The model with every term of the
   budget in, on the block fits of those runs, with the plan's resonator
   fit (CI of a70995d) in the other arm and the same noise records, gave
   over 48 signal phases (four noise seeds of 12):

   .. list-table::
      :header-rows: 1

      * - Corner
        - mean, plan P (dB)
        - mean, re-tuned P (dB)
        - worst of 48, plan P
        - worst of 48, re-tuned P
      * - tt
        - 75.46
        - 75.62
        - 74.29
        - 74.50
      * - ss_hot
        - 75.46
        - 75.74
        - 74.16
        - 74.54
      * - ss_cold
        - 75.53
        - 75.88
        - 74.63
        - 75.01
      * - ff_cold
        - 75.73
        - 75.77
        - 74.28
        - 74.39

   The gain at the worst corner is 0.16 dB in the mean and 0.23 dB at the
   worst phase, short of the 0.3 dB at which the re-tune would be taken,
   and the quantisation term is only part of the total at the worst phase.
   The plan's P(z) stays. Without mismatch the re-tune gains more (0.7 dB
   in the 12-phase mean at tt, 77.51 to 78.22 dB without circuit noise,
   against 0.22 dB with it), so the folding of the mismatch takes most of
   what the re-tune gains.

3. Corner crossings
-------------------

The signed-off corners tie the resistors and capacitors to the process corner, and they pair the slow process with the low supply and the fast process with the high one. Each block's shortest bench is also run once, outside CI, at five crossings that the specification's ranges allow, with vddd equal to vdd: ss at 1.62 V with low passives at -40 C and at 85 C (ss_cold_plow, ss_hot_plow), ff at 1.62 V and 85 C with low and with high passives (ff_hot_lv, ff_hot_lv_phigh), and ff at 1.98 V and -40 C with high passives (ff_cold_phigh).

.. crossings table start

The table below is generated by ``make crossings`` from runs with the first integrator extracted and the other blocks from schematic, one ``signoff sim`` of crossings/crossings.toml for each crossing. A figure outside its limit is marked (miss), and a figure that a run did not print is marked missing or not run. The psrr bench runs once without mismatch, so its figure is the rejection that the asymmetry of the drawn integrator leaves.

.. list-table::
   :header-rows: 1

   * - Bench figure
     - Limit
     - ss_cold_plow
     - ss_hot_plow
     - ff_hot_lv
     - ff_hot_lv_phigh
     - ff_cold_phigh
   * - startup.settle_us
     - max 20 us
     - 9.71
     - 9.79
     - 9.68
     - 8.95
     - 8.19
   * - pm_integrator.pm_deg
     - min 55 deg
     - 79.3
     - 84.3
     - 85.9
     - 89.2
     - 83.4
   * - pm_integrator.tail_vds_margin_v
     - no row
     - 0.136
     - 0.276
     - 0.288
     - 0.405
     - 0.609
   * - pm_resonator.pm_deg
     - min 55 deg
     - 75.4
     - 76.8
     - 77.7
     - 79.9
     - 77.8
   * - settle.error_pct
     - max 0.2 %
     - 0.145
     - 0.353 (miss)
     - 0.304 (miss)
     - 0.135
     - 0.120
   * - psrr.vout_cm
     - no row
     - 0.898
     - 0.917
     - 0.909
     - 0.908
     - 0.901
   * - psrr.psrr_db
     - min 50 dB
     - 49.7 (miss)
     - 43 (miss)
     - 48 (miss)
     - 62
     - 67
   * - psrr.psrr_cm_db
     - no row
     - 5.5
     - -2.0
     - 3.7
     - 19.9
     - 32.4
   * - cmfb_recovery.cm_error_mv
     - max 50 mV
     - 20.7
     - 12.1
     - 13.9
     - 14.3
     - 20.4
   * - resonator.w_small
     - 0.776 to 0.824
     - 0.7989
     - 0.7981
     - 0.7983
     - 0.8004
     - 0.8006
   * - resonator.w_large
     - 0.776 to 0.824
     - 0.7989
     - 0.7974
     - 0.7977
     - 0.8004
     - 0.8006
   * - resonator.c2_small
     - 0.504 to 0.536
     - 0.5170
     - 0.5166
     - 0.5166
     - 0.5201
     - 0.5194
   * - resonator.c2_large
     - 0.504 to 0.536
     - 0.5170
     - 0.5114
     - 0.5123
     - 0.5200
     - 0.5193
   * - trim_dac.lsb_c1_mv
     - no row
     - 1.001
     - 1.007
     - 1.012
     - 1.042
     - 1.052
   * - tgate.ron_max_ohm
     - no row
     - 696
     - 976
     - 711
     - 696
     - 392
   * - comparator.decision_ns
     - no row
     - 0.87
     - 0.81
     - 0.56
     - 0.56
     - 0.38
   * - comparator.sign_errors
     - no row
     - 0
     - 0
     - 0
     - 0
     - 0

.. crossings table end

Settling and supply rejection miss their rows at the crossings with low resistors and capacitors. With low resistors the beta-multiplier current is 1.6 times that at ss_hot (8.28 uA against 5.04 uA in the startup bench), the folding sinks need a Vdsat of 0.47 to 0.50 V, and the PMOS loads of ota1 sit at or below their Vdsat even at rest. At the end of the settle step x1p is at 0.70 V, which leaves the NMOS cascode on that side in triode (Vds 0.12 V against a Vdsat of 0.15 V, from a copy of the settle bench that saves the ota1 devices on the schematic). The step is complete at 170 ns, within 0.0005 % of the value settled in the held phase, but short of the ideal step, and the DC gain of pm_integrator is 65.2 dB and 67.3 dB at ss_hot_plow and ff_hot_lv against 72.8 dB at ss_hot. On the schematic the settling error there was 0.226 % and 0.2004 %. The drawn integrator adds about 0.06 % of gain error from its coupling capacitance (section 1.11), which gives the 0.353 % and 0.304 % above. With the loads out of saturation the common-mode loop also loses its gain, the common-mode supply rejection falls from about 20 dB to between -2.0 and 5.5 dB, and the asymmetry of the drawn integrator turns that common-mode ripple into 43 to 49.7 dB of differential supply rejection. The same loss shows in c2_large of the resonator (0.511 and 0.512), which is still within its row. The cure is more headroom for the ota1 loads and cascodes at high bias current, or a bias current that follows the resistors less. Both misses are listed in signoff/pending.

Three attempts at these misses were run after the calibration logic was built, each on a copy of the cells outside the repository, with `signoff sim crossings/crossings.toml settle psrr pm_integrator --samples 0` at the three failing crossings. None was taken into the design. At ss_hot_plow the operating point of ota1 (schematic, outputs held 0.4 V apart) shows the cause: the tail carries 387 uA against 250 uA at tt, the PMOS loads have a Vds of 0.230 V against a Vdsat of 0.255 V, the folding sinks 0.584 V against 0.502 V, and the NMOS cascode on the low output 0.132 V against 0.158 V.

1. Cascode gates re-centred in the bias (R3 10 % shorter, R4 10 % longer), which moves 60 mV from the sinks to the NMOS cascodes and 25 mV from the PMOS cascodes to the loads. It helps the settling and leaves the supply rejection where it was.
2. The beta-multiplier resistor in n-diffusion (res_generic_nd, w 1 um, l 268 um, the same current at tt). Its corner spread is 10 % against 15 %, and its larger temperature coefficient lowers the current when hot, so the current at ss_hot_plow falls by 7 %. With it alone, and with it and attempt 1 together, ff_hot_lv meets both rows. At ss -40 C the current rises instead, and the supply rejection at ss_cold_plow falls.
3. Every PMOS current-source unit on vbp (bias, ota1, ota2) twice as wide, the folding sinks of both OTAs and their bias diode twice as wide, and the cascode gates re-centred for the lower overdrive (R3 20 % shorter, R4 10 % longer). This changes the drawn ota1, so it was run on the schematic only. The DC gain at ss_hot_plow rises from 65.1 to 69.9 dB and the settling error falls well inside the row. The common-mode supply rejection rises by only 2 to 5 dB, so the supply rejection of the drawn integrator at ss_hot_plow is not expected to reach 50 dB. On the drawn integrator the settling error has been 0.10 to 0.13 % above the schematic's at these crossings, which would put ss_hot_plow at about 0.26 % and ff_hot_lv at about 0.20 %.

.. list-table:: Attempts at the low-passive crossings (settle.error_pct in %, psrr.psrr_db in dB without mismatch)
   :header-rows: 1

   * - Run
     - Integrator
     - settle ss_hot_plow
     - settle ff_hot_lv
     - psrr ss_cold_plow
     - psrr ss_hot_plow
     - psrr ff_hot_lv
   * - design as built
     - extracted
     - 0.353
     - 0.304
     - 49.7
     - 43.0
     - 48.0
   * - attempt 1
     - extracted
     - 0.270
     - 0.216
     - 50.1
     - 43.6
     - 48.6
   * - attempt 2
     - extracted
     - 0.256
     - 0.172
     - 48.1
     - 45.2
     - 54.9
   * - attempts 1 and 2
     - extracted
     - 0.220
     - 0.181
     - 48.5
     - 46.0
     - 55.6
   * - design as built
     - schematic
     - 0.231
     - 0.199
     - 77.4
     - 75.4
     - 84.1
   * - attempt 3
     - schematic
     - 0.139
     - 0.096
     - 82.1
     - 77.5
     - 88.6

The psrr figures on the schematic are high because the schematic integrator is symmetric, so they show only that attempt 3 does not harm the differential path. The cure that the runs point to is attempt 3 with ota1 drawn anew, together with a layout whose asymmetry turns less of the common-mode ripple into a differential one. Neither is done in this revision, and the misses stay listed in signoff/pending.

4. Real-number model
--------------------

The model in model/ is the modulator written in real-number SystemVerilog and run in Icarus. Each phase is one sample. At the end of phase k (1 for phi1, 2 for phi2) the first integrator, the resonator and the comparator update in that order, from the input that the dumping capacitor sampled in the previous phase and the decision held through this one.

.. code-block:: text

   x1[n] = p x1[n-1] + a_k u[n-1] - b_k vref d[n] + e_k
           + g2 x1[n-1]^2 + g3 x1[n-1]^3 + q2 u[n-1]^2 + q3 u[n-1]^3
                                                              (settled with GBW and slew, clipped)
   r[n]  = h_k r[n-2] + m_k r[n-1] + w0_k x1[n] + c2_k x1[n-1]
           + w2_k x1[n-2] + w3_k x1[n-3] + f_k                (clipped)
   d[n+1] = sign(r[n] - offset -+ hysteresis/2)
   u[n]  = vin + offset_in + trim_lsb (sum w_i trim_i - 16 + trim_half w_half) + noise

Every parameter comes from block runs at the corner that the sign-off gives, through its header and netlist, so the first integrator is its extracted netlist and the other blocks are schematic. becnotch.modelbench runs them and becnotch.fit fits them.

.. list-table:: Model parameters and the block runs that give them
   :header-rows: 1

   * - Parameters
     - Block run (benches/model/)
     - Fit
   * - p, a_k, b_k, e_k (C1a and C1b apart, input and DAC apart), g2, g3, q2, q3
     - integrator.sp: extracted integrator1 with the trim DAC at code 16 and its reference started settled, after 16 cycles of rst, driven for 128 phases by an input of -2.5 dBFS and the bitstream of the ideal loop
     - least squares, the distortion terms with the linear ones, 8 uV rms residual at tt
   * - x1 limit, slew
     - the same run, then 8 phases of full scale against the DAC
     - plateau within 5 % of the peak (1.14), or the largest output when none is reached; mean slope between 30 % and 70 % of the first overload step (1.18)
   * - GBW (loop crossing)
     - ota1.sp: the integrating-phase loop of the phase-margin bench, by voltage injection
     - log-log crossing of the loop gain, which holds the feedback factor
   * - h_k, m_k, w0_k, c2_k, w2_k, w3_k, f_k, resonator output limit
     - resonator.sp: resonator with its comparator as load, driven through 300 ohm by the x1 record of the ideal loop for 80 phases, then 24 phases of full scale
     - linear least squares per phase, 34 uV rms residual at tt
   * - comparator offset and hysteresis
     - comparator.sp: comparator with the phases cell at trtol = 1, input ramped from -3 to +3 mV and back over 60 decisions each way
     - midpoints of the two crossings, resolved to 0.1 mV
   * - C1 unit
     - ota1.sp: one C1 unit of the extracted geometry by .ac
     - its capacitance, for kT/C and the trim referral
   * - circuit noise
     - noise.sp: .noise of the first integrator loop at the OTA gates, split by source; of the trim DAC's output current at code 16; of ota2 at its gates in the resonator's integrating phase; of the comparator preamplifier referred to its input
     - white level and flicker coefficient of each term (below)

The fit of a general second-order recursion per phase, rather than of c2 and w alone, lets the model follow a resonator whose accumulators do not alternate as planned. The planted fault c2b_phases_swapped moves the bottom-plate switches of C2b to the wrong phases, so accumulator B takes -c2 x1[n] in place of +c2 x1[n-1]. The fit at tt then gives accumulator B a weight of 0.280 on x1[n] (w - c2, as the slip predicts, against 0.80) and a hold of 0.53 (against 1.00), and the model's SNDR falls to -6.9 dB. The resonator_fit bench runs the same block run and fit and prints c2 and w of each accumulator, and the fault is aimed at its row resonator_c2_b, which takes two to five minutes a corner where the SNDR took the whole model.

The noise terms are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. Each term is referred to the input as a white variance per sample and a flicker coefficient, and all of them enter the model as one seeded sequence. The modulator bench prints each term's in-band power at -6 dBFS, their total, the quantisation term of the same record without noise, and the distortion term.

.. list-table:: Circuit noise terms of the model
   :header-rows: 1

   * - Term
     - Run and referral
   * - kT/C of C1
     - 4kT/C1 per sample (sampling and transfer, both sides), with C1 the smallest extracted unit and its wiring left out, which overstates it. The references' 50 ohm and the switches are part of this term, because kT/C holds for the whole resistance of the sampling network.
   * - ota1 white and flicker
     - the integrator's own devices in the noise at the OTA gates with the loop closed, which C1 carries away at the end of its dump, so each sample takes it as input-referred. The white part is the integral of the spectrum (10 Hz to 10 GHz) above the flicker fit, and the flicker part keeps its 1/f spectrum unshaped.
   * - bias, reference
     - the bias cell's devices and the references' 50 ohm in the same noise at the gates. They reach the gates differentially through the asymmetry of the drawn integrator, and they are below 1e-12 V^2.
   * - trim DAC
     - the differential output current at code 16, which calibration leaves without mismatch, outputs held at the summing-node common mode. The current flows into the summing node through the whole phase, so a phase carries its integral and the input-referred density is S_i / (C1 fs)^2. The mirror's gate noise is common to both outputs at code 16 and cancels. The units of the two 16-LSB cells make the term.
   * - resonator, comparator
     - ota2 at its gates in the integrating phase, times the noise gain 1 + c2 + w, with kT/C of C2 and Cw on CR; the comparator preamplifier referred to its input over its own bandwidth. Both are taken back to the input through the resonator and the first integrator, and enter as white noise of the same in-band power. They are below 1e-13 V^2.

Every poly resistor makes noise in these runs (noise.py fails when the bias cell's or the comparator's resistors show none). The distortion terms are fitted with the linear ones on the extracted integrator over the fit record (x1 to 0.32 V, input to 0.45 V), and the closed loop at -6 dBFS takes x1 to about 0.40 V, slightly beyond it. The bench prints their in-band power, referred to the input, and the second and third harmonics against the tone from the model record at signal phase 0. The resonator's fit residual (34 to 85 uV rms) lies below its own noise at its output (0.40 to 0.56 mV rms, printed as resonator_noise_rms_mv), and its errors reach the input divided by the first integrator's gain, so no distortion is fitted for it. ota2's flicker noise is left out, because the two stages in front of it take it below 1e-15 V^2 at the input.

The model runs inside the modulator command bench, once a corner, after the transistor deck and the block runs. It runs for 65536 samples at 2109.375 Hz and -6 dBFS with C1a and C1b set 0.5 % above and below their fitted mean, at 12 signal phases, each phase with its own seeded noise record. The sndr row takes the worst phase, and the bench prints the phase-0 figure and the mean of the 12 beside it. Phase 0 runs once more with C1a and C1b matched and the same noise record, and the difference is the mismatch-folding figure, with the conventional double-sampled second-order loop (behavioural, python/becnotch/loop.py) printed beside it. For the agreement figure the model's integrator is driven by the transistor loop's own input and decisions, read at the end of each phase of the deck, for the 200 phases (100 master cycles) of each DC segment. It starts from the transistor x1 before the segment, two phases after release for the zero-input segment (1.13), and the larger rms difference of the two segments, in % of 0.6 V, is judged. For the loop_agreement row the model's whole loop runs from reset on the transistor loop's own input, read at the end of each phase, for the 400 phases of both segments. x1 of both is taken at the end of each phase and the resonator output at the latch edge, where the next stage takes them, and the larger relative difference of their rms over either segment is judged (1.21). The model's DC peaks of that run are the figures of model_swing_x1 and model_swing_resonator.

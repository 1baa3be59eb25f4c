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
   The row now takes the rms of each state about its segment's mean, so
   that the free DC level is no part of it, and the bench prints both
   means and the span of the model's mean over the moved steps. In the
   modulator bench runs of this revision the worst state agrees within
   1.57, 5.15, 3.43 and 1.79 % at tt, ss_hot, ss_cold and ff_cold. At ss_hot half scale the
   resonator output reads 0.1228 V (transistors) against 0.1165 V (model)
   about means of 0.090 and 0.071 V, and the model's own mean spans 13.5 mV
   over the moved steps.

1.22 Supply ripple on the ota1 output common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The common-mode supply rejection of the first integrator was 15 to 21 dB at the signed-off corners and -2 dB at ss_hot_plow, and the asymmetry of the drawn block turned it into 43.8 to 73.0 dB of differential rejection at the corners and crossings. The beta-multiplier core left saturation at high current and followed the supply, the 50 fF refresh caps of sc_cmfb were too small to carry the ripple of vbn to the CMFB sinks' gate, and the frozen psrr bench left the refresh out. The core is wider, the refresh caps are 300 fF and the bench puts the refresh in as its average conductance (section 3.3).

1.23 Size comments read as device properties
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Netgen reads the words after a device line's $ as properties, so a size comment that held "l=6" gave an LVS property error on the folding sinks. Size comments in the cells carry no "=".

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
     - 8.77
     - 8.64
     - 8.44
     - 8.03
     - 8.03
   * - pm_integrator.pm_deg
     - min 55 deg
     - 64.7
     - 73.1
     - 77.0
     - 81.4
     - 72.6
   * - ota1_margins.bias_ratio
     - no row
     - 1.03
     - 1.60
     - 1.47
     - 0.89
     - 0.65
   * - ota1_margins.margin_min_v
     - min 0.05 V
     - 0.098
     - 0.070
     - 0.061
     - 0.062
     - 0.107
   * - pm_resonator.pm_deg
     - min 55 deg
     - 63.5
     - 69.1
     - 69.0
     - 70.6
     - 66.1
   * - settle.error_pct
     - max 0.2 %
     - 0.165
     - 0.122
     - 0.112
     - 0.103
     - 0.092
   * - psrr.vout_cm
     - no row
     - 0.899
     - 0.901
     - 0.900
     - 0.900
     - 0.900
   * - psrr.psrr_db
     - min 50 dB
     - 74
     - 73
     - 74
     - 86
     - 89
   * - psrr.psrr_cm_db
     - min 40 dB
     - 39.0 (miss)
     - 43.1
     - 44.2
     - 49.6
     - 54.9
   * - cmfb_recovery.cm_error_mv
     - max 50 mV
     - 16.2
     - 9.2
     - 9.2
     - 11.5
     - 22.2
   * - resonator.w_small
     - 0.776 to 0.824
     - 0.7981
     - 0.7990
     - 0.7990
     - 0.8006
     - 0.8007
   * - resonator.w_large
     - 0.776 to 0.824
     - 0.7984
     - 0.7989
     - 0.7989
     - 0.8006
     - 0.8007
   * - resonator.c2_small
     - 0.504 to 0.536
     - 0.5165
     - 0.5170
     - 0.5167
     - 0.5203
     - 0.5193
   * - resonator.c2_large
     - 0.504 to 0.536
     - 0.5172
     - 0.5169
     - 0.5165
     - 0.5204
     - 0.5192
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

.. crossings schematic table start

The table below is generated by ``make crossings`` from runs with every block from schematic (``make crossings NETLIST=schematic``), one ``signoff sim`` of crossings/crossings.toml for each crossing. A figure outside its limit is marked (miss), and a figure that a run did not print is marked missing or not run. The psrr bench runs once without mismatch, so its figure is the rejection of the symmetric schematic, limited by the common mode alone.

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
     - 8.77
     - 8.64
     - 8.44
     - 8.03
     - 8.03
   * - pm_integrator.pm_deg
     - min 55 deg
     - 61.6
     - 70.8
     - 76.2
     - 82.1
     - 72.3
   * - ota1_margins.bias_ratio
     - no row
     - 1.03
     - 1.60
     - 1.47
     - 0.89
     - 0.65
   * - ota1_margins.margin_min_v
     - min 0.05 V
     - 0.098
     - 0.070
     - 0.061
     - 0.062
     - 0.107
   * - pm_resonator.pm_deg
     - min 55 deg
     - 63.5
     - 69.1
     - 69.0
     - 70.6
     - 66.1
   * - settle.error_pct
     - max 0.2 %
     - 0.099
     - 0.080
     - 0.072
     - 0.055
     - 0.059
   * - psrr.vout_cm
     - no row
     - 0.899
     - 0.901
     - 0.900
     - 0.900
     - 0.900
   * - psrr.psrr_db
     - min 50 dB
     - 109
     - 118
     - 122
     - 126
     - 125
   * - psrr.psrr_cm_db
     - min 40 dB
     - 39.0 (miss)
     - 43.2
     - 44.2
     - 49.1
     - 53.5
   * - cmfb_recovery.cm_error_mv
     - max 50 mV
     - 13.6
     - 6.4
     - 6.9
     - 12.5
     - 13.0
   * - resonator.w_small
     - 0.776 to 0.824
     - 0.7981
     - 0.7990
     - 0.7990
     - 0.8006
     - 0.8007
   * - resonator.w_large
     - 0.776 to 0.824
     - 0.7984
     - 0.7989
     - 0.7989
     - 0.8006
     - 0.8007
   * - resonator.c2_small
     - 0.504 to 0.536
     - 0.5165
     - 0.5170
     - 0.5167
     - 0.5203
     - 0.5193
   * - resonator.c2_large
     - 0.504 to 0.536
     - 0.5172
     - 0.5169
     - 0.5165
     - 0.5204
     - 0.5192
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

.. crossings schematic table end

3.1 Misses of the first ota1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before ota1 was resized, settling and supply rejection missed their rows at the crossings with low resistors and capacitors. With low resistors the beta-multiplier current is 1.6 times that at ss_hot (8.28 uA against 5.04 uA in the startup bench), the folding sinks need a Vdsat of 0.47 to 0.50 V, and the PMOS loads of ota1 sit at or below their Vdsat even at rest. At the end of the settle step x1p is at 0.70 V, which leaves the NMOS cascode on that side in triode (Vds 0.12 V against a Vdsat of 0.15 V, from a copy of the settle bench that saves the ota1 devices on the schematic). The step is complete at 170 ns, within 0.0005 % of the value settled in the held phase, but short of the ideal step, and the DC gain of pm_integrator is 65.2 dB and 67.3 dB at ss_hot_plow and ff_hot_lv against 72.8 dB at ss_hot. On the schematic the settling error there was 0.226 % and 0.2004 %. The drawn integrator adds about 0.06 % of gain error from its coupling capacitance (section 1.11), which gives the 0.353 % and 0.304 % above. With the loads out of saturation the common-mode loop also loses its gain, the common-mode supply rejection falls from about 20 dB to between -2.0 and 5.5 dB, and the asymmetry of the drawn integrator turns that common-mode ripple into 43 to 49.7 dB of differential supply rejection. The same loss shows in c2_large of the resonator (0.511 and 0.512), which is still within its row. The cure is more headroom for the ota1 loads and cascodes at high bias current, or a bias current that follows the resistors less. Both misses were listed in signoff/pending.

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

The psrr figures on the schematic are high because the schematic integrator is symmetric, so they show only that attempt 3 does not harm the differential path. The cure that the runs point to is attempt 3 with ota1 drawn anew, together with a layout whose asymmetry turns less of the common-mode ripple into a differential one. Section 3.2 takes the wider units further, and section 3.3 finds that the common-mode path was mostly in the bias and the CMFB refresh rather than in the layout.

3.2 ota1 for the whole range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ota1 now keeps every device in saturation from 0.6 to 1.7 times the nominal bias current at every corner and crossing, with its outputs 0.4 V apart. The current-source units of both OTAs and the bias are wider for a lower Vdsat at the same current, and the cascode gates are re-centred for it.

.. list-table:: Unit sizes before and after (W and L in um)
   :header-rows: 1

   * - Unit
     - Before
     - After
   * - PMOS current source on vbp (bias, tails, loads), 5 uA
     - 4 / 1
     - 12 / 1
   * - NMOS folding sink on vbn and cmfb (both OTAs, the vbn diode), 5 uA
     - 1.25 / 4.2
     - 3.9 / 6
   * - NMOS cascode (both OTAs, the vcasn diode)
     - 4 / 1
     - 12 / 1
   * - PMOS cascode (both OTAs, the vcasp diode)
     - 8 / 1
     - 24 / 1
   * - ota1 input pair, 10 fingers a side
     - 10 / 0.5
     - 15 / 0.5
   * - beta-multiplier core and the vcasp sink (XN1, XN2, XN4)
     - 1.25 / 4.2
     - 3.75 / 4.2
   * - R1, R3, R4 (squares of 0.69 um poly)
     - 96, 275, 171
     - 53, 203, 167

The sink gate and the cascode gates still come from the bias's own copies of each unit, so the currents and the split of each output's headroom follow the resistors as before. R3 gives the low output's 0.7 V to the sinks and the NMOS cascodes, and R4 the high output's 0.52 V at 1.62 V to the loads and the PMOS cascodes. The core devices are three times wider, with R1 shortened by the square root of three, for the same current at tt. The bench ota1_margins holds the extracted integrator in phase 1 with its outputs 0.4 V apart and the summing nodes at vcm_sum. It reads Vds - Vdsat of each device group from a bench copy of one unit at the group's terminal voltages, at the corner's own bias current and at 0.6 and 1.7 times the 250 uA tail of tt. Every resistor of the bias is scaled to reach those currents, as the resistor corner and temperature move them, in five secant steps. The project row ota1_headroom holds the least of these margins to 50 mV at every corner.

.. list-table:: Worst Vds - Vdsat of each group over the three currents (mV, extracted integrator, runs of ``signoff sim`` at the corners and ``make crossings``)
   :header-rows: 1

   * - Corner
     - tail
     - pair
     - sinks
     - CMFB sinks
     - NMOS cascodes
     - PMOS cascodes
     - loads
   * - tt
     - 358
     - 714
     - 110
     - 110
     - 168
     - 244
     - 144
   * - ss_hot
     - 208
     - 598
     - 111
     - 111
     - 102
     - 71
     - 158
   * - ss_cold
     - 103
     - 901
     - 97
     - 97
     - 262
     - 205
     - 100
   * - ff_cold
     - 501
     - 860
     - 108
     - 108
     - 256
     - 488
     - 126
   * - ss_cold_plow
     - 108
     - 894
     - 98
     - 98
     - 259
     - 204
     - 101
   * - ss_hot_plow
     - 213
     - 591
     - 112
     - 112
     - 99
     - 70
     - 159
   * - ff_hot_lv
     - 254
     - 561
     - 113
     - 113
     - 107
     - 61
     - 159
   * - ff_hot_lv_phigh
     - 249
     - 569
     - 112
     - 112
     - 110
     - 62
     - 158
   * - ff_cold_phigh
     - 497
     - 868
     - 107
     - 107
     - 259
     - 490
     - 125

Before the change the loads and the NMOS cascodes went 25 and 21 mV into triode at ss_hot_plow's own current (ota1 alone on the schematic), and the tail, the loads and the NMOS cascodes had -2 to -69 mV at 1.7 times the current. The corners' own currents now span 0.65 to 1.60 times the nominal (ss_cold to ss_hot_plow). The settling error on the schematic is 0.055 to 0.099 % at the five crossings, below the 0.15 % that leaves the drawn block room, and the drawn integrator gives 0.103 to 0.165 %. The DC gain of pm_integrator at ss_hot_plow (extracted) rose from 65.2 to 78.1 dB. At ss_hot the settle bench's operating point converges only through ngspice's transient fallback, which the sign-off notes. In scratch runs with R4 of 120 squares it converged directly, and 115 squares stays until the next revision reruns the corners.

The change costs no current: every unit carries its 5 uA as before, and the bias core's current at tt is unchanged. It costs area. The gate area of ota1 grows from 799 to 2706 um2 (tail 576, pair 150, sinks 1404, cascodes and loads 576), and the drawn ota1 from 166.6 x 101.4 um to 220.6 x 148.7 um; the integrator grows from 570 x 453 to 570 x 501 um. ota2 takes the same units. The larger gate capacitance lowers ota1's second pole, and the phase margin of pm_integrator falls by 8 to 15 degrees, to 67 to 77 degrees at the signed-off corners (61.6 degrees at ss_cold_plow on the schematic).

3.3 Supply path to the output common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review's run of benches/psrr.sp at tt gave 19.5 dB of common-mode supply rejection, and four times the CMFB sense capacitance gave only 23.9 dB, so the common mode was not limited by the CMFB's loop gain. With ota1 resized, the frozen bench still gave 14.8 to 21.3 dB at the signed-off corners and -1.5 dB at ss_hot_plow. Scratch runs outside the repository found three parts of one path: .ac probes at 20 kHz, each suspect held in turn by an ideal source, and a transient run of the switched integrator with a 20 kHz ripple on vdda at each corner.

1. The beta-multiplier core followed the supply. vbp, the drain of XN2, falls to about 0.4 V at ss and 1.62 V, and at W/L 0.3 XN2 left saturation at 85 C with low resistors (-12 mV of margin at ss_hot_plow). The core current then moved with vdda. The 60 units on vbp (tail and loads) and the 40 sink units on vbn follow that current, but the 20 CMFB sink units on cmfb do not, so 20 units' worth of the ripple current reaches the output common mode, where only the CMFB loop opposes it. The core is now three times wider, with R1 shortened to keep the current, and XN2 keeps 250 to 680 mV of margin at every corner and crossing (schematic operating point).
2. The CMFB refresh is the path by which cmfb follows vbn. Each phase one pair of refresh caps, charged between vcm and vbn, is put across the sense caps. At 50 fF that conductance, about 0.5 uS at 5.12 MHz, was no larger than that of cmfb's gate capacitance (3.6 pF with the wider sinks) at 20 kHz, so cmfb kept little of vbn's ripple and the output common mode took the difference. The refresh caps are now 300 fF, which gives about 3 uS.
3. The frozen bench left the refresh out. It held cmfb through 1 Gohm, so the common-mode rejection that it printed was the sense caps' alone. The switched integrator gave -16.0 dB of output common mode for the ripple at ss_hot_plow before the change, where the frozen bench gave -2.0 dB. benches/psrr.sp now puts the refresh in as its average conductance, 326 kohm from cmfb to the refresh's fixed point. With the changes above, the switched integrator gives -48.3 dB at tt and -35.1 dB at ss_hot_plow, and the frozen bench with the refresh conductance 50.6 dB at tt and 43.1 dB at ss_hot_plow.

The average conductance is a model of the refresh. Against clocked runs of the integrator on the schematic (2.56 MHz clock, alternating decisions, 20 mV at 20 kHz on vdda, the output common mode sampled at the end of each phase and fitted to a sine, scratch runs with R4 of 120 squares against the 115 of the design) it read within 2 dB with 50 fF refresh caps. With 300 fF it reads 3 to 8 dB high: the clocked runs gave 48.2, 44.8, 44.7 and 50.8 dB at tt, ss_hot, ss_cold and ff_cold, and 36.0, 35.0 and 38.7 dB at ss_cold_plow, ss_hot_plow and ff_hot_lv, where the bench gives 39.0, 43.1 and 44.2 dB. What remains there is a ratio error: the tail units, whose Vsd moves with vdda, the loads, whose cascode gate XN4 still follows the supply in triode at those crossings, and XP6, which feeds vbn, change their currents by different fractions, and the CMFB sinks take the difference. Splitting the ota1 sinks 15 on vbn and 15 on cmfb a side added 1.7 to 1.9 dB in the clocked runs and was not taken. The psrr bench stays an .ac bench, because a clocked run a corner would cost several minutes; its figure at the crossings is read with the clocked figures beside it.

The differential supply rejection without mismatch on the extracted integrator rose from 60.7 to 65.7 dB to 83.1 to 86.2 dB at the signed-off corners, and from 43.8 to 73.0 dB to 73.3 to 89.1 dB at the five crossings. The asymmetry of the drawn block had turned the common-mode ripple into a differential one. The project rows supply_rejection_nominal (psrr_db, at least 50 dB) and supply_rejection_cm (psrr_cm_db, at least 40 dB) hold both figures at every corner on the extracted integrator without mismatch. At the crossings with low passives the common-mode rejection misses 40 dB: 39.0 dB at ss_cold_plow on the bench, and 35.0 to 38.7 dB at the three low-passive crossings in the clocked runs. These misses stay listed in signoff/pending, and the crossings are rerun on the next drawing of the integrator.

3.4 Noise of ota1
~~~~~~~~~~~~~~~~~

Flicker noise of the input pair and of the folding sinks made most of ota1's in-band noise. A .noise run of ota1 alone at tt (schematic, scratch, input-referred over 10 Hz to 20 kHz) put 34 uV2 in the pair and 25 uV2 in the sinks of 64 uV2. The sinks are now 6 um long at the W/L that their headroom needs, and the pair is half as wide again (75 um2 a side), which gives 35 uV2 in all. The lower sink overdrive raises the sinks' thermal noise against the pair's, so the white term rises while the flicker term halves. A still larger pair would add its gate capacitance to the summing nodes, which lowers the integrator's feedback factor, and it was not taken.

.. list-table:: ota1 terms of the modulator bench's noise budget (V2 in band, referred to the input, -6 dBFS)
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - white, before (run of d983b09)
     - 0.59e-10
     - 0.66e-10
     - 0.43e-10
     - 0.48e-10
   * - white, after
     - 0.68e-10
     - 0.80e-10
     - 0.53e-10
     - 0.53e-10
   * - flicker, before
     - 0.47e-10
     - 0.51e-10
     - 0.39e-10
     - 0.39e-10
   * - flicker, after
     - 0.25e-10
     - 0.28e-10
     - 0.21e-10
     - 0.21e-10
   * - all circuit noise, before
     - 2.63e-10
     - 2.82e-10
     - 2.00e-10
     - 2.31e-10
   * - all circuit noise, after
     - 2.49e-10
     - 2.72e-10
     - 1.90e-10
     - 2.17e-10

The ota1 terms fall by 12 % at tt, for no current and 1907 um2 of gate area (section 3.2).

3.5 The stretch SNDR row
~~~~~~~~~~~~~~~~~~~~~~~~

The sndr_stretch row asks for 80 dB. No NTF of this form reaches it with a 1-bit quantiser. The in-band part of (z^2 - 1)(z - 1)/P(z) is second order, because its zero at fs/2 shapes nothing in the band, and the out-of-band gain of P(z) is bound to 1.5. At ideal parameters the model's quantisation alone gives 77.6 dB in the mean of 12 signal phases at -6 dBFS (76.8 dB at the worst phase), and 76.3 dB with C1a and C1b 0.5 % apart. kT/C of the 1 pF sampling capacitors alone limits at 85.4 dB, and all the circuit noise together at about 82.6 dB at tt (2.49e-10 V2 against a signal of 4.52e-2 V2). Reaching 80 dB at the worst phase needs the quantisation noise about 6 dB lower and the circuit noise no higher.

Three attempts were run on the model. The first is the re-tuned P(z) of section 2.7. The other two run from the block fits of the sign-off run that the README names, by ``make stretch`` (python/becnotch/stretch.py), each with every noise term, 0.5 % mismatch and 12 signal phases:

1. The re-tuned P(z) (c2 = 0.503, w = 0.740 on the out-of-band bound of 1.5) gained 0.16 dB in the mean at the worst corner (section 2.7).
2. A 3-level quantiser, in the model only: two comparators at +-61.6 mV of the resonator output and a middle DAC level that shorts the reference side of C1a or C1b and moves no charge. 61.6 mV is 0.45 of the 1-bit loop's rms comparator input, the peak of a sweep of that fraction from 0.15 to 1.0 (83.6 dB with mismatch at 0.45, 77.4 dB at 0.75).
3. The quieter ota1 of section 3.4, and with it ota1's flicker removed from the budget as a chopped first stage would remove it.

.. list-table:: Stretch attempts, model, -6 dBFS, 0.5 % mismatch, 12 signal phases (dB, worst and mean)
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
   * - plan's P(z), 1-bit, ota1 before this revision (run of d983b09)
     - 74.58, 75.36
     - 74.40, 75.33
   * - 1: re-tuned P(z), 1-bit (section 2.7, 48 phases, gain on the plan's P(z))
     - mean +0.04 to +0.35 by corner
     - mean +0.16, worst +0.23 at the worst corner
   * - 3: quieter ota1, 1-bit (this revision)
     - 74.44, 75.51
     - 74.11, 75.60
   * - 3: quieter ota1 with its flicker chopped
     - 74.71, 76.06
     - 74.73, 75.60
   * - 2: 3-level quantiser, quieter ota1
     - 79.53, 80.02
     - 79.28, 80.03
   * - 2 and 3: 3-level quantiser, flicker chopped
     - 79.74, 80.23
     - 79.48, 80.04

With 3 levels the quantisation alone gives 85.0 dB at ideal parameters and 83.4 dB on the fitted blocks with mismatch, and kT/C becomes the largest term. The worst phase stays 0.3 to 0.7 dB short of 80 dB, so the row stays unmet. The 3-level loop's states are smaller than the 1-bit loop's (x1 0.23 V and resonator output 0.27 V at peak, against 0.40 and 0.44 V), and it keeps 83 to 87 dB from -6 to -1 dBFS at ideal parameters. Not run: inputs above -1 dBFS, DC inputs and overload recovery of the 3-level loop. In silicon the middle level would short both bottom plates to one node, and a second comparator and the DAC's third level would be added. A larger C1 for less kT/C would add area and settling current, and is not taken with the 1-bit quantiser, whose quantisation noise dominates.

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

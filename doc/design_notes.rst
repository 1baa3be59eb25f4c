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
   (trim_dac bench, all corners) instead of 0.5. The search then rounds at
   0.57 LSB. Left for the trim DAC work on the assembled top level.

2.4 Reference midpoint under the resonator dump
   The four dump switches of the resonator are bootstrapped from vcm and take
   their gate charge from it. vcm, a 23 kohm divider with 1.8 pF, settles
   11 mV low at tt (cmfb_recovery). Both CMFBs take it as their target, so
   the output common modes follow it and the loop is unaffected.

2.5 Output common mode under mismatch
   The switched-capacitor CMFB settles where cmfb - vbn = vout_cm - vcm, so
   the output common mode moves by whatever gate voltage the sinks need to
   balance the mismatched bias currents. Over the 30 samples of the psrr
   bench at tt it spans 0.844 to 0.947 V (sigma 29 mV), and one sample lies
   55.5 mV low, outside the 50 mV window in which the bench judges supply
   rejection. A larger share of the sink current under CMFB control would
   cut the spread.

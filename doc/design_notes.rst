Design notes
============

1. Failures met while building
------------------------------

Each failure below was met in simulation of the schematic at tt unless stated otherwise.

1.1 ota1 CMFB settles high with bootstrapped switches
   The switched-capacitor CMFB of ota1 (150 fF sense, 50 fF refresh) settled the
   output common mode at 1.10 V instead of 0.90 V in a 30 us transient with the
   bootstrapped tgate on every switch. Charge injection of the bootstrapped
   devices onto the small refresh capacitors shifts the cmfb node. With small
   plain switches the same circuit settled to 0.902 V within 3 us, and doubling
   both capacitors did not remove the error. Fix: open. Smaller switches on the
   CMFB nets, dummy devices or larger refresh capacitors are the candidates.

1.2 CMFB refresh pulled the bias node
   With vcm_bias tied to the beta-multiplier core, the CMFB refresh charge pulled
   vbn from 0.953 V to 0.83 V. Fix: vbn comes from its own 10 uA diode with a
   1.8 pF decoupling capacitor.

1.3 Whole modulator starts with both OTA outputs at the rail
   In the first transient of the whole modulator at tt (3 us, tran step 5 ns),
   x1 and the resonator output sat near vdda on both sides, the first summing
   nodes at 0.66 V instead of 0.15 V and cmfb1 at 0.73 V, so no decision
   toggled. The SC CMFB of 1.1 does not pull the common mode back from the
   rail. Fix: open. The CMFB start-up and its charge injection are to be
   mended first, then the loop is run again.

1.4 Modulator transient too slow
   8 us of the whole modulator took about 100 s on one thread at tt, so the
   200-cycle bench (78 us) needs about 17 minutes against a 6-minute aim.
   A larger time step did not help, because the steps cluster at the phase
   edges. About 56 bootstrapped switches of 10 devices each dominate the
   device count, 32 of them in the two CMFB networks. Fix: open.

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

* ------------------------------------------------------------------------------
* ota1.spice -- first-integrator folded-cascode OTA
* ------------------------------------------------------------------------------
* Every device keeps 50 mV of Vds - Vdsat with the outputs 0.4 V apart from 0.6
* to 1.7 times the nominal bias current at every corner and crossing (bench
* ota1_margins). The current-source units are wide for a low Vdsat at 1.7 times
* the current, and their lengths hold the flicker noise down.
.subckt ota1 vdda vssa inp inn outp outn cmfb vbp vcasp vcasn vbn

* tail, 250 uA, 48 PMOS units of 5 uA
XPT   tail   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=48 m=48  $ W/L 12 keeps 100 mV at ss -40 C and 1.7 times the current

* input pair, n-well on the common source
XPA   foldn  inp    tail   tail  sky130_fd_pr__pfet_01v8 w=15   l=0.5 ad=4.35  as=4.35  pd=30.58 ps=30.58 mult=10 m=10  $ 75 um^2 for flicker, and gm against the sink noise
XPB   foldp  inn    tail   tail  sky130_fd_pr__pfet_01v8 w=15   l=0.5 ad=4.35  as=4.35  pd=30.58 ps=30.58 mult=10 m=10

* folding sinks, 150 uA each, 30 NMOS units of 5 uA
XNSP  foldp  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.9  l=6   ad=1.13  as=1.13  pd=8.38  ps=8.38  mult=20 m=20  $ W/L 0.65 for headroom, 6 um long for flicker, 702 um^2 with the cmfb part
XNCP  foldp  cmfb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.9  l=6   ad=1.13  as=1.13  pd=8.38  ps=8.38  mult=10 m=10
XNSN  foldn  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.9  l=6   ad=1.13  as=1.13  pd=8.38  ps=8.38  mult=20 m=20
XNCN  foldn  cmfb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.9  l=6   ad=1.13  as=1.13  pd=8.38  ps=8.38  mult=10 m=10

* NMOS cascodes, 30 uA
XNKP  outp   vcasn  foldp  vssa  sky130_fd_pr__nfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=6 m=6  $ W/L 72 for a low Vdsat on the low output
XNKN  outn   vcasn  foldn  vssa  sky130_fd_pr__nfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=6 m=6

* PMOS cascoded loads, 30 uA
XPKP  outp   vcasp  loadp  vdda  sky130_fd_pr__pfet_01v8 w=24   l=1   ad=6.96  as=6.96  pd=48.58 ps=48.58 mult=6 m=6  $ W/L 144 for a low Vdsat on the high output
XPLP  loadp  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=6 m=6
XPKN  outn   vcasp  loadn  vdda  sky130_fd_pr__pfet_01v8 w=24   l=1   ad=6.96  as=6.96  pd=48.58 ps=48.58 mult=6 m=6
XPLN  loadn  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=6 m=6

.ends ota1

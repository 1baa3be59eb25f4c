* ------------------------------------------------------------------------------
* resonator.spice -- double-sampled resonator with capacitive feed-forward
* ------------------------------------------------------------------------------
.subckt resonator vdda vssa vddd vssd x1p x1n vcm vcm_sum vcm_bias
+ sump sumn gp gn outp outn cmfb rst
+ p1e p1eb p1d p1db p2e p2eb p2d p2db
+ vbp vcasp vcasn vbn

* ---------------------------------------------------------------- amplifier
xota   vdda vssa gp gn outp outn cmfb vbp vcasp vcasn vbn          ota2
xcmfb  vdda vssa vddd vssd outp outn cmfb vcm vcm_bias p1e p1eb p2e p2eb sc_cmfb

* ---------------------------------------------------------------- loop reset
* as in integrator1, each accumulator is cleared in its own phase
xmrbn  rstb  rst  vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrbp  rstb  rst  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrsum sump  rst  sumn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrout outp  outn rst  rstb vddd vssd tgate

* ---------------------------------------------------------------- accumulators
* CRa integrates on phi1 and CRb on phi2. The plate on the output side floats
* in the other phase, so each holds its charge and adds no load to the
* summing node while idle. The summing-node plates stay connected.
xcrap  sumn rap  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcran  sump ran  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsrap  outp rap  p1d p1db vddd vssd tgate
xsran  outn ran  p1d p1db vddd vssd tgate

xcrbp  sumn rbp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrbn  sump rbn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsrbp  outp rbp  p2d p2db vddd vssd tgate
xsrbn  outn rbn  p2d p2db vddd vssd tgate

* ---------------------------------------------------------------- feed-forward, w = Cw/CR = 0.80
* each Cw sees x1 only while its accumulator is active, so the accumulator
* gains w (x1[n] - x1[n-2]) and the output carries x2 + w x1
* Cw is cross-coupled (x1n onto the sumn side). The C2 path inverts once in
* its dump, a capacitor straight from x1p to sumn does not.
xcwap  sumn wap  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcwan  sump wan  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xswap  x1n  wap  p1e p1eb vddd vssd tgate
xswan  x1p  wan  p1e p1eb vddd vssd tgate

xcwbp  sumn wbp  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcwbn  sump wbn  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xswbp  x1n  wbp  p2e p2eb vddd vssd tgate
xswbn  x1p  wbn  p2e p2eb vddd vssd tgate

* ---------------------------------------------------------------- input branch, c2 = C2/CR = 0.52
* C2a samples x1 on phi2 and dumps into CRa on phi1; C2b the other way round.
* The dump takes both bottom plates to vcm, which also sets the summing-node
* common mode. A dump that only shorted the plates to each other left it
* floating (it drifted to -0.27 V), and its switch, bootstrapped from one
* floating plate, pulled that plate down at every turn-off.
xc2ap  t2ap b2ap sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xc2an  t2an b2an sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xs2ap  x1p  b2ap p2d p2db vddd vssd tgate
xs2an  x1n  b2an p2d p2db vddd vssd tgate
xs2adp vcm  b2ap p1d p1db vddd vssd tgate
xs2adn vcm  b2an p1d p1db vddd vssd tgate
xmt2ap t2ap p2e  vcm_sum vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2an t2an p2e  vcm_sum vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2ap t2ap p1e  sumn    vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2an t2an p1e  sump    vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xc2bp  t2bp b2bp sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xc2bn  t2bn b2bn sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xs2bp  x1p  b2bp p1d p1db vddd vssd tgate
xs2bn  x1n  b2bn p1d p1db vddd vssd tgate
xs2bdp vcm  b2bp p2d p2db vddd vssd tgate
xs2bdn vcm  b2bn p2d p2db vddd vssd tgate
xmt2bp t2bp p1e  vcm_sum vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2bn t2bn p1e  vcm_sum vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2bp t2bp p2e  sumn    vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2bn t2bn p2e  sump    vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- wire loads, estimated
cwsp   sump  vssa 10f
cwsn   sumn  vssa 10f
cwop   outp  vssa 20f
cwon   outn  vssa 20f
.ends resonator

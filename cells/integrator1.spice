* ------------------------------------------------------------------------------
* integrator1.spice -- first double-sampled integrator with DAC and cal short
* ------------------------------------------------------------------------------
.subckt integrator1 vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vcm_bias
+ sump sumn gp gn outp outn cmfb cal_short rst
+ p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+ vbp vcasp vcasn vbn

* ---------------------------------------------------------------- amplifier
xota   vdda vssa gp gn outp outn cmfb vbp vcasp vcasn vbn          ota1
xcmfb  vdda vssa vddd vssd outp outn cmfb vcm vcm_bias p1e p1eb p2e p2eb sc_cmfb

* integrating capacitors, 3 x 1 pF units a side
* outp feeds sumn and outn feeds sump, so charge from the p-side input raises outp
xci1p  sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci2p  sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci3p  sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n  sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci2n  sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci3n  sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---------------------------------------------------------------- loop reset
* rst clears the differential charge of Cint1 and leaves both common modes
* to the CMFB and vcm_sum. A short across Cint1 would make a follower and pull
* the summing nodes up to 0.9 V. The output short sits at 0.9 V, where only a
* bootstrapped gate conducts at ss_cold. It follows outp, a driven node.
xmrbn  rstb  rst  vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrbp  rstb  rst  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrsum sump  rst  sumn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrout outp  outn rst  rstb vddd vssd tgate

* ---------------------------------------------------------------- reference midpoint
* 0.9 V for the cal short and the CMFB, 6 uA from the references
xrm1   vrefp vcm  vssa sky130_fd_pr__res_high_po w=0.35 l=50
xrm2   vcm  vrefn vssa sky130_fd_pr__res_high_po w=0.35 l=50
xcvcm  vcm  vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- cal-short gating
* input switches close on phase and not cal_short, cal switches on phase and cal_short
xmcbn  calb  cal_short vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcbp  calb  cal_short vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* in1 = nor(p1db, cal_short)
xmi1n1 in1  p1db      vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi1n2 in1  cal_short vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi1p1 i1x  p1db      vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmi1p2 in1  cal_short i1x  vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmi1bn in1b in1       vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi1bp in1b in1       vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* in2 = nor(p2db, cal_short)
xmi2n1 in2  p2db      vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2n2 in2  cal_short vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2p1 i2x  p2db      vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmi2p2 in2  cal_short i2x  vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmi2bn in2b in2       vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2bp in2b in2       vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ca1 = nor(p1db, calb)
xmc1n1 ca1  p1db      vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmc1n2 ca1  calb      vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmc1p1 c1x  p1db      vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmc1p2 ca1  calb      c1x  vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmc1bn ca1b ca1       vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmc1bp ca1b ca1       vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ca2 = nor(p2db, calb)
xmc2n1 ca2  p2db      vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmc2n2 ca2  calb      vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmc2p1 c2x  p2db      vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmc2p2 ca2  calb      c2x  vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmc2bn ca2b ca2       vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmc2bp ca2b ca2       vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---------------------------------------------------------------- C1a, samples on phi1, integrates on phi2
* separate instances so that C1a and C1b mismatch independently
xc1ap  tap  bap  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1an  tan  ban  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

xsiap  inp   bap  in1  in1b  vddd vssd tgate
xscap  vcm   bap  ca1  ca1b  vddd vssd tgate
xsrap  vrefp bap  d2p  d2pb  vddd vssd tgate
xmnap  bap   d2n  vrefn vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtap  tap   p1e  vcm_sum vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsap  tap   p2e  sumn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xsian  inn   ban  in1  in1b  vddd vssd tgate
xscan  vcm   ban  ca1  ca1b  vddd vssd tgate
xsran  vrefp ban  d2n  d2nb  vddd vssd tgate
xmnan  ban   d2p  vrefn vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtan  tan   p1e  vcm_sum vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsan  tan   p2e  sump vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- C1b, samples on phi2, integrates on phi1
xc1bp  tbp  bbp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1bn  tbn  bbn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

xsibp  inp   bbp  in2  in2b  vddd vssd tgate
xscbp  vcm   bbp  ca2  ca2b  vddd vssd tgate
xsrbp  vrefp bbp  d1p  d1pb  vddd vssd tgate
xmnbp  bbp   d1n  vrefn vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtbp  tbp   p2e  vcm_sum vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsbp  tbp   p1e  sumn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xsibn  inn   bbn  in2  in2b  vddd vssd tgate
xscbn  vcm   bbn  ca2  ca2b  vddd vssd tgate
xsrbn  vrefp bbn  d1n  d1nb  vddd vssd tgate
xmnbn  bbn   d1p  vrefn vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtbn  tbn   p2e  vcm_sum vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsbn  tbn   p1e  sump vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vrefp tgates on the n side need the complement of d1n and d2n
xmd1n  d1nb  d1n  vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd1p  d1nb  d1n  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmd2n  d2nb  d2n  vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd2p  d2nb  d2n  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends integrator1

* ------------------------------------------------------------------------------
* sc_cmfb.spice -- double-sampled switched-capacitor CMFB
* ------------------------------------------------------------------------------
.subckt sc_cmfb vdda vssa vddd vssd outp outn cmfb vcm_out vcm_bias p1 p1b p2 p2b

* sense caps, top plate on cmfb
XCSP  cmfb    outp     sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ 150 fF
XCSN  cmfb    outn     sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* refresh caps, pair a across the sense caps on p1, pair b on p2
* The refresh carries the supply ripple of vcm_bias (vbn) into cmfb, whose sinks
* need the gate ripple of the vbn sinks. Two 300 fF caps a phase give 3 uS at
* 5.12 MHz against 0.45 uS for cmfb's 3.6 pF at 20 kHz; what the refresh misses
* appears on the output common mode.
XCAP  topap   botap    sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2  $ 300 fF
XCAN  topan   botan    sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCBP  topbp   botbp    sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCBN  topbn   botbn    sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* Every switch is a plain transmission gate. The cmfb node and the cap plates
* have no DC path, and a bootstrapped switch would pump its charge off them
* every cycle. At ss_cold the gates at 0.9 V conduct below threshold and move
* about half the refresh charge a phase, which still reaches the fixed point.

* pair a
XA1N  outp     p1  botap    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1P  outp     p1b botap    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2N  cmfb     p1  topap    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2P  cmfb     p1b topap    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3N  outn     p1  botan    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3P  outn     p1b botan    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4N  cmfb     p1  topan    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4P  cmfb     p1b topan    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA5N  vcm_out  p2  botap    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA5P  vcm_out  p2b botap    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA6N  vcm_bias p2  topap    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA6P  vcm_bias p2b topap    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA7N  vcm_out  p2  botan    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA7P  vcm_out  p2b botan    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA8N  vcm_bias p2  topan    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA8P  vcm_bias p2b topan    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair b
XB1N  outp     p2  botbp    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1P  outp     p2b botbp    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N  cmfb     p2  topbp    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P  cmfb     p2b topbp    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3N  outn     p2  botbn    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3P  outn     p2b botbn    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4N  cmfb     p2  topbn    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4P  cmfb     p2b topbn    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5N  vcm_out  p1  botbp    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5P  vcm_out  p1b botbp    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB6N  vcm_bias p1  topbp    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB6P  vcm_bias p1b topbp    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB7N  vcm_out  p1  botbn    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB7P  vcm_out  p1b botbn    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB8N  vcm_bias p1  topbn    vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB8P  vcm_bias p1b topbn    vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sc_cmfb

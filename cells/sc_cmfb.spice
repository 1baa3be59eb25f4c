* ------------------------------------------------------------------------------
* sc_cmfb.spice -- double-sampled switched-capacitor CMFB
* ------------------------------------------------------------------------------
.subckt sc_cmfb vdda vssa vddd vssd outp outn cmfb vcm_out vcm_bias p1 p1b p2 p2b

* sense caps, top plate on cmfb
XCSP  cmfb    outp     sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ 150 fF
XCSN  cmfb    outn     sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* refresh caps, pair a across the sense caps on p1, pair b on p2
XCAP  topap   botap    sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9  $ 50 fF
XCAN  topan   botan    sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XCBP  topbp   botbp    sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XCBN  topbn   botbn    sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* pair a
XSA1  outp     botap   p1 p1b vddd vssd tgate
XSA2  cmfb     topap   p1 p1b vddd vssd tgate
XSA3  outn     botan   p1 p1b vddd vssd tgate
XSA4  cmfb     topan   p1 p1b vddd vssd tgate
XSA5  vcm_out  botap   p2 p2b vddd vssd tgate
XSA6  vcm_bias topap   p2 p2b vddd vssd tgate
XSA7  vcm_out  botan   p2 p2b vddd vssd tgate
XSA8  vcm_bias topan   p2 p2b vddd vssd tgate

* pair b
XSB1  outp     botbp   p2 p2b vddd vssd tgate
XSB2  cmfb     topbp   p2 p2b vddd vssd tgate
XSB3  outn     botbn   p2 p2b vddd vssd tgate
XSB4  cmfb     topbn   p2 p2b vddd vssd tgate
XSB5  vcm_out  botbp   p1 p1b vddd vssd tgate
XSB6  vcm_bias topbp   p1 p1b vddd vssd tgate
XSB7  vcm_out  botbn   p1 p1b vddd vssd tgate
XSB8  vcm_bias topbn   p1 p1b vddd vssd tgate

.ends sc_cmfb

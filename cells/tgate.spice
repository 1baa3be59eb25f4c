* ------------------------------------------------------------------------------
* tgate.spice -- transmission gate with bootstrapped NMOS gate
* ------------------------------------------------------------------------------
* The charge and transfer PMOS have their n-well on the top plate (top), which
* rises to V(a) + vddd while the switch is on. The gate is discharged into the
* on input through XMOFF, whose own gate sits at vddd, so no device ever sees
* more than vddd across its oxide and no cascode is needed.

.subckt tgate a b on onb vddd vssd

* main switch
XMN     a       gate    b       vssd    sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP     a       onb     b       vddd    sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bootstrap capacitor, 72 fF against about 10 fF on the gate
XCB     top     bottom  sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* precharge while off
XMCH    vddd    gate    top     top     sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBOT   bottom  onb     vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate drive, top plate in and discharge to on
* XMOFF is twice XMTOP so that it wins the short fight at turn-off.
XMTOP   gate    ctrl    top     top     sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFF   gate    vddd    on      vssd    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* bottom plate to input
XMIN    bottom  gate    a       vssd    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* inverter control, high while off and at V(a) while on
XMCP    ctrl    on      vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCN    ctrl    on      bottom  vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* XMCN only starts the gate and stops passing above vddd - Vth, so XMCB keeps
* ctrl on the bottom plate for the rest of the range.
XMCB    ctrl    gate    bottom  vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends tgate

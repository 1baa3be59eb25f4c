* psrr -- ota1 supply rejection to its differential output at 20 kHz
* ------------------------------------------------------------------------------
* psrr.sp -- first integrator frozen in phase 1, ripple on vdda, .ac
* ------------------------------------------------------------------------------
* Differential output appears only through mismatch, so without it psrr_db is
* limited only by the 1e-15 V floor below.

vdda  vdda  0  dc {vdd} ac 1
vddd  vddd  0  {vddd}
xbias vdda 0 vbp vcasp vcasn vbn vcm_sum bias

* references and their 0.9 V midpoint, each through 50 ohm
vrp   vrp0  0  1.2
rrp   vrp0  vrefp 50
vrn   vrn0  0  0.6
rrn   vrn0  vrefn 50
vmid  vmid0 0  0.9
rmid  vmid0 vcm   50

* ------------------------------------------------------------------------------
* ota1 and its CMFB in phase 1: p1 high, p2 low, pair a across the sense caps
* ------------------------------------------------------------------------------
xdut  vdda 0 sump sumn outp outn cmfb vbp vcasp vcasn vbn ota1
xcmfb vdda 0 vddd 0 outp outn cmfb vcm vbn vddd 0 0 vddd sc_cmfb

* In a frozen phase the bootstrapped switches of integrator1 have no DC path
* on their gate node, and .op leaves them off. The switched capacitors of the
* phase therefore stand as plain capacitors.
* Cint1, 3 x 1 pF a side, outp onto sumn and outn onto sump
xci1p sumn  outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci2p sumn  outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci3p sumn  outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n sump  outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci2n sump  outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci3n sump  outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* C1b integrating, bottom plates on the references (decision 1)
xc1p  sumn  vrefp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1n  sump  vrefn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* resonator input (as pm_integrator) and wire loads (as integrator1)
xclp  outp  0     sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8
xcln  outn  0     sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8
cwop  outp  0     20f
cwon  outn  0     20f
cwsp  sump  0     10f
cwsn  sumn  0     10f

* DC loops, open at 20 kHz, where the common-mode loop is the capacitive one
* of sc_cmfb. cmfb takes 1 Gohm, not 100 Gohm: the junction leakage of the
* CMFB switches (1 pA at tt) would drop 0.1 V across 100 Gohm. Against 10 Gohm
* it moves psrr_cm_db by 0.1 dB.
vshp  outn  shp   0.75
rdcp  shp   sump  100G
vshn  outp  shn   0.75
rdcn  shn   sumn  100G
* refresh level: the fixed point of sc_cmfb, cmfb - vbn = vout_cm - vcm
bcm   cmref 0     v = v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcm   cmref cmfb  1G

.control
set num_threads=1
save vdda outp outn sump sumn cmfb vbn vcm
op
let vocm   = 0.5*(v(outp) + v(outn))
let cmerr  = abs(vocm - 0.9)
let vdstail = abs(@m.xdut.xpt.msky130_fd_pr__pfet_01v8[vds])
let vdsat   = abs(@m.xdut.xpt.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vdstail - vdsat
echo "vout_cm = $&vocm"
echo "tail_vds_margin_v = $&margin"
print v(sump) v(sumn) v(cmfb) v(vbn)
if cmerr > 0.05
  echo "rejected: output common mode more than 50 mV from 0.9 V, psrr not run"
  quit
end

ac lin 3 10e3 30e3
let vin   = mag(v(vdda))
* 1e-15 V keeps the log finite without mismatch (about 270 dB there)
let vdm   = mag(v(outp) - v(outn)) + 1e-15
let vcmo  = mag(0.5*(v(outp) + v(outn))) + 1e-15
let psrr  = -20*log10(vdm/vin)
let psrrc = -20*log10(vcmo/vin)
meas ac psrr_db    find psrr  at=20e3
meas ac psrr_cm_db find psrrc at=20e3
echo "psrr_db = $&psrr_db"
echo "psrr_cm_db = $&psrr_cm_db"
.endc
.end

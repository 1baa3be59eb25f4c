* startup -- bias cell start-up on a 10 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp -- bias start-up on a supply ramp
* ------------------------------------------------------------------------------
.include ../cells/bias.spice

vramp vsrc  0     pwl(0 0 10u {vdd})
rsrc  vsrc  vdda  10
xbias vdda 0 vbp vcasp vcasn vbn vcm_sum bias

* mirror branch under test, one PMOS unit into a 0.9 V load
xmon  dmon  vbp   vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmon  dmon  vload 0
vload vload 0     0.9

.control
set num_threads=1
tran 20n 40u
let imon   = i(vmon)
meas tran ifinal avg imon from=36u to=40u
let iua    = ifinal*1e6
echo "i_final_ua = $&iua"

* a bias left at zero current never settles, so it reports the whole record
if ifinal < 1e-6
  echo "settle_us = 40"
else
  let band = abs(imon/ifinal - 1) - 0.05
  meas tran tin when band=0 cross=last
  let settle = tin*1e6
  echo "settle_us = $&settle"
end
.endc
.end

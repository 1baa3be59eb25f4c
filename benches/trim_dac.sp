trim_dac -- LSB, offset and signed step of every weight
* ------------------------------------------------------------------------------
* trim_dac.sp -- trim DAC transfer at one corner
* ------------------------------------------------------------------------------
.include ../cells/trim_dac.spice

.param per   = 390.625n
.param tcode = 195.3n

* supplies and references
vdda   vdda   0 {vdd}
vddd   vddd   0 {vddd}
vrefp  vrp    0 1.2
rrefp  vrp    vrefp 50
vrefn  vrn    0 0.6
rrefn  vrn    vrefn 50

* non-overlapping phases
vp1    p1     0 pulse(0 {vddd} 0.5n 1n 1n 188.3n {per})
vp1b   p1b    0 pulse({vddd} 0 0.5n 1n 1n 188.3n {per})
vp2    p2     0 pulse(0 {vddd} 195.8n 1n 1n 188.3n {per})
vp2b   p2b    0 pulse({vddd} 0 195.8n 1n 1n 188.3n {per})

* code sequence
* Code 16 holds until 53.125 us while the reference settles, then one code
* every 8 master cycles: 0, 17, 18, 20, 24, 31, 16 with half set.
vt4    t4     0 pwl(0 {vddd} 53.125u {vddd} 53.126u 0 56.25u 0 56.251u {vddd})
vt3    t3     0 pwl(0 0 65.625u 0 65.626u {vddd} 71.875u {vddd} 71.876u 0)
vt2    t2     0 pwl(0 0 62.5u 0 62.501u {vddd} 65.625u {vddd} 65.626u 0 68.75u 0 68.751u {vddd} 71.875u {vddd} 71.876u 0)
vt1    t1     0 pwl(0 0 59.375u 0 59.376u {vddd} 62.5u {vddd} 62.501u 0 68.75u 0 68.751u {vddd} 71.875u {vddd} 71.876u 0)
vt0    t0     0 pwl(0 0 56.25u 0 56.251u {vddd} 59.375u {vddd} 59.376u 0 68.75u 0 68.751u {vddd} 71.875u {vddd} 71.876u 0)
vhalf  half   0 pwl(0 0 71.875u 0 71.876u {vddd})

* summing nodes and dump
* Current into outp and outn from the DAC reads positive.
voutp  outp   0 0.15
voutn  outn   0 0.15
vdump  dump   0 0

xdut   vdda 0 vddd 0 vrefp vrefn p1 p1b p2 p2b t4 t3 t2 t1 t0 half outp outn dump trim_dac

* C1 replica
* A 1 pF nominal MIM on a slow ramp gives the sampling capacitance at this
* corner, so the LSB can also be referred to the real C1.
vramp  ramp   0 pwl(0 0 75u 1)
xc1    ramp   0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.options method=gear
.control
set num_threads=1
save i(voutp) i(voutn) i(vdda) i(vramp) @m.xdut.xma.msky130_fd_pr__nfet_01v8[id]
tran 1n 75u

* window averages, last 4 cycles of each code
let idiff = i(voutp) - i(voutn)
meas tran i16  avg idiff from=51.5625u to=53.125u
meas tran i00  avg idiff from=54.6875u to=56.25u
meas tran i17  avg idiff from=57.8125u to=59.375u
meas tran i18  avg idiff from=60.9375u to=62.5u
meas tran i20  avg idiff from=64.0625u to=65.625u
meas tran i24  avg idiff from=67.1875u to=68.75u
meas tran i31  avg idiff from=70.3125u to=71.875u
meas tran ihf  avg idiff from=73.4375u to=75u
meas tran iref avg @m.xdut.xma.msky130_fd_pr__nfet_01v8[id] from=51.5625u to=53.125u
meas tran idd  avg i(vdda) from=70.3125u to=71.875u
meas tran rip  pp i(voutp) from=70.3125u to=71.875u
meas tran icap avg i(vramp) from=10u to=69.375u

* figures
let scale      = 195.3e-9 / 1e-12 * 1e3
let offset_code16_mv = i16 * scale
let code_00_mv = i00 * scale
let code_17_mv = i17 * scale
let code_18_mv = i18 * scale
let code_20_mv = i20 * scale
let code_24_mv = i24 * scale
let code_31_mv = i31 * scale
let lsb_mv     = (i31 - i00) * scale / 31
let c1_pf      = -icap * 75e-6 * 1e12
let lsb_c1_mv  = lsb_mv / c1_pf
let ref_na     = iref * 1e9
let supply_ua  = -idd * 1e6
let ripple_na  = rip * 1e9

* signed steps
* Each step is divided by the size of the LSB, so it keeps the sign of the
* outp-minus-outn charge and a reversed weight or half cell shows negative.
let ilsb          = abs(i31 - i00) / 31
let step_w1_lsb   = (i17 - i16) / ilsb
let step_w2_lsb   = (i18 - i16) / ilsb
let step_w4_lsb   = (i20 - i16) / ilsb
let step_w8_lsb   = (i24 - i16) / ilsb
let step_w16_lsb  = (i16 - i00) / ilsb
let step_half_lsb = (ihf - i16) / ilsb
let trim_sign     = (i31 - i00) / abs(i31 - i00)

echo "lsb_mv = $&lsb_mv"
echo "lsb_c1_mv = $&lsb_c1_mv"
echo "c1_pf = $&c1_pf"
echo "offset_code16_mv = $&offset_code16_mv"
echo "code_00_mv = $&code_00_mv"
echo "code_17_mv = $&code_17_mv"
echo "code_18_mv = $&code_18_mv"
echo "code_20_mv = $&code_20_mv"
echo "code_24_mv = $&code_24_mv"
echo "code_31_mv = $&code_31_mv"
echo "step_w1_lsb = $&step_w1_lsb"
echo "step_w2_lsb = $&step_w2_lsb"
echo "step_w4_lsb = $&step_w4_lsb"
echo "step_w8_lsb = $&step_w8_lsb"
echo "step_w16_lsb = $&step_w16_lsb"
echo "step_half_lsb = $&step_half_lsb"
echo "trim_sign = $&trim_sign"
echo "ref_na = $&ref_na"
echo "supply_ua = $&supply_ua"
echo "ripple_na = $&ripple_na"
.endc
.end

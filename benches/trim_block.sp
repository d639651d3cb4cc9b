dentil trim_block: sink current at codes 0 and 31 over code 16, against the trim table

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_scm.spice
.include $ROOT/ip/dentil_mirror.spice
.include $ROOT/ip/dentil_startup.spice
.include $ROOT/ip/dentil_bank.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

* trim table entries at codes 0 and 31 (trim/table.tcl, whole IP at tt)
.csparam gain_low = 0.600420
.csparam gain_high = 1.373925

vsupply vdd 0 pwl(0 0 10u {vdd})
vip vdd vddip 0

* code 16 to 90 us, code 0 to 140 us, then code 31, through kit inverters
rlow low 0 1k
rhigh high vdd 1k
vbit low_bits 0 pwl(0 {vdd} 10u {vdd} 140u {vdd} 140.1u 0)
vtop top_bit 0 pwl(0 0 90u 0 90.1u {vdd} 140u {vdd} 140.1u 0)
xien low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xisb high 0 0 vdd vdd stby sky130_fd_sc_hd__inv_1
xit0 low_bits 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xit1 low_bits 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xit2 low_bits 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xit3 low_bits 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xit4 top_bit 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1

xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 s0 s1 s2 s3 s4 s5 s6 s7 dentil

.include $ROOT/benches/columns.spice

xcol0 s0 vdd g0 column
xcol1 s1 vdd g1 column
xcol2 s2 vdd g2 column
xcol3 s3 vdd g3 column
xcol4 s4 vdd g4 column
xcol5 s5 vdd g5 column
xcol6 s6 vdd g6 column
xcol7 s7 vdd g7 column

.save i(v.xcol0.vsense) i(v.xcol1.vsense) i(v.xcol2.vsense) i(v.xcol3.vsense) i(v.xcol4.vsense) i(v.xcol5.vsense) i(v.xcol6.vsense) i(v.xcol7.vsense)

.control
tran 0.2u 190u
let total = i(v.xcol0.vsense) + i(v.xcol1.vsense) + i(v.xcol2.vsense) + i(v.xcol3.vsense) + i(v.xcol4.vsense) + i(v.xcol5.vsense) + i(v.xcol6.vsense) + i(v.xcol7.vsense)
meas tran code16 avg total from=70u to=90u
meas tran code0 avg total from=120u to=140u
meas tran code31 avg total from=170u to=190u
let mid_ua = code16 / 8 * 1e6
let low_error_pct = (code0 / code16 / gain_low - 1) * 100
let high_error_pct = (code31 / code16 / gain_high - 1) * 100
let errors = vector(2)
let errors[0] = abs(low_error_pct)
let errors[1] = abs(high_error_pct)
let gain_error_pct = vecmax(errors)
print mid_ua
print low_error_pct
print high_error_pct
print gain_error_pct
.endc
.end

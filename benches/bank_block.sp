dentil bank_block: spread of the eight sinks at code 16, every column at one level

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_scm.spice
.include $ROOT/ip/dentil_mirror.spice
.include $ROOT/ip/dentil_startup.spice
.include $ROOT/ip/dentil_trim.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})
vip vdd vddip 0

* control levels through kit inverters
rlow low 0 1k
rhigh high vdd 1k
xien low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xisb high 0 0 vdd vdd stby sky130_fd_sc_hd__inv_1
xit0 high 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xit1 high 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xit2 high 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xit3 high 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xit4 low 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1

xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 s0 s1 s2 s3 s4 s5 s6 s7 dentil

* every pixel gate on g0, so the columns differ only in the bank
.include $ROOT/benches/columns.spice

xcol0 s0 vdd g0 column
xcol1 s1 vdd g0 column
xcol2 s2 vdd g0 column
xcol3 s3 vdd g0 column
xcol4 s4 vdd g0 column
xcol5 s5 vdd g0 column
xcol6 s6 vdd g0 column
xcol7 s7 vdd g0 column

.save i(v.xcol0.vsense) i(v.xcol1.vsense) i(v.xcol2.vsense) i(v.xcol3.vsense) i(v.xcol4.vsense) i(v.xcol5.vsense) i(v.xcol6.vsense) i(v.xcol7.vsense)

.control
tran 0.2u 150u
meas tran i0 avg i(v.xcol0.vsense) from=130u to=150u
meas tran i1 avg i(v.xcol1.vsense) from=130u to=150u
meas tran i2 avg i(v.xcol2.vsense) from=130u to=150u
meas tran i3 avg i(v.xcol3.vsense) from=130u to=150u
meas tran i4 avg i(v.xcol4.vsense) from=130u to=150u
meas tran i5 avg i(v.xcol5.vsense) from=130u to=150u
meas tran i6 avg i(v.xcol6.vsense) from=130u to=150u
meas tran i7 avg i(v.xcol7.vsense) from=130u to=150u

let sinks = vector(8)
let sinks[0] = i0
let sinks[1] = i1
let sinks[2] = i2
let sinks[3] = i3
let sinks[4] = i4
let sinks[5] = i5
let sinks[6] = i6
let sinks[7] = i7
let mean_ua = mean(sinks) * 1e6
let spread_pct = (vecmax(sinks) - vecmin(sinks)) / mean(sinks) * 100
print mean_ua
print spread_pct
.endc
.end

dentil function: whole IP at code 16 from a supply ramp, eight column loads

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

* supplies, 10 us ramp
vsupply vdd 0 pwl(0 0 10u {vdd})
vip vdd vddip 0

* control levels from the sensor's registers, through kit inverters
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

.include $ROOT/benches/columns.spice

xcol0 s0 vdd g0 column
xcol1 s1 vdd g1 column
xcol2 s2 vdd g2 column
xcol3 s3 vdd g3 column
xcol4 s4 vdd g4 column
xcol5 s5 vdd g5 column
xcol6 s6 vdd g6 column
xcol7 s7 vdd g7 column

.save i(vip) i(v.xcol0.vsense) i(v.xcol1.vsense) i(v.xcol2.vsense) i(v.xcol3.vsense) i(v.xcol4.vsense) i(v.xcol5.vsense) i(v.xcol6.vsense) i(v.xcol7.vsense) v(s0) v(s7) v(xdut.vgp) v(xdut.xcore.xscm.db)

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
meas tran iip avg i(vip) from=130u to=150u
meas tran vcol_low min v(s0) from=130u to=150u
meas tran vgp avg v(xdut.vgp) from=130u to=150u
meas tran vdb avg v(xdut.xcore.xscm.db) from=130u to=150u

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
let sink_error_pct = vecmax(abs(sinks - 1e-6)) / 1e-6 * 100
let sink_spread_pct = (vecmax(sinks) - vecmin(sinks)) / mean(sinks) * 100
let idd_ua = (iip + 8 * mean(sinks)) * 1e6
* pair_pct keeps its sign, because its sigma over the samples is the judged figure
let pair_pct = (i0 - i1) / ((i0 + i1) / 2) * 100
print mean_ua
print sink_error_pct
print sink_spread_pct
print idd_ua
print pair_pct
* drain-source voltage of the sbs cascode under VGP, the tightest stack at ss 0 C
let sbs_headroom_mv = (vgp - vdb) * 1e3
print sbs_headroom_mv
.endc
.end

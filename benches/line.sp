dentil line: supply ramped slowly from 1.62 V to 1.98 V after start-up, code 16

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

* 10 us ramp to 1.62 V, settle, then 1.62 V to 1.98 V over 500 us (1.8 V at 400 us)
vsupply vdd 0 pwl(0 0 10u 1.62 150u 1.62 650u 1.98)
vip vdd vddip 0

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

.save i(v.xcol0.vsense) i(v.xcol1.vsense) i(v.xcol2.vsense) i(v.xcol3.vsense) i(v.xcol4.vsense) i(v.xcol5.vsense) i(v.xcol6.vsense) i(v.xcol7.vsense) v(xdut.xcore.xscm.xmi) v(xdut.xcore.xscm.xwi) v(vdd)

.control
tran 0.2u 650u

* curve for the datasheet plot
wrdata line.dat v(vdd) i(v.xcol0.vsense)

* worst sink, peak to peak over the sweep in percent of its value at 1.8 V
let change_pct = 0
let sink = 0
while sink < 8
  meas tran top max i(v.xcol{$&sink}.vsense) from=150u to=650u
  meas tran bottom min i(v.xcol{$&sink}.vsense) from=150u to=650u
  meas tran nominal find i(v.xcol{$&sink}.vsense) at=400u
  let change_pct = max(change_pct, (top - bottom) / abs(nominal) * 100)
  let sink = sink + 1
end

* middle-node difference of the two scms, peak to peak
let offset = v(xdut.xcore.xscm.xmi) - v(xdut.xcore.xscm.xwi)
meas tran offset_top max offset from=150u to=650u
meas tran offset_bottom min offset from=150u to=650u
let node_offset_mv = (offset_top - offset_bottom) * 1e3
print change_pct
print node_offset_mv
.endc
.end

dentil compliance: SINK0 swept from 0.4 V to 1.5 V, the other sinks on column loads, code 16

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})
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

* SINK0 held at 0.4 V after start-up, then swept to 1.5 V over 500 us (1.0 V at 422.7 us) through 1 kohm
vsweep sweep 0 pwl(0 0 10u 0.4 150u 0.4 650u 1.5)
vsense0 sweep drive 0
rdrive drive s0 1k
xcol1 s1 vdd g1 column
xcol2 s2 vdd g2 column
xcol3 s3 vdd g3 column
xcol4 s4 vdd g4 column
xcol5 s5 vdd g5 column
xcol6 s6 vdd g6 column
xcol7 s7 vdd g7 column

.save i(vsense0) v(s0)

.control
tran 0.2u 650u

* curve for the datasheet plot
wrdata compliance.dat v(s0) i(vsense0)

meas tran top max i(vsense0) from=150u to=650u
meas tran bottom min i(vsense0) from=150u to=650u
meas tran nominal find i(vsense0) at=422.727u
let change_pct = (top - bottom) / abs(nominal) * 100
print change_pct
.endc
.end

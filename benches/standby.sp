dentil trim_step: trim code changed while the IP runs, every sink sensed at its pin

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})
vip vdd vddip 0

* standby from 60 us to 80 us
vsb sb 0 pwl(0 {vdd} 60u {vdd} 60.005u 0 80u 0 80.005u {vdd})
rsb sb insb 1k
rlow low 0 1k
rhigh high vdd 1k
xien low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xisb insb 0 0 vdd vdd stby sky130_fd_sc_hd__inv_1
xit0 high 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xit1 high 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xit2 high 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xit3 high 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xit4 low 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1

xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 p4 p5 p6 p7 dentil

* the column's own vsense counts its 1 pF, so each sink is sensed at its pin
.include $ROOT/benches/columns.spice
vpin0 s0 p0 0
vpin1 s1 p1 0
vpin2 s2 p2 0
vpin3 s3 p3 0
vpin4 s4 p4 0
vpin5 s5 p5 0
vpin6 s6 p6 0
vpin7 s7 p7 0
xcol0 s0 vdd g0 column
xcol1 s1 vdd g1 column
xcol2 s2 vdd g2 column
xcol3 s3 vdd g3 column
xcol4 s4 vdd g4 column
xcol5 s5 vdd g5 column
xcol6 s6 vdd g6 column
xcol7 s7 vdd g7 column

.save i(vpin0) i(vpin1) i(vpin2) i(vpin3) i(vpin4) i(vpin5) i(vpin6) i(vpin7)

.save i(vpin0) i(vpin7) v(xdut.vgn) v(xdut.vcn) v(xdut.xbank.gn0) v(xdut.xbank.d0) v(xdut.xbank.n0) v(xdut.xbank.s0) i(vip)
.control
tran 5n 100u
meas tran set0 avg i(vpin0) from=56u to=60u
meas tran stb0 avg i(vpin0) from=76u to=80u
meas tran pk0 max i(vpin0) from=80u to=100u
meas tran fin0 avg i(vpin0) from=96u to=100u
meas tran idd avg i(vip) from=76u to=80u
let sink=i(vpin0)
let out = abs(sink - fin0) gt 0.01*fin0
let wake = vecmax(out*(time-80u)*(time ge 80u))*1e6
print set0 stb0 pk0/fin0 fin0 wake idd
wrdata wake.dat i(vpin0) v(xdut.xbank.gn0) v(xdut.vgn) v(xdut.vcn) v(xdut.xbank.d0) v(xdut.xbank.n0) v(xdut.xbank.s0)
.endc
.end

dentil column_step: seven pixel gates step 0.6 V down and back while column 0 holds, SINK0 at its pin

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

xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 pin0 s1 s2 s3 s4 s5 s6 s7 dentil

* SINK0 sensed at the pin, so the displacement current of its column is left out
vpin s0 pin0 0

.include $ROOT/benches/columns.spice

* row change, pixel gates of columns 1 to 7 fall at 70 us and rise at 110 us
vrow row 0 pwl(0 0 10u 1.5 70u 1.5 70.01u 0.9 110u 0.9 110.01u 1.5)

xcol0 s0 vdd g0 column
xcol1 s1 vdd row column
xcol2 s2 vdd row column
xcol3 s3 vdd row column
xcol4 s4 vdd row column
xcol5 s5 vdd row column
xcol6 s6 vdd row column
xcol7 s7 vdd row column

.save i(vpin) v(xdut.vcn) v(xdut.vgn)

.control
tran 10n 150u 0 20n

* settled levels over the last 4 us before the next step and before the end
* the last rise through half the sink current is the start, since a solver spike may cross earlier
meas tran started when i(vpin)=0.5u rise=last
meas tran settled_fall avg i(vpin) from=106u to=110u
meas tran settled_rise avg i(vpin) from=146u to=150u
meas tran vcn_fall avg v(xdut.vcn) from=106u to=110u
meas tran vcn_rise avg v(xdut.vcn) from=146u to=150u
meas tran vgn_fall avg v(xdut.vgn) from=106u to=110u
meas tran vgn_rise avg v(xdut.vgn) from=146u to=150u

let sink = i(vpin)
let vcn = v(xdut.vcn)
let vgn = v(xdut.vgn)
let in_fall = (time ge 70u) * (time lt 110u)
let in_rise = time ge 110u
let dev_fall = vecmax(abs(sink - settled_fall) * in_fall) / settled_fall * 100
let dev_rise = vecmax(abs(sink - settled_rise) * in_rise) / settled_rise * 100
let deviation_pct = max(dev_fall, dev_rise) + 0 * started

* settling is the last time SINK0 is outside 1% of the level it settles to
let out_fall = abs(sink - settled_fall) gt 0.01 * settled_fall
let out_rise = abs(sink - settled_rise) gt 0.01 * settled_rise
let settle_fall_us = abs(vecmax(out_fall * in_fall * (time - 70u))) * 1e6
let settle_rise_us = abs(vecmax(out_rise * in_rise * (time - 110u))) * 1e6
let settle_us = max(settle_fall_us, settle_rise_us)

let vcn_kick_mv = max(vecmax(abs(vcn - vcn_fall) * in_fall), vecmax(abs(vcn - vcn_rise) * in_rise)) * 1e3
let vgn_kick_mv = max(vecmax(abs(vgn - vgn_fall) * in_fall), vecmax(abs(vgn - vgn_rise) * in_rise)) * 1e3
print dev_fall
print dev_rise
print deviation_pct
print settle_fall_us
print settle_rise_us
print settle_us
print vcn_kick_mv
print vgn_kick_mv
.endc
.end

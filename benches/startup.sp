dentil startup: 10 us supply ramp, then EN low and raised again, code 16

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})
vip vdd vddip 0

* EN falls at 300 us and rises at 450 us, through a kit inverter with 100 ns edges
venable ctl 0 pwl(0 0 300u 0 300.1u {vdd} 450u {vdd} 450.1u 0)
rctl ctl a 1k
rlow low 0 1k
rhigh high vdd 1k
xien a 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xit0 high 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xit1 high 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xit2 high 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xit3 high 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xit4 low 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1

xdut vddip 0 en trim0 trim1 trim2 trim3 trim4 s0 s1 s2 s3 s4 s5 s6 s7 dentil

.include $ROOT/benches/columns.spice

xcol0 s0 vdd g0 column
xcol1 s1 vdd g1 column
xcol2 s2 vdd g2 column
xcol3 s3 vdd g3 column
xcol4 s4 vdd g4 column
xcol5 s5 vdd g5 column
xcol6 s6 vdd g6 column
xcol7 s7 vdd g7 column

.save i(vip) i(v.xcol0.vsense) i(v.xcol1.vsense) i(v.xcol2.vsense) i(v.xcol3.vsense) i(v.xcol4.vsense) i(v.xcol5.vsense) i(v.xcol6.vsense) i(v.xcol7.vsense)

.control
tran 0.1u 750u

* settling is the last time a sink is outside 2% of its value at the end of its phase
* first phase ends at 300 us; the restart phase runs from 450 us to 750 us
let ramp_us = 0
let enable_us = 0
let final_dev_pct = 0
let off_sink_na = 0
let sink = 0
while sink < 8
  let current = i(v.xcol{$&sink}.vsense)
  meas tran end_ramp find i(v.xcol{$&sink}.vsense) at=299u
  meas tran end_enable find i(v.xcol{$&sink}.vsense) at=749u
  meas tran off avg i(v.xcol{$&sink}.vsense) from=440u to=450u
  meas tran started when i(v.xcol{$&sink}.vsense)=0.5u rise=1
  let out_ramp = abs(current - end_ramp) gt 0.02 * abs(end_ramp)
  let out_enable = abs(current - end_enable) gt 0.02 * abs(end_enable)
  let last_ramp = vecmax(out_ramp * time * (time le 299u)) * 1e6
  let last_enable = vecmax(out_enable * (time - 450u) * (time ge 450u)) * 1e6
  * a sink that never reaches 0.5 uA fails the started measure, which voids the run
  let ramp_us = max(ramp_us, last_ramp) + 0 * started
  let enable_us = max(enable_us, last_enable)
  let final_dev_pct = max(final_dev_pct, abs(end_ramp - end_enable) / abs(end_enable) * 100)
  let off_sink_na = max(off_sink_na, abs(off) * 1e9)
  let sink = sink + 1
end
meas tran off_ip avg i(vip) from=440u to=450u
let off_idd_na = abs(off_ip) * 1e9
let settle_us = max(ramp_us, enable_us)
print ramp_us
print enable_us
print settle_us
print final_dev_pct
print off_sink_na
print off_idd_na
.endc
.end

dentil startup: 10 us supply ramp, EN low and raised again, then a short EN-low pulse, code 16

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})
vip vdd vddip 0

* EN low from 200 us to 350 us, and again from 500 us to 502 us, through a kit inverter with 100 ns edges
venable ctl 0 pwl(0 0 200u 0 200.1u {vdd} 350u {vdd} 350.1u 0 500u 0 500.1u {vdd} 502u {vdd} 502.1u 0)
rctl ctl a 1k
rlow low 0 1k
rhigh high vdd 1k
xien a 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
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

.save i(vip) i(v.xcol0.vsense) i(v.xcol1.vsense) i(v.xcol2.vsense) i(v.xcol3.vsense) i(v.xcol4.vsense) i(v.xcol5.vsense) i(v.xcol6.vsense) i(v.xcol7.vsense) v(vdd) v(en)

.control
tran 0.1u 650u

* curves for the datasheet plot
wrdata startup.dat v(vdd) v(en) i(v.xcol0.vsense)

* three phases: the ramp to 200 us, the restart from 350 us and the restart after the pulse from 502 us
* settling is the last time a sink is outside 2% of its value at the end of its phase
let ramp_us = 0
let enable_us = 0
let pulse_us = 0
let overshoot = 0
let final_dev_pct = 0
let off_sink_na = 0
let sink = 0
while sink < 8
  let current = i(v.xcol{$&sink}.vsense)
  meas tran end_ramp find i(v.xcol{$&sink}.vsense) at=199u
  meas tran end_enable find i(v.xcol{$&sink}.vsense) at=499u
  meas tran end_pulse find i(v.xcol{$&sink}.vsense) at=649u
  meas tran off avg i(v.xcol{$&sink}.vsense) from=340u to=350u
  meas tran peak_ramp max i(v.xcol{$&sink}.vsense) from=0 to=199u
  meas tran peak_enable max i(v.xcol{$&sink}.vsense) from=350u to=499u
  meas tran peak_pulse max i(v.xcol{$&sink}.vsense) from=502u to=649u
  * a sink that never reaches 0.5 uA in a phase fails its started measure, which voids the run
  meas tran started when i(v.xcol{$&sink}.vsense)=0.5u rise=1
  meas tran restarted when i(v.xcol{$&sink}.vsense)=0.5u rise=1 td=350u
  meas tran pulse_restarted when i(v.xcol{$&sink}.vsense)=0.5u rise=1 td=502u
  let out_ramp = abs(current - end_ramp) gt 0.02 * abs(end_ramp)
  let out_enable = abs(current - end_enable) gt 0.02 * abs(end_enable)
  let out_pulse = abs(current - end_pulse) gt 0.02 * abs(end_pulse)
  let last_ramp = vecmax(out_ramp * time * (time le 199u)) * 1e6
  let last_enable = vecmax(out_enable * (time - 350u) * (time ge 350u) * (time le 499u)) * 1e6
  let last_pulse = vecmax(out_pulse * (time - 502u) * (time ge 502u)) * 1e6
  let ramp_us = max(ramp_us, last_ramp) + 0 * started
  let enable_us = max(enable_us, last_enable) + 0 * restarted
  let pulse_us = max(pulse_us, last_pulse) + 0 * pulse_restarted
  let overshoot = max(overshoot, max(peak_ramp / end_ramp, max(peak_enable / end_enable, peak_pulse / end_pulse)))
  let final_dev_pct = max(final_dev_pct, abs(end_ramp - end_enable) / abs(end_enable) * 100)
  let off_sink_na = max(off_sink_na, abs(off) * 1e9)
  let sink = sink + 1
end
meas tran off_ip avg i(vip) from=340u to=350u
let off_idd_na = abs(off_ip) * 1e9
let settle_us = max(ramp_us, max(enable_us, pulse_us))

* the enable buffer's edge current in the first 0.5 us after each rise of EN is left out
meas tran idd_ramp max i(vip) from=0 to=199u
meas tran idd_enable max i(vip) from=350.5u to=499u
meas tran idd_pulse max i(vip) from=502.5u to=649u
let start_idd_ua = max(idd_ramp, max(idd_enable, idd_pulse)) * 1e6
print ramp_us
print enable_us
print pulse_us
print settle_us
print overshoot
print final_dev_pct
print off_sink_na
print off_idd_na
print start_idd_ua
.endc
.end

dentil standby: sinks switched off by STBY and woken, also after a start with STBY held high, code 16

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})
vip vdd vddip 0

* STBY high through the supply ramp until 50 us, for 0.5 us at 60 us, 2 us at 70 us, 20 us at 80 us, and from 110 us to 180 us
* EN low from 120 us to 140 us, so the IP also starts from EN with STBY high
* both through kit inverters with 5 ns edges
vstandby sb 0 pwl(0 0 50u 0 50.005u {vdd} 60u {vdd} 60.005u 0 60.5u 0 60.505u {vdd} 70u {vdd} 70.005u 0 72u 0 72.005u {vdd}
+ 80u {vdd} 80.005u 0 100u 0 100.005u {vdd} 110u {vdd} 110.005u 0 180u 0 180.005u {vdd})
venable eb 0 pwl(0 0 120u 0 120.005u {vdd} 140u {vdd} 140.005u 0)
rsb sb insb 1k
reb eb ineb 1k
rlow low 0 1k
rhigh high vdd 1k
xien ineb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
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

.save i(vip) i(vpin0) i(vpin1) i(vpin2) i(vpin3) i(vpin4) i(vpin5) i(vpin6) i(vpin7)

.control
* steps of 5 ns at most, because the wake's spike at the pin lasts tens of ns
tran 5n 195u
set raw = $curplot

* wakes after the start from the supply ramp, after 0.5 us, 2 us and 20 us of standby, and after the start from EN
* settled value of each, averaged over the last 4 us before the next event
let wakes = vector(5)
let wakes[0] = 50u
let wakes[1] = 60.5u
let wakes[2] = 72u
let wakes[3] = 100u
let wakes[4] = 180u
let ends = vector(5)
let ends[0] = 60u
let ends[1] = 70u
let ends[2] = 80u
let ends[3] = 110u
let ends[4] = 195u
let settled_all = vector(40)

let sink_na = 0
let start_sink_na = 0
let start_peak_na = 0
let wake_us = 0
let start_wake_us = 0
let sink = 0
while sink < 8
  let current = i(vpin{$&sink})
  let charge{$&sink} = integ(current)

  * standby from running, the last 2 us before the wake
  meas tran held avg i(vpin{$&sink}) from=98u to=100u
  let sink_na = max(sink_na, abs(held) * 1e9)

  * starts with STBY high, from the end of the ramp and from EN rising, each until its wake
  * the peak is the cascode source charging from the column as VCN comes up, the last 10 us show the sink itself
  meas tran ramp_off avg i(vpin{$&sink}) from=40u to=50u
  meas tran enable_off avg i(vpin{$&sink}) from=170u to=180u
  let start_sink_na = max(start_sink_na, max(abs(ramp_off), abs(enable_off)) * 1e9)
  meas tran ramp_top max i(vpin{$&sink}) from=12u to=50u
  meas tran ramp_bottom min i(vpin{$&sink}) from=12u to=50u
  meas tran enable_top max i(vpin{$&sink}) from=140u to=180u
  meas tran enable_bottom min i(vpin{$&sink}) from=140u to=180u
  let start_peak_na = max(start_peak_na, max(max(abs(ramp_top), abs(ramp_bottom)), max(abs(enable_top), abs(enable_bottom))) * 1e9)

  let wake = 0
  while wake < 5
    let from = wakes[wake]
    let to = ends[wake]
    let settle_from = to - 4u
    meas tran settled avg i(vpin{$&sink}) from=$&settle_from to=$&to
    let settled_all[sink * 5 + wake] = settled
    let outside = abs(current - settled) gt 0.01 * abs(settled)
    let last = vecmax(outside * (time - from) * (time ge from) * (time le to)) * 1e6
    if wake > 0 & wake < 4
      let wake_us = max(wake_us, last)
    else
      let start_wake_us = max(start_wake_us, last)
    end
    let wake = wake + 1
  end
  let sink = sink + 1
end

meas tran held_ip avg i(vip) from=98u to=100u
let idd_ua = abs(held_ip) * 1e6

* peaks after each wake from the pin charge over 5 ns steps. as the switches close, the solver puts
* single points of up to 20 times the sink current at the pin that carry almost no charge and move
* with the step, and runs with 0.5 ns steps show none of them.
linearize charge0 charge1 charge2 charge3 charge4 charge5 charge6 charge7
set lin = $curplot
let last_index = length(time) - 1
let head_index = last_index - 1
let overshoot = 0
let start_overshoot = 0
let sink = 0
while sink < 8
  let charge = charge{$&sink}
  let rate = (charge[1,$&last_index] - charge[0,$&head_index]) / 5n
  let wake = 0
  while wake < 5
    let first = floor({$raw}.wakes[wake] / 5n + 0.5)
    let final = floor({$raw}.ends[wake] / 5n + 0.5) - 1
    let peak = vecmax(rate[$&first,$&final]) / {$raw}.settled_all[sink * 5 + wake]
    if wake > 0 & wake < 4
      let overshoot = max(overshoot, peak)
    else
      let start_overshoot = max(start_overshoot, peak)
    end
    let wake = wake + 1
  end
  let sink = sink + 1
end
setplot $raw
let overshoot = {$lin}.overshoot
let start_overshoot = {$lin}.start_overshoot

print sink_na
print idd_ua
print wake_us
print overshoot
print start_sink_na
print start_peak_na
print start_wake_us
print start_overshoot
.endc
.end

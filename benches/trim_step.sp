dentil trim_step: trim code changed while the IP runs, every sink sensed at its pin

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/dentil_core.spice
.include $ROOT/ip/dentil.spice
.option num_threads=1 method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})
vip vdd vddip 0

* codes 15, 16, 15, 16, 24, 0, 31 and 0, changed at 60 us, after the start-up row's 50 us, and then every 10 us
* a set bit drives its kit inverter's input low, with 5 ns edges
.param t1=60u t2=70u t3=80u t4=90u t5=100u t6=110u t7=120u edge=5n
vb0 b0 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd})
vb3 b3 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd})
vb4 b4 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd})
rb0 b0 in0 1k
rb1 b0 in1 1k
rb2 b0 in2 1k
rb3 b3 in3 1k
rb4 b4 in4 1k
rlow low 0 1k
rhigh high vdd 1k
xien low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xisb high 0 0 vdd vdd stby sky130_fd_sc_hd__inv_1
xit0 in0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xit1 in1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xit2 in2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xit3 in3 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xit4 in4 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1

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

.control
* steps of 5 ns at most, because coarser steps smooth away the dip that a fast move of VGN leaves at the pins
tran 5n 130u

* settled value of each code, averaged over the last 2 us of its interval
let starts = vector(8)
let ends = vector(8)
let interval = 0
while interval < 8
  let starts[interval] = 50u + interval * 10u
  let ends[interval] = 60u + interval * 10u
  let interval = interval + 1
end

* every change of every sink: peak over the higher settled value, dip under the lower,
* and the last time outside 1% of the new settled value
* a sink that reverses counts as zero in the dip, so that the figure stays a magnitude
let overshoot = 0
let undershoot = 10
let settle_us = 0
let sink = 0
while sink < 8
  let current = i(vpin{$&sink})
  let settled = vector(8)
  let interval = 0
  while interval < 8
    let from = ends[interval] - 2u
    let to = ends[interval]
    meas tran level avg i(vpin{$&sink}) from=$&from to=$&to
    let settled[interval] = level
    let interval = interval + 1
  end
  let change = 1
  while change < 8
    let from = starts[change]
    let to = ends[change]
    meas tran peak max i(vpin{$&sink}) from=$&from to=$&to
    meas tran dip min i(vpin{$&sink}) from=$&from to=$&to
    let higher = max(settled[change - 1], settled[change])
    let lower = min(settled[change - 1], settled[change])
    let overshoot = max(overshoot, peak / higher)
    let undershoot = min(undershoot, max(dip, 0) / lower)
    let outside = abs(current - settled[change]) gt 0.01 * settled[change]
    let last = vecmax(outside * (time - from) * (time ge from) * (time le to)) * 1e6
    let settle_us = max(settle_us, last)
    let change = change + 1
  end
  let sink = sink + 1
end

print overshoot
print undershoot
print settle_us
.endc
.end

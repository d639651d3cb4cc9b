dentil startup_block: the schematic core and mirror started by the start-up cell from a 10 us supply ramp

.include $ROOT/ip/dentil_scm.spice
.include $ROOT/ip/dentil_mirror.spice
.option num_threads=1 method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})

* the feed of M1 reaches GMI through a sense source, so it reads I_C
xscm 0 vgp gmi gwi gsb vcs dentil_scm
xmirror vdd 0 vgp vcp feed gwi gsb vcs dentil_mirror
vcore feed gmi 0

* EN rides on the supply, so the start-up sees the ramp alone
xstartup vdd 0 vdd gmi vgp vcp vgn vcn stu dentil_startup

* VGN and VCN lines of the trim master and bank, held only by the start-up here
cgn vgn 0 1p
ccn vcn 0 1p

* a second core, kicked from 10 us to 20 us by switches that then open, sets the
* current that the start-up must bring its core to. Against the core's own final
* value, a sense that never lets go or leaks would go unseen.
xscmref 0 vgpref gmiref gwiref gsbref vcsref dentil_scm
xmirrorref vdd 0 vgpref vcpref feedref gwiref gsbref vcsref dentil_mirror
vref feedref gmiref 0
vkick kick 0 pwl(0 0 10u 0 10.1u 1 20u 1 20.1u 0)
skickgp vgpref 0 kick 0 kick_switch
skickcp vcpref 0 kick 0 kick_switch
.model kick_switch sw vt=0.5 vh=0.1 ron=500k roff=1e15

.save i(vcore) i(vref)

.control
tran 0.05u 100u 0 0.05u
meas tran core avg i(vcore) from=80u to=100u
meas tran reference avg i(vref) from=80u to=100u

* a core that never reaches half its current fails this measure, which voids the run
meas tran started when i(vcore)=0.5u rise=1
let outside = abs(i(vcore) - reference) gt 0.02 * abs(reference)
let settle_us = vecmax(outside * time) * 1e6 + 0 * started
let core_ua = core * 1e6
let core_error_pct = abs(core / reference - 1) * 100
print core_ua
print core_error_pct
print settle_us
.endc
.end

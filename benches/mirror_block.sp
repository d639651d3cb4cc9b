dentil_mirror block: branch currents of the PMOS mirror under the SCM cell and the start-up, from a 10 us supply ramp

.include $ROOT/ip/dentil_scm.spice
.include $ROOT/ip/dentil_startup.spice
.option num_threads=1 method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})

* every branch reaches the SCM cell through a sense source
xmirror vdd 0 vgp_feed vcp gmi_feed gwi_feed gsb_feed vcs_feed dentil_mirror
vref vgp_feed vgp 0
vmi gmi_feed gmi 0
vwi gwi_feed gwi 0
vsb gsb_feed gsb 0
vcs vcs_feed vcs 0
xscm 0 vgp gmi gwi gsb vcs dentil_scm

* EN rides on the supply, so the start-up sees the ramp alone
xstartup vdd 0 vdd gmi vgp vcp vgn vcn stu dentil_startup

* gate lines of the trim master and bank, held only by the start-up here
cgn vgn 0 1p
ccn vcn 0 1p

.save i(vref) i(vmi) i(vwi) i(vsb) i(vcs)

.control
tran 0.2u 80u
meas tran reference avg i(vref) from=60u to=80u
meas tran feed_mi avg i(vmi) from=60u to=80u
meas tran feed_wi avg i(vwi) from=60u to=80u
meas tran feed_sb avg i(vsb) from=60u to=80u
meas tran feed_cs avg i(vcs) from=60u to=80u
let core_ua = feed_mi * 1e6
let errors = vector(4)
let errors[0] = abs(feed_mi / reference - 1) * 100
let errors[1] = abs(feed_wi / reference - 1) * 100
let errors[2] = abs(feed_sb / reference - 1) * 100
let errors[3] = abs(feed_cs / reference - 1) * 100
let copy_error_pct = vecmax(errors)
print core_ua
print copy_error_pct
.endc
.end

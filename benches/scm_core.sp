dentil_scm core: the SCM cell under its PMOS mirror and start-up, from a 10 us supply ramp

.include $ROOT/ip/dentil_mirror.spice
.include $ROOT/ip/dentil_startup.spice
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

.save i(vcore)

.control
tran 0.2u 80u
meas tran core avg i(vcore) from=60u to=80u
let core_ua = core * 1e6
print core_ua
.endc
.end

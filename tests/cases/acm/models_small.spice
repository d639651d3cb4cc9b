* small model cards for the bin tests
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.model nshort_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 1E-6
+ wmax = 1E-4 binunit = 2
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8

.model nshort_model.1 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 1E-6
+ wmax = 1E-5 version = 4.5
+ binunit = 2 rsh = {swx_nrds}
+ tnom = 30 ute = -1.5 lute = 2E-6
+ wute = -1E-6 pute = 4E-12 kt1 = -0.3

.model nshort_model.2 nmos
+ level = 54 lmin = 2E-6 lmax = 4E-6 wmin = 1E-6
+ wmax = 1E-5 binunit = 2
+ tnom = 30 ute = -2.0 kt1 = -0.3

.model nshort_model.3 nmos
+ level = 54 lmin = 8E-6 lmax = 1.6E-5 wmin = 1E-6
+ wmax = 1E-5 binunit = 1
+ tnom = 30 ute = -1.0 lute = 2
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.model pshort_model.1 pmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 1E-6
+ wmax = 1E-4 binunit = 2
+ ute = {sw_ute_pfet}
.ends sky130_fd_pr__pfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.model pshort_model.1 pmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 1E-6
+ wmax = 1E-4 binunit = 2 ute = -1.1

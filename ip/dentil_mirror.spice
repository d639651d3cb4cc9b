.subckt dentil_mirror VDD VSS VGP VCP GMI GWI GSB VCS

* reference, diode at the cascode drain; 8 units of W 4 L 5 at I_C, moderate inversion
* L of 5 um, off the 4 um bin edge, for output resistance; V_SG near 1.1 V at ss 0 C
xpr0 PR VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr1 PR VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr2 PR VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr3 PR VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr4 PR VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr5 PR VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr6 PR VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr7 PR VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr0 VGP VCP PR VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr1 VGP VCP PR VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr2 VGP VCP PR VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr3 VGP VCP PR VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr4 VGP VCP PR VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr5 VGP VCP PR VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr6 VGP VCP PR VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr7 VGP VCP PR VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feed of the moderate-inversion scm top
xpmi0 PMI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmi1 PMI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmi2 PMI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmi3 PMI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmi4 PMI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmi5 PMI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmi6 PMI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmi7 PMI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmi0 GMI VCP PMI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmi1 GMI VCP PMI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmi2 GMI VCP PMI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmi3 GMI VCP PMI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmi4 GMI VCP PMI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmi5 GMI VCP PMI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmi6 GMI VCP PMI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmi7 GMI VCP PMI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feed of the weak-inversion scm top
xpwi0 PWI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwi1 PWI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwi2 PWI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwi3 PWI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwi4 PWI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwi5 PWI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwi6 PWI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwi7 PWI VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwi0 GWI VCP PWI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwi1 GWI VCP PWI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwi2 GWI VCP PWI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwi3 GWI VCP PWI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwi4 GWI VCP PWI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwi5 GWI VCP PWI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwi6 GWI VCP PWI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwi7 GWI VCP PWI VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feed of the sbs diode
xpsb0 PSB VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsb1 PSB VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsb2 PSB VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsb3 PSB VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsb4 PSB VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsb5 PSB VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsb6 PSB VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsb7 PSB VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsb0 GSB VCP PSB VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsb1 GSB VCP PSB VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsb2 GSB VCP PSB VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsb3 GSB VCP PSB VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsb4 GSB VCP PSB VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsb5 GSB VCP PSB VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsb6 GSB VCP PSB VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsb7 GSB VCP PSB VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feed of the sbs cascode bias
xpcs0 PCS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcs1 PCS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcs2 PCS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcs3 PCS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcs4 PCS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcs5 PCS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcs6 PCS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcs7 PCS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccs0 VCS VCP PCS VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccs1 VCS VCP PCS VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccs2 VCS VCP PCS VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccs3 VCS VCP PCS VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccs4 VCS VCP PCS VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccs5 VCS VCP PCS VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccs6 VCS VCP PCS VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccs7 VCS VCP PCS VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vcp bias, a diode of reduced aspect ratio that leaves 0.17 V across the mirror at ss 1.62 V 0 C
* and gives xncp1 95 mV of saturation margin, both about 0.1 V above vdsat
xpcp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=8 ad=1.015 as=1.015 pd=7.58 ps=7.58

* NMOS copy of I_C: three devices of M2's aspect ratio in series on GMI give a third of its ratio, and M2 carries 3 I_C in ACM
xncp1 VCP GMI NCP1 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=10 ad=1.247 as=1.247 pd=9.18 ps=9.18
xncp2 NCP1 GMI NCP2 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=10 ad=1.247 as=1.247 pd=9.18 ps=9.18
xncp3 NCP2 GMI VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=10 ad=1.247 as=1.247 pd=9.18 ps=9.18

.ends dentil_mirror

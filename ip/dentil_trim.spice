.subckt dentil_trim_unit VDD VGP VCP SW OUT
* core reference unit (mirror and cascode w=4 l=5), i_c/8, under a w=4 l=0.4 series switch
xm m VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc c VCP m VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs OUT SW c VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dentil_trim_unit

.subckt dentil_trim VDD VSS VGP VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VGN VCN

* unit copies, each named by its slot in the row of layout/dentil_trim.tcl
* a switch into VGN conducts near threshold with its well on VDD and drops 0.28 v to 0.39 v.
* every copy into VGN sees the same drop, and its cascode still keeps 0.26 v of saturation margin at ss 1.62 v.

* always on, 24 copies
xu1 VDD VGP VCP VSS VGN dentil_trim_unit
xu3 VDD VGP VCP VSS VGN dentil_trim_unit
xu6 VDD VGP VCP VSS VGN dentil_trim_unit
xu9 VDD VGP VCP VSS VGN dentil_trim_unit
xu11 VDD VGP VCP VSS VGN dentil_trim_unit
xu14 VDD VGP VCP VSS VGN dentil_trim_unit
xu16 VDD VGP VCP VSS VGN dentil_trim_unit
xu18 VDD VGP VCP VSS VGN dentil_trim_unit
xu21 VDD VGP VCP VSS VGN dentil_trim_unit
xu24 VDD VGP VCP VSS VGN dentil_trim_unit
xu26 VDD VGP VCP VSS VGN dentil_trim_unit
xu29 VDD VGP VCP VSS VGN dentil_trim_unit
xu31 VDD VGP VCP VSS VGN dentil_trim_unit
xu34 VDD VGP VCP VSS VGN dentil_trim_unit
xu36 VDD VGP VCP VSS VGN dentil_trim_unit
xu39 VDD VGP VCP VSS VGN dentil_trim_unit
xu42 VDD VGP VCP VSS VGN dentil_trim_unit
xu44 VDD VGP VCP VSS VGN dentil_trim_unit
xu46 VDD VGP VCP VSS VGN dentil_trim_unit
xu49 VDD VGP VCP VSS VGN dentil_trim_unit
xu51 VDD VGP VCP VSS VGN dentil_trim_unit
xu54 VDD VGP VCP VSS VGN dentil_trim_unit
xu57 VDD VGP VCP VSS VGN dentil_trim_unit
xu59 VDD VGP VCP VSS VGN dentil_trim_unit

* trim bit 0, one copy
xu30 VDD VGP VCP on0 VGN dentil_trim_unit

* trim bit 1, two copies
xu15 VDD VGP VCP on1 VGN dentil_trim_unit
xu45 VDD VGP VCP on1 VGN dentil_trim_unit

* trim bit 2, four copies
xu8 VDD VGP VCP on2 VGN dentil_trim_unit
xu23 VDD VGP VCP on2 VGN dentil_trim_unit
xu37 VDD VGP VCP on2 VGN dentil_trim_unit
xu52 VDD VGP VCP on2 VGN dentil_trim_unit

* trim bit 3, eight copies
xu4 VDD VGP VCP on3 VGN dentil_trim_unit
xu12 VDD VGP VCP on3 VGN dentil_trim_unit
xu19 VDD VGP VCP on3 VGN dentil_trim_unit
xu27 VDD VGP VCP on3 VGN dentil_trim_unit
xu33 VDD VGP VCP on3 VGN dentil_trim_unit
xu41 VDD VGP VCP on3 VGN dentil_trim_unit
xu48 VDD VGP VCP on3 VGN dentil_trim_unit
xu56 VDD VGP VCP on3 VGN dentil_trim_unit

* trim bit 4, sixteen copies
xu2 VDD VGP VCP on4 VGN dentil_trim_unit
xu5 VDD VGP VCP on4 VGN dentil_trim_unit
xu10 VDD VGP VCP on4 VGN dentil_trim_unit
xu13 VDD VGP VCP on4 VGN dentil_trim_unit
xu17 VDD VGP VCP on4 VGN dentil_trim_unit
xu20 VDD VGP VCP on4 VGN dentil_trim_unit
xu25 VDD VGP VCP on4 VGN dentil_trim_unit
xu28 VDD VGP VCP on4 VGN dentil_trim_unit
xu32 VDD VGP VCP on4 VGN dentil_trim_unit
xu35 VDD VGP VCP on4 VGN dentil_trim_unit
xu40 VDD VGP VCP on4 VGN dentil_trim_unit
xu43 VDD VGP VCP on4 VGN dentil_trim_unit
xu47 VDD VGP VCP on4 VGN dentil_trim_unit
xu50 VDD VGP VCP on4 VGN dentil_trim_unit
xu55 VDD VGP VCP on4 VGN dentil_trim_unit
xu58 VDD VGP VCP on4 VGN dentil_trim_unit

* cascode bias, sixteen copies into four equal diodes
* VCN sits about 0.22 v above VGN, so these switches drop only 79 mv to 147 mv over the corners.
* their cascode nodes stay within 8 mv of those of the copies into VGN, so the copy current is the same.
xu7 VDD VGP VCP VSS VCN dentil_trim_unit
xu22 VDD VGP VCP VSS VCN dentil_trim_unit
xu38 VDD VGP VCP VSS VCN dentil_trim_unit
xu53 VDD VGP VCP VSS VCN dentil_trim_unit
* 2 ua in all, so that VCN charges its 18 pf of line capacitors in about 5 us of the start-up
xb1 VDD VGP VCP VSS VCN dentil_trim_unit
xb2 VDD VGP VCP VSS VCN dentil_trim_unit
xb3 VDD VGP VCP VSS VCN dentil_trim_unit
xb4 VDD VGP VCP VSS VCN dentil_trim_unit
xb5 VDD VGP VCP VSS VCN dentil_trim_unit
xb6 VDD VGP VCP VSS VCN dentil_trim_unit
xb7 VDD VGP VCP VSS VCN dentil_trim_unit
xb8 VDD VGP VCP VSS VCN dentil_trim_unit
xb9 VDD VGP VCP VSS VCN dentil_trim_unit
xb10 VDD VGP VCP VSS VCN dentil_trim_unit
xb11 VDD VGP VCP VSS VCN dentil_trim_unit
xb12 VDD VGP VCP VSS VCN dentil_trim_unit
* each w=0.9 l=20 runs in strong inversion at 0.5 ua and holds the sinks at vds 0.21 v to 0.27 v over codes and corners
xdn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn2 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn3 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn4 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38

* switch drivers, long channels for low leakage as the code is static
xip0 on0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin0 on0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xip1 on1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin1 on1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xip2 on2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin2 on2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xip3 on3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin3 on3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xip4 on4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin4 on4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* master, five bank sink cells with their cascode drains on VGN
* a sink copies one cell, so it carries (24 + code)/40 of i_c
xmnm0 n0 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcnm0 VGN VCN n0 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmnm1 n1 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcnm1 VGN VCN n1 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmnm2 n2 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcnm2 VGN VCN n2 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmnm3 n3 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcnm3 VGN VCN n3 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmnm4 n4 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcnm4 VGN VCN n4 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58

.ends dentil_trim

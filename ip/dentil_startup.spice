.subckt dentil_startup VDD VSS EN GMI VGP VCP VGN VCN STU

* enable buffer, long channels for low leakage
xien ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipn ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xien2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipn2 ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26

* weak pull-up, five W 0.55 L 20 in series, 74 nA (ss) to 204 nA (ff)
* W 0.42 is avoided because its bin has a negative pclm at ss and ngspice refuses it
xpu1 PU1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu2 PU2 ENB PU1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu3 PU3 ENB PU2 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu4 PU4 ENB PU3 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu5 STU ENB PU4 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* start-up diode, STU mirrors the pull-up current into the injectors
xsd STU STU VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense, 2.4 uA to 3.5 uA at I_C, takes the pull-up current once the core carries 3% to 6% of I_C
* one short device, because a stack of long ones has floating middle nodes that the
* simulator's charge partition lifts above STU as GMI rises, which holds the sense off
xsn STU GMI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* metered injectors, 0.7 uA (ss) to 2 uA (ff) on VGP with the core off, twice that on VCP
* they fade as the sense takes the pull-up current, so VGP never runs far below its settled level.
* VCP must lead VGP, because cascodes that lag starve the mirror and the core overshoots when they catch up.
xinj1 VGP STU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinj2 VCP STU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VGN hold, released once VCN is within about 90 mV of its settled level
* with VCN low the master's cascode starves, VGN runs high and every sink overshoots when VCN recovers.
* xhn matches one of the four VCN diodes of the trim block at a fifth of its current, xhf latches the release.
xhp HLD VGP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhn HLD VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
xhf HLD VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold VGN HLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down, EN low holds STU, GMI, VGN and VCN at VSS and VGP, VCP and HLD at VDD
xoff1 STU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff2 VGN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff3 VGP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff4 VCP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff5 VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff6 GMI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff7 HLD ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dentil_startup

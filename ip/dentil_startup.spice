.subckt dentil_startup VDD VSS EN GMI VGP VCP VGN STU

* enable buffer, long channels for low leakage
xien ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipn ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xien2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipn2 ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26

* weak pull-up, fourteen W 0.55 L 20 in series, 26 nA to 72 nA over the corners, a fourteenth of the sense current or less
* W 0.42 is avoided because its bin has a negative pclm at ss and ngspice refuses it
xpu1 PU1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu2 PU2 ENB PU1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu3 PU3 ENB PU2 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu4 PU4 ENB PU3 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu5 PU5 ENB PU4 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu6 PU6 ENB PU5 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu7 PU7 ENB PU6 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu8 PU8 ENB PU7 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu9 PU9 ENB PU8 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu10 PU10 ENB PU9 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu11 PU11 ENB PU10 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu12 PU12 ENB PU11 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu13 PU13 ENB PU12 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpu14 STU ENB PU13 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* sense, an NMOS copy of I_C (three M2 devices in series on GMI) pulls STU low once the core runs
xsn1 STU GMI SN1 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=10 ad=1.247 as=1.247 pd=9.18 ps=9.18
xsn2 SN1 GMI SN2 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=10 ad=1.247 as=1.247 pd=9.18 ps=9.18
xsn3 SN2 GMI VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=10 ad=1.247 as=1.247 pd=9.18 ps=9.18

* injectors on VGP and VCP, long enough to keep leakage below 0.1% of I_C at ff 85 C
xinj1 VGP STU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinj2 VCP STU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down, EN low holds STU and VGN at VSS and VGP and VCP at VDD
xoff1 STU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff2 VGN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff3 VGP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff4 VCP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dentil_startup

.subckt dentil_bank VSS VGN VCN SINK0 SINK1 SINK2 SINK3 SINK4 SINK5 SINK6 SINK7

* column sinks
* sink w=9 l=18 at i_f near 7 (gm/i near 14 /v) with 162 um2 of gate, for a pair sigma near 0.55 %
* cascode w=9 l=5 in moderate inversion, holding the current within 0.1 % down to 0.3 v at ss 0 c
xmn0 n0 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcn0 SINK0 VCN n0 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn1 n1 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcn1 SINK1 VCN n1 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn2 n2 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcn2 SINK2 VCN n2 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn3 n3 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcn3 SINK3 VCN n3 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn4 n4 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcn4 SINK4 VCN n4 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn5 n5 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcn5 SINK5 VCN n5 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn6 n6 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcn6 SINK6 VCN n6 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn7 n7 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcn7 SINK7 VCN n7 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* wire estimate, 80 um of metal 2 or 3 past eight columns at 0.1 ff/um
cw0 VGN VSS 8f
cw1 VCN VSS 8f

.ends dentil_bank

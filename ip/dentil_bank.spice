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

* gate line capacitors, one of each beside every sink, with the channel on VSS to keep supply ripple off the lines
* seven columns falling below 0.4 v take their sinks out of saturation, and their gates then draw about 50 fc from VGN.
* 87 pf keeps that dip near 0.6 mv, under 0.8 % of the eighth sink at ss 0 c where the settling band is 1 %.
* nmos in inversion is used because VGN holds these channels at the sinks' own inversion level at every corner
* (10.7 pf to 11.0 pf each), and it takes 13 % (ff) to 35 % (ss) less charge at start-up than an accumulation-mode pfet.
xdg0 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdg1 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdg2 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdg3 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdg4 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdg5 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdg6 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdg7 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
* the seven cascodes return their channel charge to VCN as their columns rise again, and 18 pf holds that kick
* near 13 mv (the eighth sink 2.6 % high at ss 0 c) while VCN still charges in about 5 us at start-up
xdc0 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc1 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc2 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc3 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc4 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc5 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc6 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc7 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58

* wire estimate, 80 um of metal 2 or 3 past eight columns at 0.1 ff/um
cw0 VGN VSS 8f
cw1 VCN VSS 8f

.ends dentil_bank

.subckt dentil_bank VDD VSS VGN VCN STBY SINK0 SINK1 SINK2 SINK3 SINK4 SINK5 SINK6 SINK7

* column sinks
* sink w=9 l=18 at i_f near 7 (gm/i near 14 /v) with 162 um2 of gate, for a pair sigma near 0.55 %
* cascode w=9 l=5 in moderate inversion, holding the current within 0.1 % down to 0.3 v at ss 0 c
* drain switch w=1 l=0.5, about 3 kohm, so 3 mv off the sink's 0.22 v
* source switch w=8 l=0.15, about 100 ohm, so 0.2 % of degeneration. l=0.15 leaks least (4.5 pa at ff 85 c, 26 pa at l=0.5)
* in standby both ends of the sink are tied to HOLD and the cascode source to VCN, so the state at the wake
* is the same after any length of standby or a start with STBY high, and leakage cannot move it.
* the sink's channel at HOLD carries the charge that it carries when running, so its gate barely moves at the wake.
* the cascode source at VCN turns the cascode fully off and holds the charge that the sink's drain draws at the wake.
xmn0 d0 GN0 s0 VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw0 n0 SON d0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss0 s0 SON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtd0 d0 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts0 s0 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc0 n0 TIE VCN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn0 SINK0 VCN n0 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn1 d1 GN1 s1 VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw1 n1 SON d1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss1 s1 SON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtd1 d1 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts1 s1 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc1 n1 TIE VCN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn1 SINK1 VCN n1 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn2 d2 GN2 s2 VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw2 n2 SON d2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss2 s2 SON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtd2 d2 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts2 s2 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc2 n2 TIE VCN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn2 SINK2 VCN n2 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn3 d3 GN3 s3 VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw3 n3 SON d3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss3 s3 SON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtd3 d3 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts3 s3 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc3 n3 TIE VCN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn3 SINK3 VCN n3 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn4 d4 GN4 s4 VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw4 n4 SON d4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss4 s4 SON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtd4 d4 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts4 s4 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc4 n4 TIE VCN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn4 SINK4 VCN n4 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn5 d5 GN5 s5 VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw5 n5 SON d5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss5 s5 SON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtd5 d5 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts5 s5 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc5 n5 TIE VCN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn5 SINK5 VCN n5 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn6 d6 GN6 s6 VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw6 n6 SON d6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss6 s6 SON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtd6 d6 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts6 s6 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc6 n6 TIE VCN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn6 SINK6 VCN n6 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn7 d7 GN7 s7 VSS sky130_fd_pr__nfet_01v8 w=9 l=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw7 n7 SON d7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss7 s7 SON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtd7 d7 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts7 s7 TIE HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc7 n7 TIE VCN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn7 SINK7 VCN n7 VSS sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* standby switch drive
* the pull-up is limited by w=0.55 l=1. at l=2 to l=4 the cascode rings as it turns on, and a sink peaks at
* 1.14 to 1.23 times its current at ss 0 c. the rise is still slow against the spike at the pin
* but fast against the 0.5 us of the gate filters. the fall stays fast so that both ends open at once.
* the pfet is l=0.5 because at l=0.15 it leaks 28 na at ff 85 c with STBY high.
xsp SON STBY SLOW VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl SLOW VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsn SON STBY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tie drive, two stages after STBY, so the ties close after the switches open and open before SON rises
xrp RUN STBY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn RUN STBY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp TIE RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn TIE RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold line, a replica sink of w=32 split 27.75 over 8.25 under its own cascode, about 1.6 ua
* a channel tied at one level carries a running sink's charge at 66.5 mv at 0 c, 71 mv at 27 c
* and 81 mv at 85 c, nearly whatever the process and supply. the split node of a replica of l=36
* follows that within about 1 mv, where the first replica of l=18 read 7 mv high at 85 c.
* w=32 holds HOLD stiff enough that the eight sinks' drains, tied to it as standby begins, have
* let go of it by the end of 0.5 us of standby. its gate, about 6 pf, is counted in VGN's capacitance.
xrc VDD VCN RT VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xru RT VGN HOLD VSS sky130_fd_pr__nfet_01v8 w=32 l=8.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrl0 HOLD VGN RL VSS sky130_fd_pr__nfet_01v8 w=32 l=13.875 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrl1 RL VGN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=13.875 ad=9.28 as=9.28 pd=64.58 ps=64.58

* sink gate filters, w=0.42 l=12 of 0.21 mohm (ff) to 0.66 mohm (ss) against each sink's own gate
* a column pulled below 0.4 v takes its sink out of saturation, and that sink's gate then draws its
* share of about 50 fc. the filter makes that charge reach VGN over a microsecond, where the master
* absorbs it, and keeps what is left of it off the other sinks. a plain capacitor on VGN would need
* about 90 pf for the same, and the trim code would then take 7 us to 9 us to settle.
xrg0 VGN VRG GN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg1 VGN VRG GN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg2 VGN VRG GN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg3 VGN VRG GN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg4 VGN VRG GN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg5 VGN VRG GN5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg6 VGN VRG GN6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg7 VGN VRG GN7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42

* filter gate line, VDD through three long pfets in series into 1.7 pf, a corner near 40 khz
* one pfet alone put the corner near 100 khz, and VRG then carried the supply ripple into the sink gates
* through the filters' gate capacitance. a keep-alive that held VRG at VDD by 1 na slewed at 0.6 mv/us,
* so after a brown-out or on a slow ramp the filters stayed weak and the sinks took hundreds of us to return
xrf0 VRG VSS RF1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xrf1 RF1 VSS RF2 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xrf2 RF2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* line capacitor, 1.7 pf
xcf VSS VRG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VGN capacitor, 5 pf, with the hold replica's gate about 11 pf, which cuts the part of the
* row-change dip that the filters pass while a code change still settles well inside 5 us
xdg VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=20 ad=10.15 as=10.15 pd=70.58 ps=70.58

* the seven cascodes return their channel charge to VCN as their columns rise again, and 18 pf holds that kick
* near 12 mv (the eighth sink 2.7 % high at ss 0 c) while VCN still charges in about 5 us at start-up
xdc0 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc1 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc2 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc3 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc4 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc5 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc6 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdc7 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends dentil_bank

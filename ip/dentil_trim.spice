.subckt dentil_trim VDD VSS VGP VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VGN VCN

* always-on copies
* core reference unit (mirror and cascode w=4 l=5), i_c/8 each
* one w=4 l=0.4 series switch per copy, held on here, so every copy sees the same drop
* the switches conduct near threshold with their well on VDD and drop 0.28 v to 0.39 v.
* the pmos cascode above them still keeps 0.26 v of saturation margin at ss 1.62 v.
xmpa0 ma0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa0 ca0 VCP ma0 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa0 VGN VSS ca0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa1 ma1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa1 ca1 VCP ma1 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa1 VGN VSS ca1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa2 ma2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa2 ca2 VCP ma2 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa2 VGN VSS ca2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa3 ma3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa3 ca3 VCP ma3 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa3 VGN VSS ca3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa4 ma4 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa4 ca4 VCP ma4 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa4 VGN VSS ca4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa5 ma5 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa5 ca5 VCP ma5 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa5 VGN VSS ca5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa6 ma6 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa6 ca6 VCP ma6 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa6 VGN VSS ca6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa7 ma7 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa7 ca7 VCP ma7 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa7 VGN VSS ca7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa8 ma8 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa8 ca8 VCP ma8 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa8 VGN VSS ca8 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa9 ma9 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa9 ca9 VCP ma9 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa9 VGN VSS ca9 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa10 ma10 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa10 ca10 VCP ma10 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa10 VGN VSS ca10 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa11 ma11 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa11 ca11 VCP ma11 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa11 VGN VSS ca11 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa12 ma12 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa12 ca12 VCP ma12 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa12 VGN VSS ca12 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa13 ma13 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa13 ca13 VCP ma13 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa13 VGN VSS ca13 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa14 ma14 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa14 ca14 VCP ma14 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa14 VGN VSS ca14 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa15 ma15 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa15 ca15 VCP ma15 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa15 VGN VSS ca15 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa16 ma16 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa16 ca16 VCP ma16 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa16 VGN VSS ca16 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa17 ma17 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa17 ca17 VCP ma17 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa17 VGN VSS ca17 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa18 ma18 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa18 ca18 VCP ma18 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa18 VGN VSS ca18 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa19 ma19 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa19 ca19 VCP ma19 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa19 VGN VSS ca19 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa20 ma20 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa20 ca20 VCP ma20 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa20 VGN VSS ca20 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa21 ma21 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa21 ca21 VCP ma21 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa21 VGN VSS ca21 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa22 ma22 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa22 ca22 VCP ma22 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa22 VGN VSS ca22 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa23 ma23 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa23 ca23 VCP ma23 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspa23 VGN VSS ca23 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim bit 0, one copy
xmpt0_0 mt0_0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt0_0 ct0_0 VCP mt0_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt0_0 VGN on0 ct0_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim bit 1, two copies
xmpt1_0 mt1_0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt1_0 ct1_0 VCP mt1_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt1_0 VGN on1 ct1_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt1_1 mt1_1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt1_1 ct1_1 VCP mt1_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt1_1 VGN on1 ct1_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim bit 2, four copies
xmpt2_0 mt2_0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt2_0 ct2_0 VCP mt2_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt2_0 VGN on2 ct2_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt2_1 mt2_1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt2_1 ct2_1 VCP mt2_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt2_1 VGN on2 ct2_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt2_2 mt2_2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt2_2 ct2_2 VCP mt2_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt2_2 VGN on2 ct2_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt2_3 mt2_3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt2_3 ct2_3 VCP mt2_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt2_3 VGN on2 ct2_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim bit 3, eight copies
xmpt3_0 mt3_0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt3_0 ct3_0 VCP mt3_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt3_0 VGN on3 ct3_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt3_1 mt3_1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt3_1 ct3_1 VCP mt3_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt3_1 VGN on3 ct3_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt3_2 mt3_2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt3_2 ct3_2 VCP mt3_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt3_2 VGN on3 ct3_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt3_3 mt3_3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt3_3 ct3_3 VCP mt3_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt3_3 VGN on3 ct3_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt3_4 mt3_4 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt3_4 ct3_4 VCP mt3_4 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt3_4 VGN on3 ct3_4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt3_5 mt3_5 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt3_5 ct3_5 VCP mt3_5 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt3_5 VGN on3 ct3_5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt3_6 mt3_6 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt3_6 ct3_6 VCP mt3_6 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt3_6 VGN on3 ct3_6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt3_7 mt3_7 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt3_7 ct3_7 VCP mt3_7 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt3_7 VGN on3 ct3_7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim bit 4, sixteen copies
xmpt4_0 mt4_0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_0 ct4_0 VCP mt4_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_0 VGN on4 ct4_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_1 mt4_1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_1 ct4_1 VCP mt4_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_1 VGN on4 ct4_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_2 mt4_2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_2 ct4_2 VCP mt4_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_2 VGN on4 ct4_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_3 mt4_3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_3 ct4_3 VCP mt4_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_3 VGN on4 ct4_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_4 mt4_4 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_4 ct4_4 VCP mt4_4 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_4 VGN on4 ct4_4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_5 mt4_5 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_5 ct4_5 VCP mt4_5 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_5 VGN on4 ct4_5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_6 mt4_6 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_6 ct4_6 VCP mt4_6 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_6 VGN on4 ct4_6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_7 mt4_7 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_7 ct4_7 VCP mt4_7 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_7 VGN on4 ct4_7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_8 mt4_8 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_8 ct4_8 VCP mt4_8 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_8 VGN on4 ct4_8 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_9 mt4_9 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_9 ct4_9 VCP mt4_9 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_9 VGN on4 ct4_9 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_10 mt4_10 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_10 ct4_10 VCP mt4_10 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_10 VGN on4 ct4_10 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_11 mt4_11 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_11 ct4_11 VCP mt4_11 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_11 VGN on4 ct4_11 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_12 mt4_12 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_12 ct4_12 VCP mt4_12 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_12 VGN on4 ct4_12 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_13 mt4_13 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_13 ct4_13 VCP mt4_13 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_13 VGN on4 ct4_13 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_14 mt4_14 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_14 ct4_14 VCP mt4_14 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_14 VGN on4 ct4_14 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4_15 mt4_15 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpt4_15 ct4_15 VCP mt4_15 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspt4_15 VGN on4 ct4_15 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* cascode bias, four copies into one diode
* w=0.9 l=20 runs in strong inversion at 0.5 ua and holds the sinks at vds 0.21 v to 0.27 v over codes and corners
xmpb0 mb0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb0 cb0 VCP mb0 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspb0 VCN VSS cb0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb1 mb1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb1 cb1 VCP mb1 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspb1 VCN VSS cb1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb2 mb2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb2 cb2 VCP mb2 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspb2 VCN VSS cb2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb3 mb3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb3 cb3 VCP mb3 VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspb3 VCN VSS cb3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38

.ends dentil_trim

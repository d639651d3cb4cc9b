.subckt dentil_trim_unit VDD VSS VGP VCP FEED DUMP OUT
* core reference unit (mirror and cascode w=4 l=5), i_c/8, steered by two w=4 l=0.4 switches into OUT or into VSS
xm m VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc c VCP m VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs OUT FEED c VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd VSS DUMP c VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dentil_trim_unit

.subckt dentil_trim VDD VSS VGP VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VGN VCN

* unit copies, named by their row (a upper, b lower) and their column from the left in the drawn cell
* a switch into VGN conducts near threshold with its well on VDD and drops 0.28 v to 0.39 v.
* every copy into VGN sees the same drop, and its cascode still keeps 0.26 v of saturation margin at ss 1.62 v.
* a switched copy whose bit is clear keeps its current flowing into VSS, so its mirror and cascode never leave saturation.
* both switches run saturated, so the cascode drain sits 7 mv to 8 mv lower into VSS than into VGN (schematic, three corners).

* always on, 24 copies, dump switch held off
xua02 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua06 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua11 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua13 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua16 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua19 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua21 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua24 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua27 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua29 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua34 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xua38 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub02 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub06 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub11 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub13 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub16 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub19 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub21 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub24 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub27 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub29 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub34 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit
xub38 VDD VSS VGP VCP VSS VDD VGN dentil_trim_unit

* trim bit 0, one copy
xua20 VDD VSS VGP VCP gfeed0 gdump0 VGN dentil_trim_unit

* trim bit 1, two copies
xua30 VDD VSS VGP VCP gfeed1 gdump1 VGN dentil_trim_unit
xub10 VDD VSS VGP VCP gfeed1 gdump1 VGN dentil_trim_unit

* trim bit 2, four copies
xua09 VDD VSS VGP VCP gfeed2 gdump2 VGN dentil_trim_unit
xua31 VDD VSS VGP VCP gfeed2 gdump2 VGN dentil_trim_unit
xub09 VDD VSS VGP VCP gfeed2 gdump2 VGN dentil_trim_unit
xub31 VDD VSS VGP VCP gfeed2 gdump2 VGN dentil_trim_unit

* trim bit 3, eight copies
xua05 VDD VSS VGP VCP gfeed3 gdump3 VGN dentil_trim_unit
xua15 VDD VSS VGP VCP gfeed3 gdump3 VGN dentil_trim_unit
xua25 VDD VSS VGP VCP gfeed3 gdump3 VGN dentil_trim_unit
xua35 VDD VSS VGP VCP gfeed3 gdump3 VGN dentil_trim_unit
xub05 VDD VSS VGP VCP gfeed3 gdump3 VGN dentil_trim_unit
xub15 VDD VSS VGP VCP gfeed3 gdump3 VGN dentil_trim_unit
xub25 VDD VSS VGP VCP gfeed3 gdump3 VGN dentil_trim_unit
xub35 VDD VSS VGP VCP gfeed3 gdump3 VGN dentil_trim_unit

* trim bit 4, sixteen copies
xua04 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xua08 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xua14 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xua18 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xua22 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xua26 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xua32 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xua36 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xub04 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xub08 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xub14 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xub18 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xub22 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xub26 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xub32 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit
xub36 VDD VSS VGP VCP gfeed4 gdump4 VGN dentil_trim_unit

* cascode bias, sixteen copies into four equal diodes
* VCN sits about 0.22 v above VGN, so these switches drop only 79 mv to 147 mv over the corners.
* their cascode nodes stay within 8 mv of those of the copies into VGN, so the copy current is the same.
* 2 ua in all, so that VCN charges its 18 pf of line capacitors in about 5 us of the start-up
xua03 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xua07 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xua12 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xua17 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xua23 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xua28 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xua33 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xua37 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xub03 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xub07 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xub12 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xub17 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xub23 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xub28 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xub33 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
xub37 VDD VSS VGP VCP VSS VDD VCN dentil_trim_unit
* each w=0.9 l=20 runs in strong inversion at 0.5 ua and holds the sinks at vds 0.21 v to 0.27 v over codes and corners
xdn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn2 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn3 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn4 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38

* slew bias, one unit current (i_c/8) into an nfet diode, mirrored into a pfet diode eight times the width of a bit 0 pull-up
xbiasp slewn VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasn slewn slewn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbiasm slewp slewn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbiasq slewp slewp VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* switch drivers, one set a bit
* two cross-coupled nor gates never raise both switch gates of a unit, so the new path is made before the old one is broken.
* each nor output is starved at its own node: the fall (make) sinks i_c/8 and the rise (break) sources i_c/64 for each unit,
* with l=2 starve widths scaled to the bit, so every bit moves its units in step and the master current changes over about 1 us.
* a step of VGN in one edge would dip every sink at its pin through the charge partition of its gate.
* the hold to VSS is an unstarved nfet, so a conducting switch gate stays at VSS while the other side moves.

* bit 0, 1 unit
xip0 trimb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin0 trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xfeedp0a feedp0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedp0b feedq0 gdump0 feedp0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedup0 gfeed0 slewp feedq0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeeddown0 gfeed0 slewn feedn0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfeedn0a feedn0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedn0b gfeed0 gdump0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp0a dumpp0 trimb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp0b dumpq0 gfeed0 dumpp0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpup0 gdump0 slewp dumpq0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpdown0 gdump0 slewn dumpn0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdumpn0a dumpn0 trimb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpn0b gdump0 gfeed0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
xip1 trimb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin1 trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xfeedp1a feedp1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedp1b feedq1 gdump1 feedp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedup1 gfeed1 slewp feedq1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfeeddown1 gfeed1 slewn feedn1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfeedn1a feedn1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedn1b gfeed1 gdump1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp1a dumpp1 trimb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp1b dumpq1 gfeed1 dumpp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpup1 gdump1 slewp dumpq1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdumpdown1 gdump1 slewn dumpn1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdumpn1a dumpn1 trimb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpn1b gdump1 gfeed1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
xip2 trimb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin2 trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xfeedp2a feedp2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedp2b feedq2 gdump2 feedp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedup2 gfeed2 slewp feedq2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfeeddown2 gfeed2 slewn feedn2 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xfeedn2a feedn2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedn2b gfeed2 gdump2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp2a dumpp2 trimb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp2b dumpq2 gfeed2 dumpp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpup2 gdump2 slewp dumpq2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdumpdown2 gdump2 slewn dumpn2 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdumpn2a dumpn2 trimb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpn2b gdump2 gfeed2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units
xip3 trimb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin3 trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xfeedp3a feedp3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedp3b feedq3 gdump3 feedp3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedup3 gfeed3 slewp feedq3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xfeeddown3 gfeed3 slewn feedn3 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=2 ad=1.949 as=1.949 pd=14.02 ps=14.02
xfeedn3a feedn3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedn3b gfeed3 gdump3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp3a dumpp3 trimb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp3b dumpq3 gfeed3 dumpp3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpup3 gdump3 slewp dumpq3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdumpdown3 gdump3 slewn dumpn3 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=2 ad=1.949 as=1.949 pd=14.02 ps=14.02
xdumpn3a dumpn3 trimb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpn3b gdump3 gfeed3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, 16 units
xip4 trimb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin4 trimb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xfeedp4a feedp4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedp4b feedq4 gdump4 feedp4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedup4 gfeed4 slewp feedq4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=2 ad=1.949 as=1.949 pd=14.02 ps=14.02
xfeeddown4 gfeed4 slewn feedn4 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=2 ad=3.898 as=3.898 pd=27.46 ps=27.46
xfeedn4a feedn4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedn4b gfeed4 gdump4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp4a dumpp4 trimb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp4b dumpq4 gfeed4 dumpp4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpup4 gdump4 slewp dumpq4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=2 ad=1.949 as=1.949 pd=14.02 ps=14.02
xdumpdown4 gdump4 slewn dumpn4 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=2 ad=3.898 as=3.898 pd=27.46 ps=27.46
xdumpn4a dumpn4 trimb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpn4b gdump4 gfeed4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

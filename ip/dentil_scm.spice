* sizes from the ACM equations with I_SH, n and V_T0 of nfet_01v8 (acm bench, 27 C: I_SH near 290 nA, n near 1.44)
* I_C = 1.0 uA; unit U is W 8 L 3 (bin 3, L 2 to 4 um, W 7 um and over)

.subckt dentil_scm VSS VGP GMI GWI GSB VCS

* moderate-inversion scm, M1 over M2, equal aspect ratio 0.43, i_f1 near 8 at I_C
* M2 carries 2 I_C, so its middle node XMI sits near 3 phi_t; both in bin 17 (W 3 to 5, L over 8)
* each is two parallel units of W 4.3 L 20 for the cross-coupled layout, L doubled to keep the ratio and the bin
xm1a GMI GMI XMI VSS sky130_fd_pr__nfet_01v8 w=4.3 l=20 ad=1.247 as=1.247 pd=9.18 ps=9.18
xm1b GMI GMI XMI VSS sky130_fd_pr__nfet_01v8 w=4.3 l=20 ad=1.247 as=1.247 pd=9.18 ps=9.18
xm2a XMI GMI VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=20 ad=1.247 as=1.247 pd=9.18 ps=9.18
xm2b XMI GMI VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=20 ad=1.247 as=1.247 pd=9.18 ps=9.18

* weak-inversion scm, M3 = 13 U over M4 = 2 U, i_f3 near 0.1
* S3/S4 = 6.5 solved for a crossing of the two middle-node curves at I_C; equal ratios have none
xm3a GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3c GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3d GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3e GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3f GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3g GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3h GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3i GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3j GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3k GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3l GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3m GWI GWI XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4a XWI GWI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4b XWI GWI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sbs pair, 4 U each, i_f near 0.3 so weak inversion; 1 mV of offset moves I_C by about 3%
* MSA over the weak-inversion node is the diode, MSB over the moderate-inversion node drives VGP
xmsa1 DA GSB XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsa2 DA GSB XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsa3 DA GSB XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsa4 DA GSB XWI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsb1 DB GSB XMI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsb2 DB GSB XMI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsb3 DB GSB XMI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsb4 DB GSB XMI VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* matched sbs cascodes, 2 U each, weak inversion to fit under VGP at ss 0 C 1.62 V
* without them VGP follows VDD into the drain of MSB and I_C moves 4% to 7% over the supply range
xmca1 GSB VCS DA VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmca2 GSB VCS DA VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcb1 VGP VCS DB VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcb2 VGP VCS DB VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias diode, S 0.1 at I_C (i_f near 35), holds DA and DB near phi_t (F(35) - F(0.2)), about 0.21 V
xmcs VCS VCS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends dentil_scm

* column loads shared by the benches
* sense current, line resistance and capacitance, pixel source follower
.subckt column sink vdd gate
vsense line sink 0
cnear sink 0 1p
rline line far 5k
cfar far 0 1p
xsf vdd gate far 0 sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends column

* pixel gates span 1.3 V to VDD and follow the supply
bg0 g0 0 v = min(v(vdd), 1.3)
bg1 g1 0 v = min(v(vdd), 1.3 + 1/7 * max(v(vdd) - 1.3, 0))
bg2 g2 0 v = min(v(vdd), 1.3 + 2/7 * max(v(vdd) - 1.3, 0))
bg3 g3 0 v = min(v(vdd), 1.3 + 3/7 * max(v(vdd) - 1.3, 0))
bg4 g4 0 v = min(v(vdd), 1.3 + 4/7 * max(v(vdd) - 1.3, 0))
bg5 g5 0 v = min(v(vdd), 1.3 + 5/7 * max(v(vdd) - 1.3, 0))
bg6 g6 0 v = min(v(vdd), 1.3 + 6/7 * max(v(vdd) - 1.3, 0))
bg7 g7 0 v = v(vdd)

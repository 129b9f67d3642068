* cero_cell: current-fed differential delay cell with back-to-back latch
.subckt cero_cell in inb out outb vbiasn vbiasp pfeed_off en_r en_rb vdd vss

* Input devices sit at the rails and the feed and latch pair beside the output. The other order
* gave periods that wandered from one cycle to the next (design note on the stack order).
* pfeed_off opens the pfet feeds at the low codes, where a minimum pfet leaks more than the nfet
* feed carries (design note on the fast corner); the latch pfet stays on its input device.

* outb half, driven by in
xm1a  pa   in        vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input: L 0.5 leaks 1 pA at fast, not 1.95 nA
xswa  sa   pfeed_off pa  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ feed switch: L 0.5, off it leaks 1 pA at fast
xmcpa outb vbiasp    sa  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ feed, minimum size
xm2a  outb out       pa  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ latch: L 0.5 weaker than the pfet feed
xm3a  outb out       na  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ latch: L 0.5 leaks 2.4 pA at fast, not 6.3 pA
xmcna outb vbiasn    na  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ feed, minimum size
xm4a  na   in        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input: L 0.5 for leakage, as the latch

* out half, driven by inb, sized as the outb half
xm1b  pb   inb       vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswb  sb   pfeed_off pb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcpb out  vbiasp    sb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2b  out  outb      pb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3b  out  outb      nb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcnb out  vbiasn    nb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4b  nb   inb       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset: out low, outb high while en_r is low
xmrn out  en_rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a minimum nfet leaks 6 pA at fast
xmrp outb en_r  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L 0.5: at L 0.15 it leaked into outb and set the duty at fast
.ends cero_cell

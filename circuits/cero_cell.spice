* cero_cell: current-fed differential delay cell with back-to-back latch
.subckt cero_cell in inb out outb vbiasn vbiasp en_r en_rb vdd vss

* Input devices sit at the rails and the feed and latch pair beside the output. The other order
* gave periods that wandered from one cycle to the next (design note on the stack order).
* The pfet feed is a minimum device under a series device on the same gate. At the fast corner a
* minimum pfet alone leaks more with its gate at vdd than the nfet feed carries at the low codes, and
* the pair holds that leakage down, so that the replica can set the pfet feed at every code (design
* note on the replica).

* outb half, driven by in
xm1a  pa   in        vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input: L 0.25 lifts the pfet path's ceiling at slow, and leaks 25 pA off at fast
xswa  sa   vbiasp    pa  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ series device: the pair leaks 10 pA at fast with its gate at vdd, a lone feed 1.95 nA
xmcpa outb vbiasp    sa  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ feed, minimum size
xm2a  outb out       pa  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ latch: L 0.5 weaker than the pfet feed
xm3a  outb out       na  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ latch: L 0.5 leaks 2.4 pA at fast, not 6.3 pA
xmcna outb vbiasn    na  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ feed, minimum size
xm4a  na   in        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input: L 0.25, as the pfet input on the same gate

* out half, driven by inb, sized as the outb half
xm1b  pb   inb       vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswb  sb   vbiasp    pb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcpb out  vbiasp    sb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2b  out  outb      pb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3b  out  outb      nb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcnb out  vbiasn    nb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4b  nb   inb       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset: out low, outb high while en_r is low
xmrn out  en_rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a minimum nfet leaks 6 pA at fast
xmrp outb en_r  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L 0.5: at L 0.15 it leaked into outb and set the duty at fast
.ends cero_cell

* cero_ring: seven CERO cells with one twist, output buffers and clock driver
.subckt cero_ring vbiasn vbiasp en_r en_rb vdd vss clk

* ring, stage 7 back to stage 1 crossed
x1 o7b o7  o1 o1b vbiasn vbiasp en_r en_rb vdd vss cero_cell
x2 o1  o1b o2 o2b vbiasn vbiasp en_r en_rb vdd vss cero_cell
x3 o2  o2b o3 o3b vbiasn vbiasp en_r en_rb vdd vss cero_cell
x4 o3  o3b o4 o4b vbiasn vbiasp en_r en_rb vdd vss cero_cell
x5 o4  o4b o5 o5b vbiasn vbiasp en_r en_rb vdd vss cero_cell
x6 o5  o5b o6 o6b vbiasn vbiasp en_r en_rb vdd vss cero_cell
x7 o6  o6b o7 o7b vbiasn vbiasp en_r en_rb vdd vss cero_cell

* buffers on both outputs of stage 7, so its two sides see the same load
xbpa ob  o7  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbna ob  o7  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpb obb o7b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnb obb o7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clock driver, low while the ring is held in reset
xdp clk ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 20 fF in about 0.3 ns; l above minimum for leakage
xdn clk ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cero_ring

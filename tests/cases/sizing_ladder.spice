* bias_ladder: a three-segment ladder for the sizing tests
.subckt bias_ladder ibias vss tap0 tap1 tap2
xr3 ibias tap2 vss sky130_fd_pr__res_high_po w=0.35 l=176.1 mult=1
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=171.0 mult=1
xr1 tap1 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=171.0 mult=1
xmd0 tap0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
xmd1 tap0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
.ends bias_ladder

* bias_replica: enable gating, feed replica for vbiasp and delayed ring release
.subckt bias_replica vbn_mux vdiode vcas en vdd vss vbiasn vbiasp en_r en_rb

* enable buffers
xip0  enb     en        vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin0  enb     en        vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1  eni     enb       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1  eni     enb       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbiasn: series gate from the mux, pull-down while disabled
xsn   vbn_mux eni       vbiasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp   vbn_mux enb       vbiasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd   vbiasn  enb       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feed replica: one nfet feed under its input device sinks the current of one pfet path, input device,
* series device and feed as in the cell, diode-connected at vbiasp. A stack of feed units in place of
* the single copies set the pfet feed at 0.2 to 0.5 of the nfet feed, and a slow corner settled on
* 5 pA at code 0 (design note on the replica). The copy draws one feed's current while enabled.
xrni  rn0     eni       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ each device as in the cell
xrnf  vbiasp  vbiasn    rn0   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpi  rp0     enb       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrps  rp1     vbiasp    rp0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpf  vbiasp  vbiasp    rp1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbiasp pulled to vdd while disabled
xpu   vbiasp  eni       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long: at L 0.15 its leakage fed the replica at the fast corner

* release timer a: 16 diode-matched units, mirrored by long pfets, charge 7.8 fF in about 15 us from
* enable or power-up (12 us fast, 18 us slow), so that the ladder has settled after vbiasn draws its
* charge (design note on the settled clock); 16 separate units keep a mismatch sample's delay near
* the others. A cascode at tap 16 holds the units' drains at 0.16 to 0.19 V, near the diode's 0.22
* to 0.48 V: with their drains near vdd, drain-induced barrier lowering ran the same units several
* times over the diode's current, and most at the fast corner, where the timer then ended first.
xas   ams     eni       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai1  ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai2  ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai3  ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai4  ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai5  ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai6  ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai7  ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai8  ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai9  ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai10 ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai11 ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai12 ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai13 ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai14 ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai15 ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xai16 ac      vdiode    ams   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xacs  am      vcas      ac    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascode: 16 units' current at a gate about 0.26 V above the diode's
xam1  am      am        vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long: low leakage at the fast corner
* mirror gate held to vdd, so that a supply ramp does not turn the mirror on and end the delay early
xamc  am      vdd       sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xam2  ta      am        vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xar   ta      enb       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, as the mirror, for low leakage on the timer's slow node
xac   ta      vss       sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2.6   $ 7.8 fF, with the hold's drains on ta beside it
xa1p  tai     ta        vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long: slow input, little crowbar
xa1n  tai     ta        vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2p  tad     tai       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n  tad     tai       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply-rise hold: while vdd rises, the MIM capacitor's current runs through the diode on rise, and
* four times that current holds timer a in reset, so that with en tied high through a supply ramp
* the timer starts only once the supply is up. The hold is armed only while the ring is in reset, so a
* supply move in operation never resets the ring. rise rests at vss and costs no current.
xhc   vdd     rise      sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2   $ 20 fF: holds ramps faster than 2 V in 100 us against the timer's 1.6 nA
xhd   rise    rise      vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhh1  ta      rise      hg    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, as the diode, for low leakage on the timer's slow node
xhh2  ta      rise      hg    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhh3  ta      rise      hg    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhh4  ta      rise      hg    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhg   hg      en_rb     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwr   rise    vss       1f

* release timer b: 4 pfet paths at vbiasp, series device and feed, charge 32 fF, so the release waits
* for vbiasp at every code
xbs   tbs     enb       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs1  tbx1    vbiasp    tbs   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi1  tb      vbiasp    tbx1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs2  tbx2    vbiasp    tbs   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi2  tb      vbiasp    tbx2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs3  tbx3    vbiasp    tbs   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi3  tb      vbiasp    tbx3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs4  tbx4    vbiasp    tbs   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi4  tb      vbiasp    tbx4  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn   tb      enb       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbc   tb      vss       sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb1p  tbb     tb        vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n  tbb     tb        vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p  tbd     tbb       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2n  tbd     tbb       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring reset: en_rb stays high until both timers have run
xrbp1 en_rb   tad       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp2 en_rb   tbd       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbn1 en_rb   tad       rbn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbn2 rbn     tbd       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtp  en_r    en_rb     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrtn  en_r    en_rb     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, schematic estimate: vbiasn and vbiasp run the length of the ring
cwn vbiasn vss 5f
cwp vbiasp vss 5f
.ends bias_replica

* bias_replica: enable gating, pfet replica for vbiasp, pfet feed cut and delayed ring release
.subckt bias_replica vbn_mux vdiode vcas sel3 sel4 en vdd vss vbiasn vbiasp pfeed_off en_r en_rb

* enable buffers
xip0  enb     en        vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin0  enb     en        vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1  eni     enb       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1  eni     enb       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbiasn: series gate from the mux, pull-down while disabled
xsn   vbn_mux eni       vbiasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp   vbn_mux enb       vbiasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd   vbiasn  enb       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet feeds off at codes 0 to 7 where a pfet feed leaks more than the nfet feed carries there, as
* at the fast corner. The detector sets 4 pfet feed units with their gates at vdd against 4 diode
* units: at typical and slow a pfet leaks 15 pA or less against about 200 pA, at the fast corner
* 1 to 2 nA against 300 pA, so node leak sits near a rail at every corner and the gate after it
* draws no crowbar current. Below code 8 with mismatch, the pfet half rescues a weak nfet feed, so
* the feeds are opened only where the leakage demands it (design note on the fast corner).
xlp1  leak    vdd       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp2  leak    vdd       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp3  leak    vdd       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp4  leak    vdd       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln1  leak    vdiode    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln2  leak    vdiode    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln3  leak    vdiode    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln4  leak    vdiode    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlip  quiet   leak      vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long: leak sits 0.6 V under vdd at the fast corner
xlin  quiet   leak      vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfeed_off = leaky and code below 8: a three-input nor of quiet, sel3 and sel4
xfp1  fo1     quiet     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp2  fo2     sel3      fo1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp3  pfeed_off sel4    fo2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn1  pfeed_off quiet   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn2  pfeed_off sel3    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn3  pfeed_off sel4    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet replica, 8 feed units in series: an eighth of one feed's current, so that the replica costs
* little beside the ring at the top codes (design note on the replica current)
xrn1  vbiasp  vbiasn    rn1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn2  rn1     vbiasn    rn2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn3  rn2     vbiasn    rn3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn4  rn3     vbiasn    rn4   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn5  rn4     vbiasn    rn5   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn6  rn5     vbiasn    rn6   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn7  rn6     vbiasn    rn7   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn8  rn7     vbiasn    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet diode, the same 8 pfet feed units in series
xrp1  rp1     vbiasp    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2  rp2     vbiasp    rp1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp3  rp3     vbiasp    rp2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp4  rp4     vbiasp    rp3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp5  rp5     vbiasp    rp4   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp6  rp6     vbiasp    rp5   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp7  rp7     vbiasp    rp6   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp8  vbiasp  vbiasp    rp7   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbiasp pulled to vdd while disabled
xpu   vbiasp  eni       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* release timer b: 4 pfet feed units at vbiasp charge 32 fF, so it waits for vbiasp from code 8 up
xbs   tbs     enb       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi1  tb      vbiasp    tbs   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi2  tb      vbiasp    tbs   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi3  tb      vbiasp    tbs   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi4  tb      vbiasp    tbs   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn   tb      enb       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbc   tb      vss       sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb1p  tbb     tb        vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n  tbb     tb        vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p  tbd     tbb       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2n  tbd     tbb       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring reset: en_rb stays high until timer a has run, and timer b too while the pfet feeds are on
xrbp1 en_rb   tad       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp2 en_rb   tbd       rbp   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp3 rbp     pfeed_off vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbn1 en_rb   tad       rbn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbn2 rbn     tbd       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbn3 rbn     pfeed_off vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtp  en_r    en_rb     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrtn  en_r    en_rb     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, schematic estimate: vbiasn, vbiasp and pfeed_off run the length of the ring
cwn vbiasn vss 5f
cwp vbiasp vss 5f
cwf pfeed_off vss 5f
.ends bias_replica

* bias: pfet path over nfet feed current at every code, each with its drain at half the supply
.include $ROOT/circuits/devtick_analog.spice

.param code=0

vdd  vdd  0 {vdd}
ibias vdd ibias 100n
ven  en   0 {vdd}
vsel0 sel0 0 {vdd*(floor(code/1)%2)}
vsel1 sel1 0 {vdd*(floor(code/2)%2)}
vsel2 sel2 0 {vdd*(floor(code/4)%2)}
vsel3 sel3 0 {vdd*(floor(code/8)%2)}
vsel4 sel4 0 {vdd*(floor(code/16)%2)}

xladder ibias 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 bias_ladder
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ibias sel0 sel1 sel2 sel3 sel4 vdd 0 vbn_mux tap_mux
xreplica vbn_mux t0 t16 en vdd 0 vbiasn vbiasp en_r en_rb bias_replica

* nfet feed under its input device, drain at the latch's trip point
vdn dn 0 {vdd/2}
xni ns  vdd    0  0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf dn  vbiasn ns 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet path as in the cell: input device on, series device and feed on vbiasp
vdp dp 0 {vdd/2}
xpi ps  0      vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps px  vbiasp ps  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf dp  vbiasp px  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
let ratio_min = 1e30
let ratio_max = 0
let code_min = 0
let code_max = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  let nfeed = -i(vdn)
  let pfeed = i(vdp)
  let ratio = pfeed / nfeed
  let nfeed_na = nfeed * 1e9
  let bn = v(vbiasn)
  let bp = v(vbiasp)
  echo "nfeed_na_c$code = $&nfeed_na"
  echo "pfeed_ratio_c$code = $&ratio"
  echo "vbiasn_c$code = $&bn"
  echo "vbiasp_c$code = $&bp"
  if ratio < ratio_min
    let ratio_min = ratio
    let code_min = $code
  end
  if ratio > ratio_max
    let ratio_max = ratio
    let code_max = $code
  end
  destroy all
end
echo "pfeed_ratio_min = $&ratio_min"
echo "pfeed_ratio_min_code = $&code_min"
echo "pfeed_ratio_max = $&ratio_max"
echo "pfeed_ratio_max_code = $&code_max"
.endc
.end

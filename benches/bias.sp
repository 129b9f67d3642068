* bias: feed currents that the ladder, mux and replica set, against I0, at five codes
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
xreplica vbn_mux t0 t16 sel3 sel4 en vdd 0 vbiasn vbiasp pfeed_off en_r en_rb bias_replica

* one feed of each type with its drain at half the supply, as in a ramp
vdn dn 0 {vdd/2}
vdp dp 0 {vdd/2}
xfn dn vbiasn 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp dp vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
foreach code 0 8 16 24 31
  alterparam code = $code
  reset
  op
  let nfeed = -i(vdn)
  let pfeed = i(vdp)
  let ratio_n = nfeed / 100e-12
  let ratio_p = pfeed / nfeed
  let bn = v(vbiasn)
  let bp = v(vbiasp)
  echo "nfeed_over_i0_c$code = $&ratio_n"
  echo "pfeed_over_nfeed_c$code = $&ratio_p"
  echo "vbiasn_c$code = $&bn"
  echo "vbiasp_c$code = $&bp"
  destroy all
end
.endc
.end

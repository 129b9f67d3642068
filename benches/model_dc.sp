* model_dc: selected tap and nfet feed current at every code, bias chain alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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

* one nfet feed with its drain at half the supply, as in a ramp
vdn dn 0 {vdd/2}
xfn dn vbiasn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let feed = -i(vdn)
  let tap = v(vbiasn)
  echo "tap_c$&code = $&tap"
  echo "feed_c$&code = $&feed"
  destroy all
  let code = code + 1
end
.endc
.end

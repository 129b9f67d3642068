* devtick_analog: bias ladder, tap mux, replica and CERO ring joined
.subckt devtick_analog vdd vdd_ring vss en ibias sel0 sel1 sel2 sel3 sel4 clk

xladder ibias vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 bias_ladder
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ibias sel0 sel1 sel2 sel3 sel4 vdd vss vbn_mux tap_mux
xreplica vbn_mux t0 t16 en vdd vss vbiasn vbiasp en_r en_rb bias_replica
xring vbiasn vbiasp en_r en_rb vdd_ring vss clk cero_ring

* wire loads, schematic estimate
cwmux vbn_mux vss 5f
.ends devtick_analog

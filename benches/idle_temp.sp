* idle_temp: supply current and bias chain nodes over 0 to 70 C, en low and high, codes 0 and 31
.include $ROOT/circuits/devtick_analog.spice

.param code=0
.param enable=0

vdd  vdd  0 {vdd}
ibias vdd ibias 100n
ven  en   0 {vdd*enable}
vsel0 sel0 0 {vdd*(floor(code/1)%2)}
vsel1 sel1 0 {vdd*(floor(code/2)%2)}
vsel2 sel2 0 {vdd*(floor(code/4)%2)}
vsel3 sel3 0 {vdd*(floor(code/8)%2)}
vsel4 sel4 0 {vdd*(floor(code/16)%2)}

* bias chain alone: the ring's supply current is judged by other benches, and at DC it loads the
* chain only through its gates
xladder ibias 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 bias_ladder
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ibias sel0 sel1 sel2 sel3 sel4 vdd 0 vbn_mux tap_mux
xreplica vbn_mux t0 t16 en vdd 0 vbiasn vbiasp en_r en_rb bias_replica

.control
foreach enable 0 1
  foreach code 0 31
    alterparam enable = $enable
    alterparam code = $code
    reset
    dc temp 0 70 2
    let temp = "temp-sweep"
    let supply = v(vdd)
    let core_na = (-i(vdd) - 100e-9) * 1e9
    let core_max = vecmax(core_na)
    let core_min = vecmin(core_na)
    let worst = 0
    let k = 0
    while k < length(temp)
      if core_na[k] = core_max
        let worst = temp[k]
      end
      let k = k + 1
    end
    echo "core_na_max_en{$enable}_c$code = $&core_max"
    echo "core_na_min_en{$enable}_c$code = $&core_min"
    echo "core_worst_temp_en{$enable}_c$code = $&worst"

    * bias voltages: range over temperature
    let bn_min = vecmin(v(vbiasn))
    let bn_max = vecmax(v(vbiasn))
    let bp_min = vecmin(v(vbiasp))
    let bp_max = vecmax(v(vbiasp))
    echo "vbiasn_min_en{$enable}_c$code = $&bn_min"
    echo "vbiasn_max_en{$enable}_c$code = $&bn_max"
    echo "vbiasp_min_en{$enable}_c$code = $&bp_min"
    echo "vbiasp_max_en{$enable}_c$code = $&bp_max"

    * gate inputs of the enable and release logic: farthest from a rail over temperature
    foreach node enb eni ta tai tad tb tbb tbd rise
      let gap_mv = 1e3 * vecmax(supply - abs(2 * v(xreplica.$node) - supply)) / 2
      echo "rail_gap_mv_en{$enable}_c{$code}_$node = $&gap_mv"
    end
    foreach node en_rb en_r
      let gap_mv = 1e3 * vecmax(supply - abs(2 * v($node) - supply)) / 2
      echo "rail_gap_mv_en{$enable}_c{$code}_$node = $&gap_mv"
    end
    destroy all
  end
end
.endc
.end

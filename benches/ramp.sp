* ramp: power-up with en tied high, supply ramps of 20 us and 1 ms, against the reset case
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

* mode 0 reset (supply up, en rises at 1 us), 1 supply ramp of 20 us, 2 supply ramp of 1 ms
.param code=0 mode=0
.param ramp={mode == 2 ? 1m : 20u}

vdd   vdd      0 pwl(0 {mode == 0 ? vdd : 0} {ramp} {vdd})
vring vdd_ring 0 pwl(0 {mode == 0 ? vdd : 0} {ramp} {vdd})
ven   ens      0 pwl(0 0 1u {mode == 0 ? 0 : vdd*1u/ramp} 1.001u {mode == 0 ? vdd : vdd*1.001u/ramp} {ramp} {vdd})

vsel0 sel0s 0 {vdd*(floor(code/1)%2)}
vsel1 sel1s 0 {vdd*(floor(code/2)%2)}
vsel2 sel2s 0 {vdd*(floor(code/4)%2)}
vsel3 sel3s 0 {vdd*(floor(code/8)%2)}
vsel4 sel4s 0 {vdd*(floor(code/16)%2)}

.save v(clk) v(seen16)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach code 0 31
  foreach mode 0 1 2
    * a 1 ms ramp at code 31 keeps the ring running through some 20,000 periods, which is hours of
    * simulation; that case is left out and reported as not run
    if $code = 31
      if $mode = 2
        continue
      end
    end
    alterparam code = $code
    alterparam mode = $mode
    reset
    if $code = 0
      let tmax = 0.25e-6
      let tstop = 22e-3
      set prefix = c00
      option chgtol=1e-16
    else
      let tmax = 2e-9
      let tstop = 100e-6
      set prefix = c31
      option chgtol=1e-15
    end
    if $mode = 0
      set case = reset
    end
    if $mode = 1
      set case = ramp20us
    end
    if $mode = 2
      set case = ramp1ms
    end
    delete all
    stop when v(seen16) > 0.5
    tran $&tmax $&tstop 0 $&tmax
    wrdata startup_{$prefix}_{$case}.dat v(clk)
    destroy all
  end
end
.endc
.end

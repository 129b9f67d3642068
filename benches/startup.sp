* startup: bottom and top codes from the reset state, from common-mode latch states, and from power-up with en tied high
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

* mode 0 reset, 1 every output low, 2 every output high, 3 supply ramp of 2 us with en tied high,
* 4 supply ramp of 20 us with en tied high
.param code=0 mode=0
.param ramp={mode == 4 ? 20u : 2u}
.csparam release_level={vdd/10}

vdd   vdd      0 pwl(0 {mode >= 3 ? 0 : vdd} {ramp} {vdd})
vring vdd_ring 0 pwl(0 {mode >= 3 ? 0 : vdd} {ramp} {vdd})
ven   ens      0 pwl(0 0 1u {mode >= 3 ? vdd*1u/ramp : 0} 1.001u {mode >= 3 ? vdd*1.001u/ramp : vdd} {ramp} {vdd})

vsel0 sel0s 0 {vdd*(floor(code/1)%2)}
vsel1 sel1s 0 {vdd*(floor(code/2)%2)}
vsel2 sel2s 0 {vdd*(floor(code/4)%2)}
vsel3 sel3s 0 {vdd*(floor(code/8)%2)}
vsel4 sel4s 0 {vdd*(floor(code/16)%2)}

* latch states at the start; in modes 3 and 4 a seed of three edges (stage outputs 0 0 1 1 0 0 0)
.ic v(xdut.xring.o1)={mode == 2 ? vdd : mode >= 3 ? 0.0 : 0} v(xdut.xring.o1b)={mode == 1 ? 0 : mode >= 3 ? 0.3 : vdd}
.ic v(xdut.xring.o2)={mode == 2 ? vdd : mode >= 3 ? 0.0 : 0} v(xdut.xring.o2b)={mode == 1 ? 0 : mode >= 3 ? 0.3 : vdd}
.ic v(xdut.xring.o3)={mode == 2 ? vdd : mode >= 3 ? 0.3 : 0} v(xdut.xring.o3b)={mode == 1 ? 0 : mode >= 3 ? 0.0 : vdd}
.ic v(xdut.xring.o4)={mode == 2 ? vdd : mode >= 3 ? 0.3 : 0} v(xdut.xring.o4b)={mode == 1 ? 0 : mode >= 3 ? 0.0 : vdd}
.ic v(xdut.xring.o5)={mode == 2 ? vdd : mode >= 3 ? 0.0 : 0} v(xdut.xring.o5b)={mode == 1 ? 0 : mode >= 3 ? 0.3 : vdd}
.ic v(xdut.xring.o6)={mode == 2 ? vdd : mode >= 3 ? 0.0 : 0} v(xdut.xring.o6b)={mode == 1 ? 0 : mode >= 3 ? 0.3 : vdd}
.ic v(xdut.xring.o7)={mode == 2 ? vdd : mode >= 3 ? 0.0 : 0} v(xdut.xring.o7b)={mode == 1 ? 0 : mode >= 3 ? 0.3 : vdd}

.save v(clk) v(seen16) v(xdut.en_r)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach code 0 31
  foreach mode 0 1 2 3 4
    * the 20 us ramp matters at the top code, where the ring would run hundreds of periods inside
    * it; at code 0 it is shorter than a tenth of a period and adds nothing to the 2 us ramp
    if $code = 0
      if $mode = 4
        continue
      end
    end
    alterparam code = $code
    alterparam mode = $mode
    reset
    * code 0 runs at 1 to 6 kHz, so 0.25 us is a 700th of its period at the fast corner and less
    * elsewhere
    if $code = 0
      let tmax = 0.25e-6
      let tstop = 20e-3
      set prefix = c00
      option chgtol=1e-16
    else
      let tmax = 2e-9
      let tstop = 80e-6
      set prefix = c31
      option chgtol=1e-15
    end
    if $mode = 0
      set case = reset
    end
    if $mode = 1
      set case = cmlow
    end
    if $mode = 2
      set case = cmhigh
    end
    if $mode = 3
      set case = powerup
    end
    if $mode = 4
      set case = ramp20us
    end
    * held in reset at a step that the truncation error alone limits, and from the release at tmax,
    * as in the sweep deck; a power-up that lifts en_r early only starts the fine steps early
    delete all
    set nostepsizelimit
    stop when v(xdut.en_r) > $&release_level
    tran $&tmax $&tstop 0
    unset nostepsizelimit
    let held = time[length(time) - 1]
    delete all
    stop when v(seen16) > 0.5
    if held < 0.999 * tstop
      resume
    end
    wrdata startup_{$prefix}_{$case}.dat v(clk)
    destroy all
  end
end
.endc
.end

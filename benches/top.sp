* top: top code from enable, settled clock frequency
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

.param code=31
.csparam release_level={vdd/10}

vdd   vdd      0 {vdd}
vring vdd_ring 0 {vdd}

vsel0 sel0s 0 {vdd*(floor(code/1)%2)}
vsel1 sel1s 0 {vdd*(floor(code/2)%2)}
vsel2 sel2s 0 {vdd*(floor(code/4)%2)}
vsel3 sel3s 0 {vdd*(floor(code/8)%2)}
vsel4 sel4s 0 {vdd*(floor(code/16)%2)}
ven  ens   0 pwl(0 0 1u 0 1.001u {vdd})

.save v(clk) v(seen16) v(xdut.en_r)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* above code 7, chgtol 1e-15 gives the frequency of the project's 1e-16 to within 0.1%, and a 2 ns
* step limit that of 0.25 ns to five digits; the release timers hold the ring up to 40 us
option chgtol=1e-15

* held in reset at a step that the truncation error alone limits, and from the release at 2 ns, as
* in the sweep deck
set nostepsizelimit
stop when v(xdut.en_r) > $&release_level
tran 2n 80u 0
unset nostepsizelimit
let held = time[length(time) - 1]
delete all
stop when v(seen16) > 0.5
if held < 0.999 * 80u
  resume
end
wrdata top.dat v(clk)
.endc
.end

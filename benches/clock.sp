* clock: whole analog macro from enable at the typical 1 MHz code
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

* code 15 runs at 0.67 MHz at typical on the extracted ring, and code 16 at 0.94 MHz
.param code=15
.csparam release_level={vdd/10}

vdd   vdd      0 {vdd}
vring vdd_ring 0 {vdd}

vsel0 sel0s 0 {vdd*(floor(code/1)%2)}
vsel1 sel1s 0 {vdd*(floor(code/2)%2)}
vsel2 sel2s 0 {vdd*(floor(code/4)%2)}
vsel3 sel3s 0 {vdd*(floor(code/8)%2)}
vsel4 sel4s 0 {vdd*(floor(code/16)%2)}
ven  ens   0 pwl(0 0 1u 0 1.001u {vdd})

.save v(clk) v(seen8) v(xdut.en_r)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* above code 7, chgtol 1e-15 gives the frequency of the project's 1e-16 to within 0.1%; the
* release timers hold the ring for up to 40 us at the corners and longer in a mismatch sample,
* whose clock can also run several times slower than the typical one
option chgtol=1e-15

* held in reset at a step that the truncation error alone limits, and from the release at 5 ns, as
* in the sweep deck
set nostepsizelimit
stop when v(xdut.en_r) > $&release_level
tran 5n 400u 0
unset nostepsizelimit
let held = time[length(time) - 1]
delete all
stop when v(seen8) > 0.5
if held < 0.999 * 400u
  resume
end
wrdata clock.dat v(clk)
.endc
.end

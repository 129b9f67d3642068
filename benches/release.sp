* release: time from en to the ring's release, and the ladder's top node left short of its value
* before en at that moment, at the top code, where vbiasn draws most charge from the ladder
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

.param code=31

vdd   vdd      0 {vdd}
vring vdd_ring 0 {vdd}
ven   ens      0 pwl(0 0 1u 0 1.001u {vdd})

vsel0 sel0s 0 {vdd*(floor(code/1)%2)}
vsel1 sel1s 0 {vdd*(floor(code/2)%2)}
vsel2 sel2s 0 {vdd*(floor(code/4)%2)}
vsel3 sel3s 0 {vdd*(floor(code/8)%2)}
vsel4 sel4s 0 {vdd*(floor(code/16)%2)}

.save v(xdut.xreplica.tad) v(xdut.en_r) v(mid) v(ibias)

.control
option chgtol=1e-15
* the run ends once en_r is past the middle at every supply, before the ring runs for long
stop when v(xdut.en_r) > 1.5
tran 20n 100u 0 20n
meas tran timer_a when v(xdut.xreplica.tad)=v(mid) rise=1
meas tran release when v(xdut.en_r)=v(mid) rise=1
meas tran top_before find v(ibias) at=0.9u
meas tran top_release find v(ibias) at=release
let timer_a_us = (timer_a - 1e-6) * 1e6
let release_us = (release - 1e-6) * 1e6
let top_left_mv = (top_before - top_release) * 1e3
echo "timer_a_us = $&timer_a_us"
echo "release_us = $&release_us"
echo "top_left_mv = $&top_left_mv"
.endc
.end

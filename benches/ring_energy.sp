* ring_energy: energy per cycle of the ring and its buffers at code 16, fed by the bias chain
.include $ROOT/circuits/bias_ladder.spice
.include $ROOT/circuits/tap_mux.spice
.include $ROOT/circuits/bias_replica.spice
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

.param code=16

* supplies: ring and its buffers apart from everything else
vdd   vdd      0 {vdd}
vring vdd_ring 0 {vdd}

vsel0 sel0s 0 {vdd*(floor(code/1)%2)}
vsel1 sel1s 0 {vdd*(floor(code/2)%2)}
vsel2 sel2s 0 {vdd*(floor(code/4)%2)}
vsel3 sel3s 0 {vdd*(floor(code/8)%2)}
vsel4 sel4s 0 {vdd*(floor(code/16)%2)}
ven  ens   0 pwl(0 0 1u 0 1.001u {vdd})

.save v(clk) v(mid) v(vdd_ring) i(vring) v(seen16)

.control
* above code 7, chgtol 1e-15 as in the clock and top decks
option chgtol=1e-15
stop when v(seen16) > 0.5
tran 10n 400u 0 10n

* eight whole periods, from the 7th to the 15th rising edge
meas tran start when v(clk)=v(mid) rise=7
meas tran stop when v(clk)=v(mid) rise=15
meas tran charge integ i(vring) from=start to=stop
meas tran supply avg v(vdd_ring) from=start to=stop
let epc_pj = -charge * supply / 8 * 1e12
let f_mhz = 8 / (stop - start) / 1e6
echo "epc_pj = $&epc_pj"
echo "f_mhz = $&f_mhz"
.endc
.end

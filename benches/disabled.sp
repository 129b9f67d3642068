* disabled: supply currents with en held low, at the bottom and top codes; the bench's 100 nA bias
* source draws from vdd and is taken out of the core figure
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

.param code=0

vdd   vdd      0 {vdd}
vring vdd_ring 0 {vdd}
ven   ens      0 0

vsel0 sel0s 0 {vdd*(floor(code/1)%2)}
vsel1 sel1s 0 {vdd*(floor(code/2)%2)}
vsel2 sel2s 0 {vdd*(floor(code/4)%2)}
vsel3 sel3s 0 {vdd*(floor(code/8)%2)}
vsel4 sel4s 0 {vdd*(floor(code/16)%2)}

.save i(vdd) i(vring)

.control
foreach code 0 31
  alterparam code = $code
  reset
  * 100 us with en low; the currents are read over the last 50 us
  tran 100n 100u 0 100n
  meas tran core avg i(vdd) from=50u to=100u
  meas tran ring avg i(vring) from=50u to=100u
  let core_na = (-core - 100e-9) * 1e9
  let ring_na = -ring * 1e9
  echo "code $code: core_na = $&core_na, ring_na = $&ring_na"
end
.endc
.end

* disabled: supply currents with en held low at the bottom and top codes, the bench's bias current apart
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

.control
* Nothing moves with en low, so an operating point gives the settled currents. The 100 nA bias
* source draws from vdd and is taken out of the core figure.
let idle_max = 0
foreach code 0 31
  alterparam code = $code
  reset
  op
  let core_na = (-i(vdd) - 100e-9) * 1e9
  let ring_na = -i(vring) * 1e9
  let idle = core_na + ring_na
  echo "core_na_c$code = $&core_na"
  echo "ring_na_c$code = $&ring_na"
  if idle > idle_max
    let idle_max = idle
  end
  destroy all
end
echo "idle_na = $&idle_max"
.endc
.end

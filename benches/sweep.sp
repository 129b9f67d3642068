* sweep: all 32 codes, each from the reset state, ring energy and supply power
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

.param code=0

* supplies: ring and its buffers apart from everything else
vdd   vdd      0 {vdd}
vring vdd_ring 0 {vdd}

vsel0 sel0s 0 {vdd*(floor(code/1)%2)}
vsel1 sel1s 0 {vdd*(floor(code/2)%2)}
vsel2 sel2s 0 {vdd*(floor(code/4)%2)}
vsel3 sel3s 0 {vdd*(floor(code/8)%2)}
vsel4 sel4s 0 {vdd*(floor(code/16)%2)}
ven  ens   0 pwl(0 0 1u 0 1.001u {vdd})

.save v(clk) i(vring) i(vdd) v(seen6)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
let k = 0
while k < 32

  * typical frequency, from the first sweeps, to size the run
  if k <= 12
    let guess = 6.5e3 * 1.47^k
  else
    if k <= 16
      let guess = 7.1e5 * 1.41^(k - 12)
    else
      if k <= 20
        let guess = 2.8e6 * 1.3^(k - 16)
      else
        let guess = 8.0e6 * 1.2^(k - 20)
      end
    end
  end
  if guess > 3.6e7
    let guess = 3.6e7
  end

  * stop at the sixth rising edge; the run's end only bounds a clock that never comes
  let tstop = 10e-6 + 100e-6 * 0.7^k + 40 / guess
  * the low codes need a step of at most about a 150th of the period, or their periods scatter
  let tmax = 1 / (150 * guess)
  if tmax < 0.25e-9
    let tmax = 0.25e-9
  end
  alterparam code = $&k
  reset

  * chgtol 1e-16 below code 7; from code 7 up, 1e-15 gives the same frequency to within 0.1%
  * (codes 7, 13 and 24 at typical) with a third fewer time points
  if k < 7
    option chgtol=1e-16
  else
    option chgtol=1e-15
  end
  delete all
  stop when v(seen6) > 0.5
  tran $&tmax $&tstop 0 $&tmax

  if k < 10
    set fname = sweep_0{$&k}.dat
  else
    set fname = sweep_{$&k}.dat
  end
  wrdata $fname v(clk) i(vring) i(vdd)
  let tend = time[length(time) - 1]
  echo "code $&k stopped at $&tend s"
  destroy all
  let k = k + 1
end
.endc
.end

* sweep: all 32 codes, each from the reset state, ring energy and supply power
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

.param code=0

* run controls: stop_edges 2, 4, 6, 8 or 16 for the codes from 100 kHz up (16 doubles the run, to
* show that the clock has settled; the first three periods after the release run up to 9% slow there
* while vbiasp settles), sample_edges the same for a mismatch sample, low_edges for the codes below
* 100 kHz, which are settled from their first period, step_scale 2 halves every step limit,
* record_codes 1 runs only codes 0, 4, 13, 21 and 31, code_first and code_stride pick every
* code_stride-th code from code_first, code_last ends the list there, and period_carry 1 sizes the
* step limit from the code before
.param stop_edges=8 sample_edges=4 low_edges=2 step_scale=1 record_codes=0 code_first=0 code_stride=1 code_last=31 period_carry=1
.csparam stop_edges={stop_edges}
.csparam sample_edges={sample_edges}
.csparam low_edges={low_edges}
.csparam mismatch_run={MC_MM_SWITCH}
.csparam step_scale={step_scale}
.csparam record_codes={record_codes}
.csparam code_first={code_first}
.csparam code_stride={code_stride}
.csparam code_last={code_last}
.csparam period_carry={period_carry}
.csparam release_level={vdd/10}

* supplies: ring and its buffers apart from everything else
vdd   vdd      0 {vdd}
vring vdd_ring 0 {vdd}

vsel0 sel0s 0 {vdd*(floor(code/1)%2)}
vsel1 sel1s 0 {vdd*(floor(code/2)%2)}
vsel2 sel2s 0 {vdd*(floor(code/4)%2)}
vsel3 sel3s 0 {vdd*(floor(code/8)%2)}
vsel4 sel4s 0 {vdd*(floor(code/16)%2)}
ven  ens   0 pwl(0 0 1u 0 1.001u {vdd})

.save v(clk) i(vring) i(vdd) v(mid) v(seen2) v(seen8) v(seen16) v(xdut.en_r)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
if record_codes > 0
  compose codes values 0 4 13 21 31
else
  let codes = code_first + code_stride * vector(floor((code_last - code_first + code_stride) / code_stride))
end
let index = 0
let carried = 0
let carried_code = -2
while index < length(codes)
  let k = codes[index]

  * a low guess of the typical frequency, from the first sweeps, to size the step limit
  let guess = 2.5e3 * 1.47^k
  if guess > 2e6
    let guess = 2e6 * 1.2^(k - 16)
  end

  * chgtol 1e-16 below 100 kHz and 1e-15 from there up, reltol 1e-4 at every code (design notes on the
  * simulator's tolerances and on reset). At 1e-15 codes 7 to 9 of a fast mismatch sample moved by up to
  * 0.14% when the step limit was halved, and by 0.005% at 1e-16. reset puts back the options of the
  * deck and its header, so both are set again after every reset.
  let charge_tolerance = 1e-15
  if guess < 1e5
    let charge_tolerance = 1e-16
  end

  * Below 100 kHz the first period is settled (design note on the settled clock and time step). A
  * mismatch sample is judged on the ratios of adjacent codes alone, which the slow first periods
  * above 100 kHz move alike (design note on CI time).
  let edges = stop_edges
  if mismatch_run > 0
    let edges = sample_edges
  end
  if guess < 1e5
    let edges = low_edges
  end

  * The release timers hold the ring for up to 40 us at the corners, and a mismatch sample can run
  * the low codes up to twenty times slower than the guess (design note on the mismatch steps). The
  * stop at the last edge ends every healthy run well before tstop.
  let tstop = 200e-6 + 40e-3 * 0.7^k + 3 * edges / guess
  alterparam code = $&k

  * The low codes need a step of at most about a 1000th of the period, or single periods come out
  * up to 20% short, and a 500th moved mismatch samples by up to 10.6% (design notes on the settled
  * clock and time step and on CI time). This rests on trtol 1, to which ngspice pins it for the edge
  * counter's XSPICE devices. A mismatch sample can run twenty times slower than the guess, so below
  * 100 kHz a coarse run to the second edge measures the period first. From 100 kHz up the limit is
  * 10 ns, which gives the frequency of 2 ns to five digits at codes 13 and 31.
  let tmax = 10e-9
  let coarse_run = 0
  if guess < 1e5
    let coarse_run = 1
  end

  * With period_carry the step limit comes from the period of the code before, halved, so that it stays
  * at a 1000th of the period or less for any step up to the specification's 2.0, and the coarse run is
  * left out. Only the adjacent code bounds the step, so a list with gaps (record_codes, or a stride
  * for runs side by side) runs the coarse run wherever the code before was not run just before.
  if coarse_run > 0 and period_carry > 0 and carried > 0 and k - carried_code = 1
    let coarse_run = 0
    let tmax = carried / 2000
  end
  if coarse_run > 0
    reset
    option chgtol=$&charge_tolerance reltol=1e-4
    delete all
    stop when v(seen2) > 0.5
    let coarse = 1 / (30 * guess)
    tran $&coarse $&tstop 0 $&coarse
    let half = v(mid)[0]
    let first = 0
    let second = 0
    meas tran first when v(clk)=$&half rise=1
    meas tran second when v(clk)=$&half rise=2
    let period = 1 / guess
    if second > first
      let period = second - first
    end
    let tmax = period / 1000
    destroy all
  end
  let tmax = tmax / step_scale
  reset
  option chgtol=$&charge_tolerance reltol=1e-4

  * The ring waits in reset for the release timers at a step that the truncation error alone limits,
  * and runs from its release at tmax. nostepsizelimit leaves the first run without tmax a limit of a
  * fiftieth of tstop, and resume without it takes the limit from tstep. en_r reaches a tenth of the
  * supply before the ring's reset devices let go. A run that never releases ends at tstop, unresumed.
  delete all
  set nostepsizelimit
  stop when v(xdut.en_r) > $&release_level
  tran $&tmax $&tstop 0
  unset nostepsizelimit
  let held = time[length(time) - 1]
  delete all
  if edges > 8
    stop when v(seen16) > 0.5
  else
    if edges > 6
      stop when v(seen8) > 0.5
    else
      if edges > 4
        stop when v(seen6) > 0.5
      else
        if edges > 2
          stop when v(seen4) > 0.5
        else
          stop when v(seen2) > 0.5
        end
      end
    end
  end
  if held < 0.999 * tstop
    resume
  end
  if period_carry > 0
    let half = v(mid)[0]
    let first = 0
    let second = 0
    meas tran first when v(clk)=$&half rise=1
    meas tran second when v(clk)=$&half rise=2
    let carried = 0
    let carried_code = k
    if second > first
      let carried = second - first
    end
  end

  if k < 10
    set fname = sweep_0{$&k}.dat
  else
    set fname = sweep_{$&k}.dat
  end
  wrdata $fname v(clk) i(vring) i(vdd)
  let tend = time[length(time) - 1]
  echo "code $&k stopped at $&tend s"
  destroy all
  let index = index + 1
end
.endc
.end

* trim: whole analog macro on transistors with devtick_trim in d_cosim, 1 MHz reference, target 32
.include $ROOT/circuits/devtick_analog.spice
.include $ROOT/benches/fixture.inc

vdd   vdd      0 {vdd}
vring vdd_ring 0 {vdd}

* reference clock and pins, with real edges and through the fixture's source impedances
* the reference frequency goes to .control as well (.csparam), so that the run log names it
.param fref=1e6
.csparam fref={fref}
vref  clk_ref_a 0 pulse(0 {vdd} {0.5/fref} 5n 5n {0.5/fref-5n} {1/fref})
rref  clk_ref_a clk_ref_p 1k
ven   ens       0 {vdd}
* start once the release timers have let the ring go (about 10 us at typical, up to 20 us at the
* corners); the search's 182 reference cycles then end before 210 us
vstart start_a  0 pwl(0 0 20u 0 20.005u {vdd})
vhigh high_a    0 {vdd}
vlow  low_a     0 0
* rst_n falls after t = 0, because d_cosim sets its inputs only once the Verilog is waiting
vrst  rst_n_a   0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0 2u 0 2.005u {vdd})

* logic side of the macro
aadc [clk_ref_p rst_n_a en start_a high_a low_a clk] [clk_ref rst_n en_d start high low osc] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
adac [d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_done d_miss] [sel4s sel3s sel2s sel1s sel0s done miss] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)

* inputs then outputs in the module's order, vectors MSB first: target 32, code_in 9
adut [clk_ref rst_n en_d start
+     low low low low high low low low low low
+     low high low low high
+     osc]
+    [d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_done d_miss d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/devtick_trim.vvp"]

.save v(clk) v(mid) v(done) v(miss) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The search visits codes 7 to 23 only. There chgtol 1e-15 gives the frequency of the project's
* 1e-16 to within 0.1% (code 13, typical) with 40% fewer time points; the low codes need 1e-16.
option chgtol=1e-15
tran 5n 220u 0 5n
wrdata trim.dat v(clk) v(done)
let last = length(time) - 1
let half = v(mid)[last]
let result = (v(sel0)[last] gt half) + 2*(v(sel1)[last] gt half) + 4*(v(sel2)[last] gt half) + 8*(v(sel3)[last] gt half) + 16*(v(sel4)[last] gt half)
let missed = v(miss)[last] gt half
echo "trim_reference_hz = $&fref"
echo "trim_code = $&result"
echo "trim_miss = $&missed"
.endc
.end

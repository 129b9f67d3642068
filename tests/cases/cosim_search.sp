devtick_trim search in d_cosim with a behavioural ring

* Run from the project root after make cosim: ngspice -b tests/cases/cosim_search.sp
* The .vvp path in sim_args is relative to the folder ngspice runs in (the project root here).

* Stimulus
vref clk_ref_a 0 pulse(0 1.8 0.5u 10n 10n 490n 1u)
* rst_n starts high and falls at 0.2 us. d_cosim sets every input to 0 before the Verilog
* processes wait on them, so a reset held from t = 0 gives no falling edge, and the ring
* counter stays unknown unless osc happens to clock it during the reset.
vrst rst_n_a 0 pwl(0 1.8 0.2u 1.8 0.21u 0 3u 0 3.01u 1.8)
ven en_a 0 1.8
vstart start_a 0 pwl(0 0 6u 0 6.01u 1.8)
vhigh high_a 0 1.8
vlow low_a 0 0

* Behavioural ring at 4 kHz * 1.38^code, its phase in cycles integrated on a 1 F capacitor
* The capacitor has no DC path, so the transient starts with uic.
bcode code 0 v = (16*v(sel4) + 8*v(sel3) + 4*v(sel2) + 2*v(sel1) + v(sel0)) / 1.8
btrim trim 0 v = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / 1.8
bphase 0 phase i = v(en_a) / 1.8 * 4e3 * exp(0.3220835 * v(code))
cphase phase 0 1
bosc osc_a 0 v = 0.9 - 0.9 * cos(2 * pi * v(phase))

* Bridges
aadc [clk_ref_a rst_n_a en_a start_a high_a low_a osc_a] [clk_ref rst_n en start high low osc] adc18
.model adc18 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)

adac [d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_done d_miss d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [sel4 sel3 sel2 sel1 sel0 done miss trim4 trim3 trim2 trim1 trim0] dac18
.model dac18 dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=10n t_fall=10n)

* Trim logic
* Inputs, then outputs, each in the order of the module header, and a vector
* MSB first: target[9:0] is 32 and code_in[4:0] is 9.
adut [clk_ref rst_n en start
+     low low low low high low low low low low
+     low high low low high
+     osc]
+    [d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_done d_miss d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] trim_logic
* A missing .vvp does not stop ngspice. It warns of mismatched input and output counts,
* runs the instance with no ports, and can hang on exit.
.model trim_logic d_cosim simulation="ivlng" sim_args=["build/cosim/devtick_trim.vvp"]

.control
set num_threads=1
tran 10n 220u 0 10n uic
meas tran sel_before find v(code) at=5u
meas tran done_at when v(done)=0.9 rise=1
meas tran sel_end find v(code) at=219u
meas tran trim_end find v(trim) at=219u
meas tran miss_end find v(miss) at=219u
.endc

.end

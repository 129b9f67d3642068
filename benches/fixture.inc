* Bench fixture shared by the analog decks: bias current, pin impedances, clock load and edge counter
* (supplies, sel and en sources come from each deck)

* bench bias current, drawn from vdd so that it counts in the supply power
ibias vdd ibias 100n
cibias ibias 0 0.2p

* pins through a source impedance
rsel0 sel0s sel0 1k
rsel1 sel1s sel1 1k
rsel2 sel2s sel2 1k
rsel3 sel3s sel3 1k
rsel4 sel4s sel4 1k
ren   ens   en   1k

xdut vdd vdd_ring 0 en ibias sel0 sel1 sel2 sel3 sel4 clk devtick_analog

* clock load: an inv_1-sized gate and 15 fF of wire
xlp clkb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln clkb clk 0   0   sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cwclk clk 0 15f

* half-supply reference for the measures
vmid mid 0 {vdd/2}

* edge counter on clk, so that a run can stop after 2, 4, 6, 8 or 16 rising edges (stop when v(seen8) > 0.5)
aclk [clk] [clk_d] clk_sense
.model clk_sense adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model count_stage d_tff
.model count_high d_pullup
.model count_low d_pulldown
acount_one count_one count_high
acount_zero count_zero count_low
acount1 count_one clk_d  count_zero count_zero count1 count1b count_stage
acount2 count_one count1b count_zero count_zero count2 count2b count_stage
acount3 count_one count2b count_zero count_zero count3 count3b count_stage
acount4 count_one count3b count_zero count_zero count4 count4b count_stage
acount5 count_one count4b count_zero count_zero count5 count5b count_stage
aseen6 [count2 count3] count6 count_and
.model count_and d_and
aseen [count2 count3 count6 count4 count5] [seen2 seen4 seen6 seen8 seen16] count_out
.model count_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

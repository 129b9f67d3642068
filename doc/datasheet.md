# devtick datasheet

devtick is an always-on clock for SKY130 whose supply power follows its frequency. A ring of seven CERO delay cells runs from sub-threshold feed currents. Each cell holds its outputs in a back-to-back latch and lets a feed device ramp one output until the latch snaps, so little short-circuit current flows and the ring's energy per cycle stays nearly flat over four decades of frequency. A 5-bit code picks the feed current from a 32-tap ladder, and the trim logic finds the code for a target frequency against a reference clock.

Unless a line says otherwise, the figures come from the sign-off run of commit 830769b in a clean-clone CI, with the drawn ring extracted from its layout and the ladder, mux and replica on their schematics. Typical is tt, 1.8 V, 27 C; slow is ss, 1.62 V, 0 C, res and cap high; fast is ff, 1.98 V, 70 C, res and cap low.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| ibias | input | 100 nA bias current from a source tied to vdd |
| en | input | high runs the clock; low holds the ring in reset and cuts every bias current but the ladder's |
| code_in[4:0] | input | code used before any trim search |
| clk_ref | input | reference clock for trim |
| rst_n | input | asynchronous reset of the trim logic, low active |
| start | input | a rising edge starts a trim search (held until en is high) |
| target[9:0] | input | count of ring cycles that a 32-cycle reference window must reach |
| clk | output | rail-to-rail clock, low while the ring is held in reset |
| done | output | high from the end of a search until the next search or reset |
| miss | output | high with done when even code 31 misses the target |
| trim_code[4:0] | output | result of the last search |

## Operation

With en low, vbiasn is pulled to vss, vbiasp to vdd, and every cell holds out low and outb high. When en rises, vbiasn is connected to the selected tap, and a release timer built from diode-matched units holds the ring in reset for about 15 us (typical; 18 us slow, 12 us fast) while the ladder recovers from the charge that vbiasn draws. The replica, one copy of the cell's nfet feed path sinking one copy of its pfet path, sets vbiasp so that the pfet feeds carry what the nfet feeds carry. A second timer, charged from four copies of the pfet path, waits for vbiasp at every code. The ring then starts from its reset state with one edge travelling round, and clk follows. With en tied high through a supply ramp, a supply-rise hold keeps the first timer in reset while vdd rises faster than about 2 V in 100 us, so the timer starts once the supply is up. The hold is armed only while the ring is in reset, so a supply step while the clock runs does not reset it. With en low the 100 nA bias current still flows through the ladder, and beside it the macro draws only leakage (the disabled bench below).

Each pfet feed is a minimum pfet under a series device on the same gate, so that with its gate at vdd it leaks about 10 pA at the fast corner, where a minimum pfet alone leaks 1.95 nA, more than the nfet feed carries at code 0. The pfet feeds therefore stay on at every code and corner, and no code boundary changes how the cells are fed (design note on the replica). The replica's copy draws one feed's current from vdd while en is high.

## Performance

| Figure | Typical | Slow | Fast | Unit |
|---|---|---|---|---|
| Code 0 frequency | 2.95 | 1.71 | 6.87 | kHz |
| Code 31 frequency | 45.8 | 38.8 | 33.3 | MHz |
| Adjacent-code ratios | 1.138 to 1.489 | 1.058 to 1.731 | 1.196 to 1.563 |  |
| Code nearest 32 kHz, 100 kHz, 1 MHz, 10 MHz | 6, 9, 15, 23 | 5, 8, 13, 21 | 5, 9, 18, 26 |  |
| Ring energy per cycle, all codes | 0.94 to 1.11 | 0.73 to 0.88 | 1.22 to 1.55 | pJ |
| Supply power near 32 kHz | 0.224 | 0.191 | 0.278 | uW |
| Supply power near 100 kHz | 0.321 | 0.292 | 0.376 | uW |
| Supply power near 1 MHz | 1.46 | 1.26 | 2.12 | uW |
| Supply power near 10 MHz | 14.6 | 11.4 | 20.3 | uW |
| Macro energy per cycle near 32 kHz, 100 kHz, 1 MHz, 10 MHz | 7.05, 3.09, 1.51, 1.44 | 7.30, 2.38, 1.17, 1.08 | 9.96, 4.32, 1.92, 2.15 | pJ |
| Ring share of the macro's energy, same codes | 15, 33, 65, 66 | 11, 32, 63, 68 | 14, 31, 67, 58 | % |
| Time from en to a settled clock, codes 0 and 31, worst of the reset and latch-state cases (startup bench) | 237 and 15.0 | 411 and 18.1 | 101 and 11.6 | us |
| Supply current with en low, bias current apart: vdd, then the ring's supply (disabled bench, typical at 28 C) | 0.85 and 0.08 | 0.18 and 0.06 | 55.6 and 1.20 | nA |
| Duty cycle, all codes | 49.1 to 50.5 | 47.7 to 50.4 | 49.0 to 50.5 | % |
| Settled clock after the start of a 20 us supply ramp with en tied high, code 31 (startup bench) | 40.1 | 43.9 | 36.2 | us |
| Top code at 0 C and 70 C (top bench) | | 38.8 and 37.2 | | MHz |

Supply power counts both supplies with the 100 nA bench current drawn from vdd, so at the low codes the bias current sets most of it: at the code nearest 32 kHz it is 180 nW of the 224 nW at typical. At the high codes the replica's copy, which carries one feed's current, takes about a third of the macro's energy. Over the whole range the ring's energy per cycle varies by 18% at typical, 21% at slow and 27% at fast (largest over smallest), most of it at the lowest codes, where leakage adds to it.

With mismatch at typical (8 samples, all 32 codes), adjacent codes differ by 1.135 to 1.552, code 0 runs at 0.60 to 3.87 kHz, code 31 at 33.9 to 42.8 MHz, and code 15 at 0.21 to 1.16 MHz, a sigma of ln f of 0.53 (clock bench). Eight samples give that sigma to about a quarter. The diode is modelled with its spread from sample to sample about three times too wide (design note on the diode's mismatch), so the real spread should be smaller. A sample's duty cycle is offset by a nearly constant amount at every code, and lies between 39% and 65% over the eight samples.

With mismatch at the fast corner (8 samples, codes 0 to 12), adjacent codes differ by 1.308 to 1.334, from code 7 to 8 as at every other code, since no code boundary changes how the cells are fed. clk is high for 41.0% to 62.1% of the period there. Sample 2 runs at 59.1% at code 0 and 62.1% at code 12, above the duty cycle rows' 60% from code 3 up, an offset that lies in the ring's own timing (design note on the mismatch steps).

At the crossings of the supply, temperature and passive corners, the fast corner at 35, 42 and 50 C among them (make crossings on the circuit of commit 773c6ee, extracted ring, doc/crossings.md), every block works and every limit of a sign-off row holds but the pfet-over-nfet ratio, which misses there as at the corners (0.557 to 1.964). The top code runs at 20.5 MHz or more, least with slow transistors and low resistors at 1.62 V and 70 C. The clock swings 100.2% or more with a duty cycle of 49.2% to 49.6%. Every start-up case settles within one period and ends within 0.30% of its reset case, and the longest time from en to a settled clock is 403 us (slow transistors, low resistors, 1.62 V, 0 C, code 0). After a 20 us supply ramp with en tied high, the top code's clock is settled 34.6 to 47.2 us after the ramp starts; with a 1 ms ramp at code 0 the clock settles within 3 periods at the fast corner, and every ramp case ends within 0.13% of the reset case (ramp bench at slow and fast). A ramp slower than about 2 V in 100 us is not held, so the ring can start before the supply is up and its clock then follows the supply. Where the clock must not run during such a ramp, hold en low until the supply is up.

Start-up from en is the release delay, then the first periods. The table gives the time from en to the rising edge that begins the first settled period (within 2% of the final period), the worst of the reset case and the two latch-state cases, from the startup bench on the circuit of commit 773c6ee with the drawn ring extracted (`signoff sim` of the bench at the three corners, all nine cases). The clock has settled from its first period in every case but one: with en tied high at power-up at the slow corner and code 31 it settles from its second. Every case ends within 0.13% of the reset case's period (project's row startup_mode).

| Code | Typical | Slow | Fast |
|---|---|---|---|
| 0 | 237 us | 411 us | 101 us |
| 31 | 15.0 us | 18.1 us | 11.6 us |

At code 0 the release waits for vbiasp, which the replica's copy charges with one feed's current, and the first rising edge then follows within one period. One wait of 1 ms from en covers every start-up at the three corners with a margin of more than two. With mismatch the first rising edge at code 0 came 71 to 312 us after en in the fast corner's samples, and 183 us to 1.18 ms in the typical ones, the last in sample 2, which runs code 0 at 598 Hz (sweep records of the sign-off run).

![Frequency, ring energy per cycle and the macro's energy per cycle against code at the three corners, from the sweep tables of the sign-off run of commit 830769b (extracted ring), drawn by python3 -m devtick.plot_sweep](plots/sweep.png)

## Trim procedure

1. Raise en with the reference running, and wait 1 ms. The longest start-up above is 411 us, at the slow corner and code 0.
2. Hold rst_n low for at least two reference cycles, then release it.
3. Set target to the wanted frequency times 32 reference periods. For a 1 MHz reference and a 1 MHz clock that is 32; for a 32.768 kHz crystal and a 32.768 kHz clock it is also 32.
4. Raise start. The search probes five codes, each after SETTLE minus 2 reference cycles of settling (2 cycles with the default SETTLE of 4) and a 32-cycle window, and raises done after 184 reference cycles.
5. Read trim_code and store it. miss high means that even code 31 was too slow.
6. In later power-ups, drive code_in with the stored code and leave rst_n released with no search; sel then follows code_in.

| Target | Reference | target | Trim time | Settling per probe | Trimmed over target, model at 27 C: typical, slow, fast |
|---|---|---|---|---|---|
| 32 kHz | 32 kHz | 32 | 5.8 ms | 62 us | 0.979, 1.283, 1.013 (codes 6, 6, 6) |
| 100 kHz | 32 kHz | 100 | 5.8 ms | 62 us | 1.016, 1.045, 1.195 (codes 9, 8, 10) |
| 1 MHz | 1 MHz | 32 | 184 us | 2 us | 1.319, 1.241, 1.120 (codes 16, 14, 17) |
| 10 MHz | 1 MHz | 320 | 184 us | 2 us | 1.053, 1.201, 1.110 (codes 23, 22, 25) |

The trim time counts the five probes of 36 reference cycles and the four cycles that start and done take. When every probe fails, a sixth window on code 31 adds 36 cycles (6.9 ms at a 32 kHz reference, 220 us at 1 MHz), and miss then says that even code 31 runs below the target: the trimmed code is 31 and the clock is slow. The 32 kHz and 100 kHz figures are trims of the model by devtick_trim in Icarus (model bench, rows trim_32k and trim_100k, sign-off run), and the 1 MHz and 10 MHz figures are the lowest model code that reaches the target, which is what the search returns, from the model bench's fits at each corner's process and supply at 27 C on the circuit of commit 773c6ee (`signoff sim signoff/devtick.toml model --corner X --at temp=27`, extracted ring, outside sign-off).

### Accuracy after trim

A code trimmed at 27 C keeps its code when supply and temperature move, so the clock follows the ring's own sensitivity. On the model, trimmed at 27 C and run at the ends of each range (make model-drift on commit 0259daf, model bench fits, extracted ring):

| Corner | Run at | 32 kHz (code) | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|---|
| typical | 1.62 V | -8.3% (7) | -7.9% (9) | -6.9% (16) | -6.2% (23) |
| typical | 1.98 V | +9.1% (7) | +8.6% (9) | +7.3% (16) | +5.4% (23) |
| slow, 1.62 V | 0 C | +9.3% (6) | +14.9% (8) | +20.6% (14) | +12.7% (22) |
| fast, 1.98 V | 70 C | +9.7% (6) | -7.4% (10) | -26.2% (17) | -29.3% (25) |

The transistor runs behind the same fits give moves within 1.4 points of these everywhere (for example +16.3% in place of +14.9% at the slow corner's 100 kHz code, and -26.5% in place of -26.2% at the fast corner's 1 MHz code). Each move multiplies the trimmed ratio of the table above, so a clock trimmed at 27 C to 1.10 times 1 MHz at the fast corner runs at about 0.81 times the target at 70 C, on the model and on the transistors, below the trim window. Where the clock must stay within the window over temperature, trim at the temperature of use, or trim again as it moves: the fast corner's 1 MHz code moves by about 0.6% a degree.

### Settling

The settling cycles must cover the bias after a code step. At a 1 MHz reference 2 us covers vbiasn from the middle codes up. vbiasp follows vbiasn through the replica, which carries a whole feed current, and a 32 kHz reference gives 62 us. A code step never resets the ring: the release timers run once after en. The trimmed code lands between 31/32 and 2.06 times the target for a step of at most 2.0 between codes.

On transistors, the trim bench (trim logic in d_cosim, 1 MHz reference, target 32, 220 us, extracted ring) trims to 1.330 times the target at typical on code 16 (row trim_1m, sign-off run), and to 1.070 at slow (code 13) and 1.092 at fast (code 18) in make long on commit 0259daf (row trim_1m_corners, SIGNOFF PASS).

## Model

model/devtick_model.sv is a real-number SystemVerilog model of the ring for system simulation. It drives osc at the frequency of the selected code while en is high and holds it low otherwise, and gives the ring's energy per cycle and the macro's supply power at that code. Its parameters are fitted at each corner to transistor runs of the bias chain and the whole macro (model bench, design note on the model and its fit), and model/devtick_typ.params holds the typical corner's. Its frequency agrees with the transistors to within 10.4% at typical, 6.5% at slow (0 C) and 15.7% at fast (70 C), each code predicted by the model fitted to the other 31 codes, against the specification's 20%. Fitted to all 32 codes it is within 6.7%, 6.0% and 8.8%. At 27 C it is within 5.9% at slow and 13.4% at fast, codes held out. The feed current's slope factor rises with the gate, because one slope factor could not follow the kit's nfet over the whole ladder at 0 C, and the feed law is within 1.6%, 5.0% and 1.5% of the bias chain's own currents (design note on the model and its fit).

![The model against the transistors at the three corners, and the error of the fit to all 32 codes code by code, from the model bench runs of the sign-off run of commit 830769b (extracted ring), drawn by python3 -m devtick.plot_model](plots/model.png)

## Area

| Part | Area | Source |
|---|---|---|
| Ring core, drawn | 910 um2 (66.9 by 13.6 um) | signoff run of signoff/cero_ring.toml, CELL.area_um2 |
| Bias ladder | about 2240 um2 of resistor body (31 strips of 0.35 um, 171 to 248 um long and the top one 744 um) and 63 um2 of diode gates (1000 units) | estimated from the devices |
| Tap mux and replica | about 22 um2 of gate area (233 devices) and 34 um2 of MIM capacitor (4 capacitors) | estimated from the devices |
| Trim logic | 7139 um2 of standard cells (644 cells, 117 of them flip-flops), on a die of 18402 um2 at 35% utilisation | stock OpenROAD flow on sky130hd (make flow, signoff bench flow), routed with no violation |
| Total | about 14200 um2 (0.014 mm2) | the drawn core, about 6200 um2 for the rest of the analog part with typical spacing, and the logic's cells |

![The drawn ring core: seven CERO cells in one row with the output buffers, drawn by layout/cero_ring.py and pictured by layout/plot_layout.py](plots/cero_ring_layout.png)

The ladder sets the size of the analog part, and the trim logic is about half of the whole. Placed alone by the flow, the logic takes a die of 18402 um2.

The trim logic closes timing at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% derate, with osc constrained to 50 MHz and clk_ref to 1 MHz: worst setup slack 11.0 ns and worst hold slack 0.14 ns (flow bench of the sign-off run; make flow runs the same script). The ring's Gray count crosses into the reference domain under a 20 ns bound, so the skew between its bits stays below one ring period.

# devtick datasheet

devtick is an always-on clock for SKY130 whose supply power follows its frequency. A ring of seven CERO delay cells runs from sub-threshold feed currents. Each cell holds its outputs in a back-to-back latch and lets a feed device ramp one output until the latch snaps, so little short-circuit current flows and the ring's energy per cycle stays nearly flat over four decades of frequency. A 5-bit code picks the feed current from a 32-tap ladder, and the trim logic finds the code for a target frequency against a reference clock.

Unless a line says otherwise, every figure here comes from the full sign-off run described in the README (`signoff run signoff/devtick.toml` inside `.ci/run` on a clean clone), with the drawn ring extracted from its layout and the ladder, mux and replica on their schematics. Typical is tt, 1.8 V, 27 C; slow is ss, 1.62 V, 0 C, res and cap high; fast is ff, 1.98 V, 70 C, res and cap low.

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

With en low, vbiasn is pulled to vss, vbiasp to vdd, and every cell holds out low and outb high. When en rises, vbiasn is connected to the selected tap, and a release timer built from diode-matched units holds the ring in reset for about 10 us (typical) while the ladder recovers from the charge that vbiasn draws. A second timer waits for vbiasp, which the replica sets at an eighth of one feed's current; at the low codes it takes up to a few hundred microseconds. The ring then starts from its reset state with one edge travelling round, and clk follows. The same timers hold the ring through a supply ramp with en tied high.

Where a minimum pfet leaks more with its gate at vdd than the nfet feed carries, which happens at the fast corner below code 8, a detector in the replica block opens the pfet feeds and the nfet feeds alone ramp the outputs. The release then does not wait for vbiasp. At typical and slow the pfet feeds stay on at every code. At the fast corner a code step from below 8 to 8 or above in the first tens of microseconds after en holds the ring in reset until the second timer has run.

## Performance

| Figure | Typical | Slow | Fast | Unit |
|---|---|---|---|---|
| Code 0 frequency | 2.02 | 1.13 | 4.06 | kHz |
| Code 31 frequency | 20.4 | 20.3 | 14.1 | MHz |
| Adjacent-code ratios | 1.106 to 1.489 | 1.058 to 1.736 | 1.158 to 1.352 | |
| Code nearest 32 kHz, 100 kHz, 1 MHz, 10 MHz | 7, 10, 16, 25 | 6, 8, 14, 24 | 7, 11, 19, 29 | |
| Ring energy per cycle, all codes | 1.07 to 1.25 | 0.84 to 1.01 | 1.38 to 1.73 | pJ |
| Supply power near 32 kHz | 0.221 | 0.192 | 0.284 | uW |
| Supply power near 100 kHz | 0.305 | 0.240 | 0.388 | uW |
| Supply power near 1 MHz | 1.27 | 1.10 | 1.69 | uW |
| Supply power near 10 MHz | 11.7 | 10.1 | 18.9 | uW |
| Macro energy per cycle near 32 kHz, 100 kHz, 1 MHz, 10 MHz | 7.01, 2.94, 1.35, 1.26 | 6.40, 2.85, 1.03, 0.96 | 9.16, 4.03, 1.72, 1.81 | pJ |
| Ring share of the macro's energy, same codes | 16, 39, 83, 85 | 14, 31, 82, 88 | 16, 36, 83, 77 | % |
| Duty cycle, all codes | 49.3 to 49.9 | 48.4 to 49.9 | 49.3 to 49.9 | % |
| Periods from the first edge to a settled clock, codes 0 and 31 | 2 | 1 | 0 | |
| Top code at 0 C and 70 C | | 20.3 and 17.7 | | MHz |

Supply power counts both supplies with the 100 nA bench current drawn from vdd, so at the low codes the bias current sets most of it: at the code nearest 32 kHz it is 180 nW of the 221 nW at typical. Over the whole range the ring's energy per cycle varies by 17% at typical, 20% at slow and 26% at fast (largest over smallest), most of it at the lowest codes, where leakage adds to it.

With mismatch at typical (8 samples), adjacent codes differ by 1.087 to 1.692, code 0 runs at 541 to 1372 Hz and code 31 at 14.9 to 18.6 MHz, and the sigma of ln f at code 15 is 0.39. The diode is modelled with its spread from sample to sample about three times too wide (design note on the diode's mismatch), so the real spread should be smaller. The duty cycle of a sample can sit between 30% and 64% at the low codes.

At the crossings of the supply, temperature and passive corners (make crossings, extracted ring, doc/crossings.md) every block works and every limit holds but one: with slow transistors and low resistors at 1.62 V and 70 C the top code runs at 8.88 MHz (11.5 MHz at 0 C), under the 10 MHz that the slow corner must reach, so a search for 10 MHz can end with miss there (design note on the top code with low resistors). After a 20 us supply ramp with en tied high the fast corner's top code takes 8 periods to settle, at the limit of the start-up row.

Start-up from en is the release delay plus a period or two. Single-code runs of the schematic gave a release 12 us after en at typical and 20 us at slow at code 15, and 5 us at fast. At code 0, where timer b waits for vbiasp, the first rising edge came 0.65 ms after en at typical, and the first three periods ran 8.7%, 2.2% and 0.4% slow before the clock settled to within 0.01% (single-code run of the sweep bench to the sixteenth edge, extracted ring). At the fast corner's top code the clock creeps up by about 2% over the first 5 us after the release while the ladder recovers (design note on the settled clock and time step). The sweep figures here are taken over the fifth to seventh periods.

![Frequency, ring energy per cycle and the macro's energy per cycle against code at the three corners, extracted ring](plots/sweep.png)

## Trim procedure

1. Raise en with the reference running, and wait at least 30 us (the release at the slow corner takes about 20 us).
2. Hold rst_n low for at least two reference cycles, then release it.
3. Set target to the wanted frequency times 32 reference periods. For a 1 MHz reference and a 1 MHz clock that is 32; for a 32.768 kHz crystal and a 32.768 kHz clock it is also 32.
4. Raise start. The search probes five codes, each after SETTLE minus 2 reference cycles of settling (2 cycles with the default SETTLE of 4) and a 32-cycle window, and raises done after 184 reference cycles.
5. Read trim_code and store it. miss high means that even code 31 was too slow.
6. In later power-ups, drive code_in with the stored code and leave rst_n released with no search; sel then follows code_in.

| Target | Reference | target | Trim time | Settling per probe |
|---|---|---|---|---|
| 32 kHz | 32 kHz | 32 | 5.8 ms | 62 us |
| 100 kHz | 32 kHz | 100 | 5.8 ms | 62 us |
| 1 MHz | 1 MHz | 32 | 184 us | 2 us |
| 10 MHz | 1 MHz | 320 | 184 us | 2 us |

The settling cycles must cover the bias after a code step. At a 1 MHz reference 2 us covers vbiasn from the middle codes up. Below code 8 only vbiasn matters, and a 32 kHz reference gives 62 us. At the fast corner a search that steps from below code 8 to 8 or above before the release's second timer has run holds the ring in reset until it has, so a search should start at least 100 us after en. The trimmed code lands between 31/32 and 2.06 times the target for a step of at most 2.0 between codes.

On transistors, the trim bench (trim logic in d_cosim, 1 MHz reference, target 32, 220 us, extracted ring) trims to 1.301 times the target at typical, 1.070 at slow and 1.314 at fast (rows trim_1m and trim_1m_corners, sign-off run).

## Area

| Part | Area | Source |
|---|---|---|
| Ring core, drawn | 1066 um2 (86.5 by 12.3 um) | signoff run of signoff/cero_ring.toml, CELL.area_um2 |
| Bias ladder | about 2100 um2 of resistor body (31 strips of 0.35 um by 171 to 248 um) and 63 um2 of diode gates (1000 units) | estimated from the devices |
| Tap mux and replica | about 30 um2 of gate area (200 devices) | estimated from the devices |
| Trim logic | not through the flow yet | |

The ladder sets the macro's size. With typical spacing the analog part comes to about 0.006 mm2 beside the drawn core.

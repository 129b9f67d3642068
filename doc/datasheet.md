# devtick datasheet

devtick is an always-on clock for SKY130 whose supply power follows its frequency. A ring of seven CERO delay cells runs from sub-threshold feed currents. Each cell holds its outputs in a back-to-back latch and lets a feed device ramp one output until the latch snaps, so little short-circuit current flows and the energy per cycle stays near 0.7 pJ (typical, schematic) across more than three decades of frequency. A 5-bit code picks the feed current from a 32-tap ladder, and the trim logic finds the code for a target frequency against a reference clock.

All figures here are from the schematic with junction areas and estimated wire loads, from the full sign-off run of `.ci/run` described in the README, unless a line says otherwise. No layout has been drawn yet.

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

With en low, vbiasn is pulled to vss, vbiasp to vdd, and every cell holds out low and outb high. When en rises, the bias comes up and two release timers hold the ring in reset until it has settled: timer a lasts about 3.5 us (typical) and covers vbiasn at the top codes, and timer b waits for vbiasp, which takes about 50 us at code 0. The ring then starts from its reset state with one edge travelling round, and clk follows. The same timers hold the ring through a supply ramp with en tied high. From either start the clock settles within 2% of its final period in at most 4 periods at codes 0 and 31 (startup bench, three corners).

The ring's frequency against code, with its energy per cycle, is plotted below from the three corner sweeps. Codes near 1 MHz are 13 (typical), 11 (slow) and 15 (fast). Adjacent codes differ by 1.07 to 1.75 times, so a trim lands within 0.97 to 2.06 times its target.

![Frequency and ring energy per cycle against code at the three corners, schematic](plots/sweep.png)

## Performance

| Figure | Typical | Slow | Fast | Unit |
|---|---|---|---|---|
| Code 0 frequency | 6.18 | 3.79 | 26.8 | kHz |
| Code 31 frequency | 34.7 | 40.0 | 21.2 | MHz |
| Ring energy per cycle, code nearest 100 kHz | 0.68 | 0.52 | 1.02 | pJ |
| Ring energy per cycle, code 0 | 0.73 | 0.56 | 1.42 | pJ |
| Supply power at the code nearest 1 MHz, bias current included | 0.97 | 0.77 | 1.15 | uW |
| Frequency at code 13 | 1.03 | 2.12 | 0.54 | MHz |
| Sigma of ln f at code 13, 8 mismatch samples | 0.272 | | | |

Typical is tt, 1.8 V, 27 C; slow is ss, 1.62 V, 0 C, res and cap high; fast is ff, 1.98 V, 70 C, res and cap low. At the slow corner and 70 C the top code runs at 32.2 MHz. The fast corner misses the specification's bottom-code limit (20 kHz) and span (3000), because a minimum pfet feed leaks about 0.9 nA there against 0.6 nA in the nfet feed at code 0.

## Trim procedure

1. Hold rst_n low for at least two reference cycles, then release it, with en high and the reference running.
2. Set target to the wanted frequency times 32 reference periods (for a 1 MHz reference and a 1 MHz clock, 32; for a 32.768 kHz crystal and 32.768 kHz, 32).
3. Raise start. The search probes five codes, each after SETTLE minus 2 reference cycles of settling (2 cycles with the default SETTLE of 4) and a 32-cycle window, and raises done after 184 reference cycles.
4. Read trim_code and store it. miss high means that even code 31 was too slow.
5. In later power-ups, drive code_in with the stored code and leave rst_n released with no search; sel then follows code_in.

The settling cycles must cover the bias after a code step. At a 1 MHz reference that is 2 us, which covers vbiasn at the top codes. For low targets, where vbiasp settles over tens of microseconds, a lower reference frequency gives proportionally more time. On transistors at typical, a search for 1 MHz with a 1 MHz reference ended at 187.5 us, and the clock then ran at 1.029 MHz (trim bench, d_cosim).

## Area

No layout exists yet. From the netlists, the gate area of every MOSFET adds up to about 30 um2 (500 of them in the ladder's diode) and the ladder's resistor bodies to 1860 um2 (31 strips of 0.35 by 171 um), so the resistor ladder sets the macro's size. An estimate with typical spacing gives about 0.008 mm2 for the analog part. The trim logic has not been through the flow yet.

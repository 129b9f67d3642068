# Top code with slow transistors and low resistors

The crossings on the extracted ring (make crossings, doc/crossings.md) put the passives against the transistors. At ss, 1.62 V with res and cap low, the top code runs at 11.5 MHz at 0 C and 8.88 MHz at 70 C, under the 10 MHz that top_mhz asks of the slow corner. At the specification's slow corner, where res and cap are high, the same bench gives 20.3 MHz at 0 C and 17.7 MHz at 70 C (sign-off run), and every other crossing holds 10 MHz with margin (12.7 MHz at ff, 1.62 V, 70 C).

Cause: the ladder carries the fixed 100 nA of the ibias pin, so its top tap sits 100 nA times the ladder's resistance above the diode. With res low that is 0.48 V against 0.64 V with res high (bias bench at 0 C, vbiasn 0.958 V against 1.12 V at code 31 over a diode at 0.476 V), and the top feed carries 8.7e4 I0 against 2.8e5 I0, a third of the current. Slow transistors at 70 C then need more of that overdrive than the low-resistor ladder gives. The specification's corners pair slow transistors with high resistors, which hides the case.

Fix: the top segment of the ladder, which only code 31 reads, is drawn three times as long (743.8 um in place of 247.9 um). That lifts code 31 alone by two more segments of voltage, about 40 mV at this crossing, and leaves every other tap where it was. Grading all the top segments more steeply would have lifted the top by as much but squeezed the steps below it, which are the ones that bound the slow, res-high corner (5% grading gave 1.038 there; design review R3). A longer top segment instead widens the last step, which was the smallest at slow.

Trial runs of the change, on a copy of commit a9b4a0f with only the top segment lengthened (extracted ring):

| Run | Before | With the long top segment |
|---|---|---|
| top code at ss, 1.62 V, res and cap low, 0 C (`signoff sim crossings/crossings.toml top --corner slow_res_low`) | 11.5 MHz | 13.98 MHz |
| the same at 70 C | 8.88 MHz | 11.15 MHz |
| slow corner, steps 27 to 31 (before: sign-off run of commit fbe4aa5; after: sweep bench at codes 27 to 31, `--at code_first=27`) | 1.097, 1.085, 1.073, 1.058 | 1.097, 1.085, 1.073, 1.145 |
| fast corner, steps 27 to 31 (same runs) | 1.205, 1.188, 1.173, 1.158 | 1.205, 1.188, 1.173, 1.489 |

Both ends of the top bench now hold 10 MHz at this crossing, the slow corner's smallest top step rises from 1.058 to 1.073, and the fast corner's last step stays well under 2.0. The rest of the crossings table was run on the ladder before the change; only code 31 moves, and at every other crossing the top code rises with it. The sign-off figures of the changed ladder are in the README.

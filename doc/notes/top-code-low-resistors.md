# Top code with slow transistors and low resistors

The crossings on the extracted ring (make crossings, doc/crossings.md) put the passives against the transistors. At ss, 1.62 V with res and cap low, the top code runs at 11.5 MHz at 0 C and 8.88 MHz at 70 C, under the 10 MHz that top_mhz asks of the slow corner. At the specification's slow corner, where res and cap are high, the same bench gives 20.3 MHz at 0 C and 17.7 MHz at 70 C (sign-off run), and every other crossing holds 10 MHz with margin (12.7 MHz at ff, 1.62 V, 70 C).

Cause: the ladder carries the fixed 100 nA of the ibias pin, so its top tap sits 100 nA times the ladder's resistance above the diode. With res low that is 0.48 V against 0.64 V with res high (bias bench at 0 C, vbiasn 0.958 V against 1.12 V at code 31 over a diode at 0.476 V), and the top feed carries 8.7e4 I0 against 2.8e5 I0, a third of the current. Slow transistors at 70 C then need more of that overdrive than the low-resistor ladder gives. The specification's corners pair slow transistors with high resistors, which hides the case.

Fix: not made yet; the row stands in signoff/pending. The top needs about 13% more frequency at this crossing, which the ladder can give only with more voltage at its top taps, and the grading that adds it is bounded by the top steps at the slow, res-high corner (1.059 today against 1.05; design review R3). Candidates: a top tap referred to a fraction of vdd rather than to I0 times R, so that the top does not follow the resistor corner; or top segments graded more steeply than 3% each, with the top step checked again at slow. Each needs the whole sweep at every corner and the crossings again.

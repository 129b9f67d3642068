# The diode's units drew one threshold between them

The first circuit drew the ladder's diode as one kit instance with m and mult set to the unit count. With mismatch on, such an instance takes one threshold draw of sigma/sqrt(N) for every unit. That is the right spread for an averaged threshold, but the units run in weak inversion, where N separately drawn units add exponential currents and carry about exp(sigma^2 / (2 (n UT)^2)) times more at the same gate voltage. A sample of the old netlist therefore sat some 40 mV high on the diode, and every code ran about three codes faster than a real part would.

We measured the shift with the diode alone at 100 nA and 14 feed-sized devices on the diode's voltage with 0.9 V on their drains (ngspice operating points, typical corner, mismatch on, seeds 1 to 5, schematic):

| Diode of 1000 units | Diode voltage | Median feed current |
|---|---|---|
| one instance, mult 1000 | 348 to 353 mV | 106 to 281 pA |
| 1000 instances (seeds 1 to 4) | 310 to 312 mV | 76 to 141 pA |
| 100 instances of 10 copies | 303 to 316 mV | 33 to 101 pA |

Fix: the diode is now 100 repeated instances of 10 copies each (circuits/gen_bias_ladder.py). Each instance is one draw for its copies, so the array carries on average what 1000 separate units carry, and its diode voltage matches the separate units in the mean. Its spread from sample to sample is about three times too wide, which widens the sigma of ln f and leaves the adjacent-code ratios alone, since a diode shift moves every code together. 1000 separate instances took about four times as long to simulate as one instance (a single-code run at typical), which would have put the sign-off run far past its time. The replica (8 units in series) and release timer a (2 units) are separate instances.

The frequency plan follows the mean: with mismatch, a typical part sits about 40 mV lower on the diode than the corner runs without mismatch show, so its codes run about a factor of 3 slower than the typical sweep. The trim absorbs this. Rows judged at the corners (no mismatch) see the nominal diode, and the mismatch rows see the shifted one.

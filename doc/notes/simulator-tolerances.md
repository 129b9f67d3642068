# Simulator tolerances at the low codes

At code 0 the feeds carry about 0.2 nA into some 15 fF. With reltol 1e-4 and ngspice's default abstol (1 pA) and chgtol (10 fC), successive periods at code 0 ranged from 72 to 156 us in one run, and the mean moved with the time step. Tightening one tolerance alone did not help: reltol 1e-3 with tight abstol and chgtol, or abstol 1e-13 alone, or chgtol 1e-16 alone all stayed irregular.

Fix: every bench runs with reltol 1e-4, abstol 1e-13 and chgtol 1e-16 (the [spice] options of the sign-off configuration). Code 0 at typical then gives seven periods of 161.6 us to within 0.1 us, at every time step tried. The cost is about 2000 time points a period at the low codes.

## Codes 7 to 9

The sweep deck first set chgtol 1e-15 from code 7 up, for fewer time points. Codes 7 to 9 still lie below 100 kHz, though, where the step limit comes from the period and the first period is measured alone. On mismatch sample 2 at the fast corner (codes 6 to 9, extracted ring, step limit a 2000th of the period as the reference), the 1000th of the sweep read code 7 0.14% fast and its ring energy 0.33% low, and the 500th that the fast-corner sample bench then used read code 8 0.56% fast and code 7's energy 6% off. At chgtol 1e-16 the 1000th lay within 0.005% in frequency and energy at every one of those codes, for about 30% more time points there. Every code below 100 kHz now runs at 1e-16, and the codes from 100 kHz up keep 1e-15.

# Simulator tolerances at the low codes

At code 0 the feeds carry about 0.2 nA into some 15 fF. With reltol 1e-4 and ngspice's default abstol (1 pA) and chgtol (10 fC), successive periods at code 0 ranged from 72 to 156 us in one run, and the mean moved with the time step. Tightening one tolerance alone did not help: reltol 1e-3 with tight abstol and chgtol, or abstol 1e-13 alone, or chgtol 1e-16 alone all stayed irregular.

Fix: every bench runs with reltol 1e-4, abstol 1e-13 and chgtol 1e-16 (the [spice] options of the sign-off configuration). Code 0 at typical then gives seven periods of 161.6 us to within 0.1 us, at every time step tried. The cost is about 2000 time points a period at the low codes.
